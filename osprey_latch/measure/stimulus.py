"""Input waveforms and the deck around a cell under test.

A :class:`Timeline` holds, per input pin, its level at t = 0 and the linear
ramps that follow.  :func:`build_deck` turns a timeline, a list of loads and a
list of measurements into a :class:`~osprey_latch.decks.Deck` with one cell
instance per (load, measured output).
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path

from ..cells import Cell
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran
from ..header import HeaderFacts
from ..kit import Kit

START = 100e-12          # first event not before this time (s)
EPS = 1e-15              # times equal to a prefix's end (rounding)


def node(pin: str) -> str:
    return f"in_{pin.lower()}"


def out_node(inst: int, pin: str) -> str:
    return f"x{inst}_{pin.lower()}"


@dataclass
class Ramp:
    t: float          # start of the ramp (s)
    duration: float   # full 0-100 % time (s)
    value: int        # logic value reached


@dataclass
class Timeline:
    init: dict[str, int]
    ramps: dict[str, list[Ramp]] = field(default_factory=dict)

    def drive(self, pin: str, t: float, value: int, duration: float) -> float:
        """Ramp ``pin`` to ``value`` starting at ``t``; returns the ramp's end."""
        lst = self.ramps.setdefault(pin, [])
        last = lst[-1] if lst else None
        if last and t < last.t + last.duration:
            raise ValueError(f"ramp on {pin} at {t} overlaps the previous one")
        lst.append(Ramp(t, duration, value))
        return t + duration

    def level(self, pin: str, t: float) -> int:
        v = self.init[pin]
        for r in self.ramps.get(pin, []):
            if r.t + r.duration <= t:
                v = r.value
        return v

    def prefix(self, ready: float) -> "Timeline":
        """The ramps that start before ``ready`` (a state-loading prefix); each
        must have ended by then."""
        out = Timeline(dict(self.init))
        for pin, ramps in self.ramps.items():
            for r in ramps:
                if r.t < ready - EPS:
                    if r.t + r.duration > ready + EPS:
                        raise ValueError(f"a ramp of {pin} at {r.t * 1e12:.1f} ps runs past the end of the "
                                         f"state-loading prefix ({ready * 1e12:.1f} ps)")
                    out.drive(pin, r.t, r.value, r.duration)
        return out

    def after(self, ready: float) -> "Timeline":
        """The rest once the prefix is cut: inputs start at their levels at
        ``ready`` and the later ramps move ``ready - START`` earlier."""
        d = ready - START
        out = Timeline({p: self.level(p, ready) for p in self.init})
        for pin, ramps in self.ramps.items():
            for r in ramps:
                if r.t >= ready - EPS:
                    t = max(r.t - d, START)
                    prev = out.ramps.get(pin)
                    if prev and t < prev[-1].t + prev[-1].duration < t + EPS:
                        t = prev[-1].t + prev[-1].duration     # ramps that met still meet (rounding)
                    out.drive(pin, t, r.value, r.duration)
        return out

    def pwl(self, pin: str, vdd: float) -> list[tuple[float, float]] | None:
        ramps = self.ramps.get(pin)
        if not ramps:
            return None
        v0 = self.init[pin] * vdd
        pts = [(0.0, v0)]
        for r in ramps:
            pts.append((r.t, v0))
            v0 = r.value * vdd
            pts.append((r.t + r.duration, v0))
        return pts


@functools.lru_cache(maxsize=None)
def internal_nets(netlist: Path, cell_name: str) -> tuple[str, ...]:
    """The nets inside ``cell_name``'s subcircuit (its ports excluded)."""
    body, ports, inside = [], [], False
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell_name:
            inside, ports = True, [x.lower() for x in t[2:]]
            continue
        if inside:
            if t[0].lower() == ".ends":
                break
            if t[0].startswith("+"):
                raise ValueError(f"{netlist}: {cell_name}: continuation lines are not read")
            if t[0][0] in "*$":
                continue
            nodes = [x for x in t[1:] if "=" not in x][:-1]     # drop the model / subcircuit name
            body += [n.lower() for n in nodes]
    if not inside:
        raise ValueError(f"{netlist}: no subcircuit {cell_name}")
    return tuple(sorted(set(body) - set(ports)))


def input_threshold(h: HeaderFacts, vdd: float, rising: bool) -> float:
    return vdd * (h.input_threshold_pct_rise if rising else h.input_threshold_pct_fall) / 100.0


def output_threshold(h: HeaderFacts, vdd: float, rising: bool) -> float:
    return vdd * (h.output_threshold_pct_rise if rising else h.output_threshold_pct_fall) / 100.0


def slew_levels(h: HeaderFacts, vdd: float, rising: bool) -> tuple[float, float]:
    if rising:
        return (vdd * h.slew_lower_threshold_pct_rise / 100.0, vdd * h.slew_upper_threshold_pct_rise / 100.0)
    return (vdd * h.slew_lower_threshold_pct_fall / 100.0, vdd * h.slew_upper_threshold_pct_fall / 100.0)


def delay_measure(name, h, vdd, trig_pin, trig_rise, targ_node, targ_rise, td) -> dict:
    return dict(kind="delay", name=name, trig=node(trig_pin), trig_val=input_threshold(h, vdd, trig_rise),
                trig_dir="RISE" if trig_rise else "FALL", targ=targ_node,
                targ_val=output_threshold(h, vdd, targ_rise), targ_dir="RISE" if targ_rise else "FALL", td=td)


def slew_measure(name, h, vdd, targ_node, rise, td) -> dict:
    lo, hi = slew_levels(h, vdd, rise)
    a, b = (lo, hi) if rise else (hi, lo)
    d = "RISE" if rise else "FALL"
    return dict(kind="delay", name=name, trig=targ_node, trig_val=a, trig_dir=d, targ=targ_node,
                targ_val=b, targ_dir=d, td=td)


def find_measure(name, node_name, at) -> dict:
    return dict(kind="find", name=name, node=node_name, at=at)


@dataclass
class DeckPlan:
    """A timeline, the instances' output loads, and the measurements."""
    timeline: Timeline
    loads: list[dict[str, float]]            # per instance: output pin -> load (F)
    measures: list[dict]
    stop: float
    ic: dict | None = None                   # instance-0 node -> volts at t = 0 (given to every instance)


def build_deck(title: str, cell: Cell, corner: Corner, kit: Kit, plan: DeckPlan, netlist=None,
               tmax: float | None = None, tol: tuple[float, float] | None = None) -> Deck:
    deck = Deck(title=title, corner=corner, kit=kit, netlist=netlist or kit.cell_netlist)
    if tol is not None:
        deck.reltol, deck.trtol = tol
    for pin in cell.inputs:
        pwl = plan.timeline.pwl(pin, corner.vdd)
        if pwl is None:
            deck.sources.append(Source(f"{pin}", node(pin), dc=plan.timeline.init[pin] * corner.vdd))
        else:
            deck.sources.append(Source(f"{pin}", node(pin), pwl=pwl))
    for i, loads in enumerate(plan.loads):
        nodes = [node(p) if cell.pins[p].direction == "input" else out_node(i, p) for p in cell.spice_pins]
        deck.instances.append(Instance(str(i), nodes, cell.name))
        for p in cell.outputs:
            deck.caps.append(Cap(f"{i}_{p.lower()}", out_node(i, p), loads[p]))
    for i in range(len(plan.loads)):
        deck.nodesets += instance_ic(plan.ic or {}, i)
    deck.measures = plan.measures
    deck.tran = Tran(step=1e-12, stop=plan.stop) if tmax is None else Tran(step=1e-12, stop=plan.stop, max=tmax)
    return deck


def instance_ic(state: dict, k: int) -> list[tuple[str, float]]:
    """``(node, volts)`` of instance ``k`` from a state read on instance 0
    (``x0.<net>`` inside the cell, ``x0_<pin>`` at an output)."""
    out = []
    for n, v in state.items():
        if n.startswith("x0."):
            out.append((f"x{k}." + n[3:], v))
        elif n.startswith("x0_"):
            out.append((out_node(k, n[3:]), v))
        else:
            raise ValueError(f"state node {n!r} is not on instance 0")
    return out


def state_nodes(deck_text: str, meas: dict) -> dict:
    """``{instance-0 node: volts}`` from a state deck (its ``.meas tran n<i>
    FIND v(<node>)`` lines) and its measurements."""
    nodes = [l.split()[4][2:-1] for l in deck_text.splitlines() if l.startswith(".meas tran n")]
    return {n: meas[f"n{i}"] for i, n in enumerate(nodes)}
