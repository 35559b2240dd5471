"""A rendered deck taken apart into its circuit and the parts one run varies.

Decks that differ only in their input waveforms, constant input levels, load
capacitors, ``.tran`` line and ``.meas`` lines are one circuit: the same
``signature``.  For each deck :func:`split` gives the ``alter`` commands that
set every input source (a constant input becomes a one-point PWL, so decks
where it moves and decks where it does not are the same circuit) and every
load capacitor to the deck's values, and its ``tran`` and ``meas`` commands
(osprey_latch.ngshared runs them on a circuit parsed once).  Supplies stay DC
sources and are part of the circuit.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field


SUPPLIES = ("vdd", "vss")
_V = re.compile(r"^V(\S+)\s+(\S+)\s+0\s+(.*)$")
_C = re.compile(r"^C(\S+)\s+(\S+)\s+0\s+(\S+)$")
_PWL = re.compile(r"^PWL\((.*)\)$", re.I)
_NUM = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*$")


@dataclass
class Split:
    """A rendered deck taken apart: the circuit's shape, the lines of the
    first deck's netlist, and what one run needs (alters, tran, meas)."""
    signature: str
    netlist: list[str]
    alters: list[str] = field(default_factory=list)
    tran: str = ""
    measures: list[str] = field(default_factory=list)


def split(deck: str) -> Split | None:
    """Take a deck apart; ``None`` if it has a line this module does not know
    how to vary (such a deck runs on its own)."""
    sig, net, alters, measures, tran = [], [], [], [], ""
    for line in deck.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low == ".end":
            continue
        if low.startswith(".tran"):
            if tran:
                return None
            tran = s[1:]
            continue
        if low.startswith(".meas"):
            measures.append(s[1:])
            continue
        if low.startswith((".control", ".endc")):
            return None
        m = _V.match(s)
        if m:
            name, node, val = m.groups()
            pwl = _PWL.match(val)
            if pwl:
                points = pwl.group(1)
            elif _NUM.match(val):
                if node.lower() in SUPPLIES:
                    sig.append(s)             # a supply stays a DC source
                    net.append(s)
                    continue
                points = f"0 {val}"           # a constant input is a one-point PWL: decks
            else:                             # where it moves are then the same circuit
                return None
            sig.append(f"V{name} {node} 0 PWL")
            alters.append(f"@v{name.lower()}[pwl] = [ {points} ]")
            net.append(f"V{name} {node} 0 PWL({points})")
            continue
        m = _C.match(s)
        if m and _NUM.match(m.group(3)):
            sig.append(f"C{m.group(1)} {m.group(2)} 0")
            alters.append(f"@c{m.group(1).lower()}[capacitance] = {m.group(3)}")
            net.append(s)
            continue
        sig.append(s)
        net.append(s)
    if not tran:
        return None
    return Split("\n".join(sig), net, alters, tran, measures)


_SCALE = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_SPICE_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (``100p``, ``5.8n``, ``1e-9``, ``2meg``)."""
    m = _SPICE_NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, unit = float(m.group(1)), m.group(2).lower()
    for suffix, scale in _SCALE:
        if unit.startswith(suffix):
            return value * scale
    return value                              # a bare unit name (``s``, ``v``) scales nothing


@dataclass(frozen=True)
class TranSpec:
    """A deck's ``.tran tstep tstop [tstart [tmax]]``.  ``max_step`` is the step
    ngspice never exceeds: ``tmax`` when the deck sets it, else ngspice's
    default, the smaller of ``tstep`` and ``(tstop - tstart) / 50``."""
    step: float
    stop: float
    start: float = 0.0
    tmax: float = 0.0

    @property
    def max_step(self) -> float:
        if self.tmax > 0:
            return self.tmax
        return min(self.step, (self.stop - self.start) / 50)


_OTHER_RUNS = {".control", ".op", ".dc", ".ac", ".noise", ".tf", ".pz", ".sens", ".disto", ".pss", ".sp"}


def tran_spec(deck: str) -> TranSpec:
    """The deck's one ``.tran`` line; ``ValueError`` (with the reason) for a deck
    whose analyses are not exactly one transient with a stop time and no
    ``.control`` block (nothing else is bounded by osprey_latch.spice)."""
    trans, other = [], []
    for line in deck.splitlines():
        s = line.strip().lower()
        if s.startswith(".tran"):
            trans.append(s.split())
        elif s.split()[:1] and s.split()[0] in _OTHER_RUNS:
            other.append(s.split()[0])
    if other:
        raise ValueError(f"deck has {', '.join(sorted(set(other)))}: only one .tran is run and counted")
    if len(trans) != 1:
        raise ValueError(f"deck has {len(trans)} .tran lines: one is run and counted")
    words = [w for w in trans[0][1:] if w not in ("uic",)]
    if len(words) < 2:
        raise ValueError(f"'.tran' line without a stop time: {' '.join(trans[0])}")
    nums = [spice_number(w) for w in words[:4]]
    spec = TranSpec(*nums)
    if not (spec.stop > spec.start >= 0 and spec.step > 0 and spec.max_step > 0):
        raise ValueError(f"'.tran' line with no positive span or step: {' '.join(trans[0])}")
    return spec
