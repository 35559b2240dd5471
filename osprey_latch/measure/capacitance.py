"""Input pin charge capacitance: kept for comparison, not written to Liberty.

The capacitance the Liberty holds is a load that reproduces real delays
(:mod:`osprey_latch.measure.pincap`).  This one is the charge a pin
takes over a whole edge, the value written before; results keep it as
``charge_capacitance`` and ``reports/paths.md`` compares the two.

For each input pin, one deck per input slew (the delay grid's first, middle
and last slew): the pin ramps 0 -> VDD, stays a phase, ramps back; every other
input is held as the first delay arc from that pin holds it (so the output
switches, as it does when a driver sees the pin in a timed path), or at its
``[idle]`` value when no arc starts at the pin; every output carries the
grid's smallest load.  The charge the pin's source delivers over each phase,
``Q = -integral(i(V_pin))``, divided by VDD is the pin capacitance for that
edge (``rise_capacitance`` / ``fall_capacitance``).  The charge includes what
the pin's gates take from internal nodes switching behind them (Miller), as a
driver would see it.  The value kept is the mean over the slews; the
minimum and maximum give ``*_capacitance_range`` (in the results only).
"""
from __future__ import annotations

import numpy as np

from ..cells import Cell
from ..corners import Corner
from ..header import HeaderFacts
from ..kit import Kit
from ..spice import Job
from . import stimulus as st
from .delay import phase_time

SLEW_INDICES = (0, 3, 6)


def cap_jobs(cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, netlist=None) -> list[tuple[str, float, Job]]:
    out = []
    min_load = min(h.delay_loads) * h.cap_unit
    slews = [h.delay_slews[i] for i in SLEW_INDICES]
    for pin in cell.inputs:
        for slew in slews:
            hold = next((a.hold for a in cell.delay_arcs if a.related_pin == pin), {})
            tl = st.Timeline({p: hold.get(p, cell.idle[p]) for p in cell.inputs})
            tl.init[pin] = 0
            P = phase_time(h, corner, slew, min(h.delay_loads), 1.0)
            t1 = st.START
            tl.drive(pin, t1, 1, h.ramp_time(slew))
            tl.drive(pin, t1 + P, 0, h.ramp_time(slew))
            src = f"v{pin.lower()}"
            measures = [
                dict(kind="integ", name="qrise", source=src, start=t1, stop=t1 + P),
                dict(kind="integ", name="qfall", source=src, start=t1 + P, stop=t1 + 2 * P),
            ]
            plan = st.DeckPlan(tl, [{o: min_load for o in cell.outputs}], measures, t1 + 2 * P)
            deck = st.build_deck(f"{cell.name} capacitance of {pin} slew={slew:g}", cell, corner, kit, plan, netlist)
            out.append((pin, slew, Job(f"{corner.name}/{cell.name}/cap/{pin}/slew{slew:g}", deck.render(),
                                       expect=("qrise", "qfall"), netlists=(netlist,) if netlist else (),
                                       purpose="charge capacitance (results only)")))
    return out


class CapStep:
    """All capacitance decks of one cell; fills ``sink[pin]``."""

    def __init__(self, cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, sink: dict, netlist=None):
        self.cell, self.h, self.corner, self.sink = cell, h, corner, sink
        self.items = cap_jobs(cell, h, corner, kit, netlist)

    def jobs(self):
        return [j for _, _, j in self.items]

    def finish(self, results):
        per_pin: dict[str, dict[str, list[float]]] = {}
        for (pin, slew, job), res in zip(self.items, results):
            m = res["measures"]
            # charge flows out of the source's + terminal into the pin: i(V) < 0 while rising
            d = per_pin.setdefault(pin, {"rise": [], "fall": []})
            d["rise"].append(-m["qrise"] / self.corner.vdd / self.h.cap_unit)
            d["fall"].append(m["qfall"] / self.corner.vdd / self.h.cap_unit)
        for pin, d in per_pin.items():
            r, f = np.array(d["rise"]), np.array(d["fall"])
            for what, arr in (("rise", r), ("fall", f)):
                if np.any(arr <= 0):
                    raise ValueError(f"{self.cell.name} pin {pin}: non-positive {what} charge {arr} "
                                     f"at {self.corner.name}")
            self.sink[pin] = {
                "rise_capacitance": float(r.mean()),
                "fall_capacitance": float(f.mean()),
                "capacitance": float((r.mean() + f.mean()) / 2),
                "rise_capacitance_range": [float(r.min()), float(r.max())],
                "fall_capacitance_range": [float(f.min()), float(f.max())],
                "slews": [self.h.delay_slews[i] for i in SLEW_INDICES],
            }
        return []


def charge_as_written(charge: dict) -> dict:
    """A cell's charge capacitances (``charge_capacitance`` of a results file)
    in the form the Liberty writer takes as ``capacitance``: the mean per edge,
    no range (as the written method: osprey_latch.measure.pincap).  For the
    SDF test cases' small libraries only (osprey_latch.gate_counter)."""
    return {pin: {k: c[k] for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
            for pin, c in charge.items()}
