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
