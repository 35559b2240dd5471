"""Input pin charge capacitance: kept for comparison, not written to Liberty.

The capacitance the Liberty holds is a load that reproduces real delays
(:mod:`osprey_latch.measure.pincap`).  This one is the charge a pin
takes over a whole edge, the value written before; results keep it as
``charge_capacitance`` and ``reports/paths.md`` compares the two.

For each input pin, one deck holding one cell instance per input slew (the
delay grid's first, middle and last slew), each with its own source on the
pin: the pin ramps 0 -> VDD, stays a phase, ramps back; every other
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


def cap_jobs(cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, netlist=None) -> list[tuple[str, list, Job]]:
    """One deck per input pin holding one cell instance per slew of
    ``SLEW_INDICES``, each with its own source on the pin (its charge
    integrated: ``qrise<k>``, ``qfall<k>``) and the other inputs on shared
    sources at their held levels."""
    from ..decks import Cap, Deck, Instance, Source, Tran
    out = []
    min_load = min(h.delay_loads) * h.cap_unit
    slews = [h.delay_slews[i] for i in SLEW_INDICES]
    vdd = corner.vdd
    for pin in cell.inputs:
        hold = next((a.hold for a in cell.delay_arcs if a.related_pin == pin), {})
        levels = {p: hold.get(p, cell.idle[p]) for p in cell.inputs}
        deck = Deck(title=f"{cell.name} capacitance of {pin} slews={','.join(f'{x:g}' for x in slews)}",
                    corner=corner, kit=kit, netlist=netlist or kit.cell_netlist)
        for p in cell.inputs:
            if p != pin:
                deck.sources.append(Source(p, st.node(p), dc=levels[p] * vdd))
        stop = 0.0
        for k, slew in enumerate(slews):
            tl = st.Timeline({pin: 0})
            P = phase_time(h, corner, slew, min(h.delay_loads), 1.0)
            t1 = st.START
            tl.drive(pin, t1, 1, h.ramp_time(slew))
            tl.drive(pin, t1 + P, 0, h.ramp_time(slew))
            node = f"{st.node(pin)}_{k}"
            deck.sources.append(Source(f"{pin}_{k}", node, pwl=tl.pwl(pin, vdd)))
            deck.instances.append(Instance(str(k), [node if p == pin else st.node(p)
                                                    if cell.pins[p].direction == "input" else st.out_node(k, p)
                                                    for p in cell.spice_pins], cell.name))
            deck.caps += [Cap(f"{k}_{o.lower()}", st.out_node(k, o), min_load) for o in cell.outputs]
            src = f"v{pin.lower()}_{k}"
            deck.measures += [dict(kind="integ", name=f"qrise{k}", source=src, start=t1, stop=t1 + P),
                              dict(kind="integ", name=f"qfall{k}", source=src, start=t1 + P, stop=t1 + 2 * P)]
            stop = max(stop, t1 + 2 * P)
        deck.tran = Tran(step=1e-12, stop=stop)
        out.append((pin, slews, Job(f"{corner.name}/{cell.name}/cap/{pin}", deck.render(),
                                    expect=tuple(m["name"] for m in deck.measures),
                                    netlists=(netlist,) if netlist else (),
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
        for (pin, slews, job), res in zip(self.items, results):
            m = res["measures"]
            # charge flows out of the source's + terminal into the pin: i(V) < 0 while rising
            d = per_pin.setdefault(pin, {"rise": [], "fall": []})
            for k in range(len(slews)):
                d["rise"].append(-m[f"qrise{k}"] / self.corner.vdd / self.h.cap_unit)
                d["fall"].append(m[f"qfall{k}"] / self.corner.vdd / self.h.cap_unit)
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
