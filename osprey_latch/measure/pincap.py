"""Input pin capacitance as a load: ``rise_capacitance`` / ``fall_capacitance``.

What the number is for.  OpenSTA adds a pin's capacitance to its net's load,
reads the driver's tables at that load, and reads the receiver's tables at
the slew the driver's table gives.  The tables are measured with a linear ramp
into a capacitor (:mod:`osprey_latch.measure.delay`); a real gate input is
neither.  It draws only part of its charge before its driver's output reaches
50 % (a driver loaded by real inputs is faster: the *load effect*), and its own
switching couples back onto its input and slows its tail (a receiver driven
by a real waveform is slower than by a ramp of equal slew: the *shape
effect*).  Both are measured per corner in ``reports/paths.md``; the charge a
pin takes over a whole edge (:mod:`osprey_latch.measure.capacitance`, the
capacitance written before issue 15) counts all of the first and none of the
second, and left OpenSTA up to +3 % late on long chains at ff and up to 3 %
early at ss.

So the capacitance written is the capacitor that makes OpenSTA's sum of table
delays equal the transistor-level delay:

* a pin of a **combinational** cell, *stage-matched*: the capacitor C at which
  the driver's ramp-into-capacitor delay at C plus this cell's
  ramp-into-capacitor delay at the slew the driver gives into C equals the
  delay of the same driver driving the real pin, from the driver's input (a
  linear ramp) to this cell's output.  The cell's output carries the
  reference load in both, its side inputs are held as its first delay arc
  from the pin holds them.  The shape effect is booked as driver delay, where
  NLDM can hold it;
* a pin of a **state-holding** cell (flop, latch, clock gate), *arrival-matched*:
  the capacitor at which the driver's delay equals its delay to the real
  pin's 50 % point (such a pin ends a timed path at a check, or is a clock
  pin); the cell's other inputs at their idle values, every output on the
  reference load.

Each value is the mean over a fixed population of drivers at the corner: the
library's drive-1 gates ``inv_1``, ``nand2_1`` (A), ``nor2_1`` (B) and
``buf_1``, each from a linear ramp of the corner's fanout-1 and fanout-4
slews (the 20-80 % transition of an ``inv_1`` into one and four reference
loads, driven by the delay grid's third slew).  The reference load is the
delay grid's third load (3.529 fF, about one gate input).  The population's
spread is kept in the results (``population``) and not written as
``*_capacitance_range``: OpenSTA takes a range's maximum for late and its
minimum for early analysis, which put every long chain 2-4 % late
(reports/paths.md).

Numerical care (after lctime): the driver's delay and slew are simulated on a
fixed capacitor grid and the receiver's delay on a slew grid covering every
driver's output; the root is found by Brent's method on cubic splines of
those memoised runs, then confirmed by direct simulation at the root (driver
into C, receiver at the driver's slew): within ``VERIFY_REL`` of the real
delay, else a Newton step on the spline's slope and another confirmation, at
most ``MAX_REFINE`` times, else an error naming the cell, pin, edge and
driver.  Every deck runs through the run cache; the population's decks are the
same text for every cell of a corner and run once.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .. import boolean
from ..cells import Cell, load_cell
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran, delay_tolerances
from ..header import HeaderFacts
from ..kit import Kit
from ..spice import Job
from . import stimulus as st

# (cell, pin, side inputs) of the population's drivers
DRIVERS = (("sg13g2_inv_1", "A", {}), ("sg13g2_nand2_1", "A", {"B": 1}),
           ("sg13g2_nor2_1", "B", {"A": 0}), ("sg13g2_buf_1", "A", {}))
REF_INV = ("sg13g2_inv_1", "A", {})
FANOUTS = (1, 4)            # the population's input slews: inv_1 into this many reference loads
REF_LOAD_INDEX = 2          # the delay grid's load used as the reference load (3.529 fF)
REF_SLEW_INDEX = 2          # the delay grid's slew that drives the reference inv_1
# the driver's capacitor grid (F): 0.5 .. 16 fF, sqrt(2) apart; measured roots
# lie between 1.2 and 6.3 fF at the default corners
C_GRID = tuple(0.5e-15 * 2 ** (k / 2) for k in range(11))
N_SLEWS = 9                 # the receiver's slew grid
# A root is accepted when a direct simulation at it reproduces the real delay
# to 0.2 %: the delay decks agree with a 1 ps-step reference to 0.27 %
# (reports/step_study.md), so a tighter bar would chase the decks' own error.
VERIFY_REL = 0.002
MAX_REFINE = 3


class PinCapError(RuntimeError):
    """A pin capacitance that could not be found (names cell, pin, edge, driver)."""


def _inverting(cell: Cell, pin: str, state: dict) -> bool:
    (out,) = cell.outputs
    fn = boolean.parse(cell.function_of(out))
    hi, lo = fn.eval({**state, pin: 1}), fn.eval({**state, pin: 0})
    if hi == lo:
        raise PinCapError(f"{cell.name}: with {state} the output does not follow {pin}")
    return hi == 0


def _nodes(cell: Cell, pin: str, net: str, state: dict, out_of) -> list[str]:
    """Instance nodes: ``pin`` on ``net``, each output on ``out_of(output)``,
    every other input on the rail its ``state`` value names."""
    nodes = []
    for p in cell.spice_pins:
        if p == pin:
            nodes.append(net)
        elif cell.pins[p].direction == "output":
            nodes.append(out_of(p))
        else:
            nodes.append("vdd" if state[p] else "vss")
    return nodes


def _out_node(p: str) -> str:
    return f"o_{p.lower()}"


def receiver_state(cell: Cell, pin: str) -> dict:
    """Side inputs while ``pin`` is measured: as its first delay arc holds
    them (combinational cells), else the cell's idle values."""
    hold = next((a.hold for a in cell.delay_arcs if a.related_pin == pin), {}) if cell.kind == "combinational" \
        else {}
    return {p: hold.get(p, cell.idle[p]) for p in cell.inputs if p != pin}


@dataclass(frozen=True)
class Member:
    index: int                    # into DRIVERS
    fanout: int                   # input slew: the corner's fanout-k slew

    @property
    def driver(self) -> tuple:
        return DRIVERS[self.index]

    @property
    def label(self) -> str:
        return f"{self.driver[0].removeprefix('sg13g2_')} {self.driver[1]} fo{self.fanout}"


MEMBERS = tuple(Member(i, k) for i in range(len(DRIVERS)) for k in FANOUTS)


@dataclass
class _Search:
    pin: str
    net_rise: bool
    member: Member
    T: float = 0.0                # real delay (s)
    c: float = 0.0                # current root (F)
    tries: int = 0
    done: bool = False
    history: list = field(default_factory=list)


class PinCapStep:
    """Every pin capacitance of one cell at one corner; fills ``sink[pin]``.

    A :class:`osprey_latch.steps.Step` that runs in phases (the population's
    slews; driver curves and real decks; receiver curves; confirmations)."""

    def __init__(self, cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, sink: dict, netlist=None):
        self.cell, self.h, self.c, self.kit, self.sink = cell, h, corner, kit, sink
        self.netlist = netlist or kit.cell_netlist
        self.comb = cell.kind == "combinational"
        vdd = corner.vdd
        if any(abs(st.input_threshold(h, vdd, r) - st.output_threshold(h, vdd, r)) > 1e-12 for r in (True, False)):
            raise PinCapError("stage matching needs equal input and output delay thresholds (the sum of two "
                              "table delays is then the delay across both cells)")
        self.c_ref = h.delay_loads[REF_LOAD_INDEX] * h.cap_unit
        self.settle = (1.0e-9 + 12e-9 * (C_GRID[-1] / 1e-12)) * (1.2 / vdd) ** 2 * 3
        self.states = {p: receiver_state(cell, p) for p in cell.inputs}
        self.searches = [_Search(p, r, m) for p in cell.inputs for r in (True, False) for m in MEMBERS]
        self.phase = "fanout"
        self._pending: list = []

    # --- decks -------------------------------------------------------------------
    def _deck(self, name: str, sources, instances, caps, measures, stop) -> Job:
        d = Deck(title=f"{self.cell.name} pin capacitance: {name}", corner=self.c, kit=self.kit,
                 netlist=self.netlist)
        d.sources, d.instances, d.caps, d.measures = sources, instances, caps, measures
        # every number read here is a combinational driver's or receiver's delay:
        # the combinational delay decks' tolerances (the cell may be a flop)
        d.reltol, d.trtol = delay_tolerances("combinational")
        d.tran = Tran(step=1e-12, stop=stop)
        return Job(f"{self.c.name}/pincap/{name}", d.render(), expect=tuple(m["name"] for m in measures),
                   netlists=(self.netlist,) if self.netlist != self.kit.cell_netlist else ())

    def _ramp(self, node: str, rise: bool, slew_ns: float) -> tuple[Source, float]:
        vdd, dur = self.c.vdd, self.h.ramp_time(slew_ns)
        v0, v1 = (0.0, vdd) if rise else (vdd, 0.0)
        return Source(node.upper(), node, pwl=[(0.0, v0), (st.START, v0), (st.START + dur, v1)]), dur

    def _when(self, name, node, rise, level=None, out=True) -> dict:
        vdd = self.c.vdd
        if level is None:
            level = (st.output_threshold if out else st.input_threshold)(self.h, vdd, rise)
        return dict(kind="when", name=name, node=node, val=level, td=st.START, dir="RISE" if rise else "FALL")

    def _slew_measures(self, node, rise) -> list[dict]:
        lo, hi = st.slew_levels(self.h, self.c.vdd, rise)
        return [self._when("s_lo", node, rise, lo), self._when("s_hi", node, rise, hi)]

    def _driver_job(self, drv: tuple, slew_ns: float, net_rise: bool, farad: float) -> Job:
        """Ramp of ``slew_ns`` into the driver, a capacitor on its output: delay and slew."""
        dcell = load_cell(drv[0])
        rin = net_rise != _inverting(dcell, drv[1], drv[2])
        src, dur = self._ramp("in", rin, slew_ns)
        inst = Instance("d", _nodes(dcell, drv[1], "in", drv[2], lambda p: "net"), drv[0])
        m = [self._when("a", "in", rin, out=False), self._when("n", "net", net_rise)]
        m += self._slew_measures("net", net_rise)
        tag = f"driver {drv[0].removeprefix('sg13g2_')} {drv[1]} slew{slew_ns:.6g} {'rise' if net_rise else 'fall'} " \
              f"C{farad * 1e15:.6g}f"
        return self._deck(tag, [src], [inst], [Cap("l", "net", farad)], m, st.START + dur + self.settle)

    def _driver_read(self, res: dict) -> tuple[float, float]:
        m = res["measures"]
        return m["n"] - m["a"], self.h.slew_from_threshold_time(abs(m["s_hi"] - m["s_lo"]))

    def _receiver_job(self, pin: str, net_rise: bool, slew_ns: float) -> Job:
        """Ramp of ``slew_ns`` on the pin, the output on the reference load: delay."""
        state = self.states[pin]
        out_rise = net_rise != _inverting(self.cell, pin, state)
        src, dur = self._ramp("net", net_rise, slew_ns)
        (out,) = self.cell.outputs
        inst = Instance("r", _nodes(self.cell, pin, "net", state, _out_node), self.cell.name)
        m = [self._when("n", "net", net_rise, out=False), self._when("o", _out_node(out), out_rise)]
        return self._deck(f"receiver {pin} {'rise' if net_rise else 'fall'} slew{slew_ns:.6g}", [src], [inst],
                          [Cap("l", _out_node(out), self.c_ref)], m, st.START + dur + self.settle)

    def _real_job(self, s: _Search) -> Job:
        """The driver (ramp in) on the real pin: to the pin's 50 % point, and
        (combinational) on to the cell's output."""
        drv, slew_ns = s.member.driver, self.fanout_slew[s.member.fanout]
        dcell = load_cell(drv[0])
        rin = s.net_rise != _inverting(dcell, drv[1], drv[2])
        src, dur = self._ramp("in", rin, slew_ns)
        dinst = Instance("d", _nodes(dcell, drv[1], "in", drv[2], lambda p: "net"), drv[0])
        state = self.states[s.pin]
        rinst = Instance("r", _nodes(self.cell, s.pin, "net", state, _out_node), self.cell.name)
        caps = [Cap(f"l{o.lower()}", _out_node(o), self.c_ref) for o in self.cell.outputs]
        m = [self._when("a", "in", rin, out=False), self._when("n", "net", s.net_rise)]
        if self.comb:
            (out,) = self.cell.outputs
            m.append(self._when("o", _out_node(out), s.net_rise != _inverting(self.cell, s.pin, state)))
        return self._deck(f"real {s.pin} {'rise' if s.net_rise else 'fall'} {s.member.label}", [src],
                          [dinst, rinst], caps, m, st.START + dur + self.settle)

    # --- phases -----------------------------------------------------------------------
    def jobs(self) -> list[Job]:
        if self.phase == "fanout":
            self._pending = [(k, rise) for k in FANOUTS for rise in (True, False)]
            return [self._driver_job(REF_INV, self.h.delay_slews[REF_SLEW_INDEX], rise, k * self.c_ref)
                    for k, rise in self._pending]
        if self.phase == "curves":
            keys = sorted({(s.member, s.net_rise) for s in self.searches}, key=lambda x: (x[0].label, x[1]))
            self._pending = [("curve", m, r, c) for m, r in keys for c in C_GRID]
            self._pending += [("real", s) for s in self.searches]
            out = []
            for p in self._pending:
                if p[0] == "curve":
                    out.append(self._driver_job(p[1].driver, self.fanout_slew[p[1].fanout], p[2], p[3]))
                else:
                    out.append(self._real_job(p[1]))
            return out
        if self.phase == "receiver":
            self._pending = [(pin, r, sl) for (pin, r), grid in self.slew_grid.items() for sl in grid]
            return [self._receiver_job(pin, r, sl) for pin, r, sl in self._pending]
        if self.phase == "confirm-driver":
            self._pending = [s for s in self.searches if not s.done]
            return [self._driver_job(s.member.driver, self.fanout_slew[s.member.fanout], s.net_rise, s.c)
                    for s in self._pending]
        if self.phase == "confirm-receiver":
            return [self._receiver_job(s.pin, s.net_rise, sl) for s, sl in self._pending]
        raise AssertionError(self.phase)

    def finish(self, results: list[dict]) -> list["PinCapStep"]:
        if self.phase == "fanout":
            slews: dict[int, list[float]] = {}
            for (k, _), r in zip(self._pending, results):
                slews.setdefault(k, []).append(self._driver_read(r)[1])
            self.fanout_slew = {k: float(np.mean(v)) for k, v in slews.items()}
            self.phase = "curves"
            return [self]
        if self.phase == "curves":
            self.curves: dict = {}
            for p, r in zip(self._pending, results):
                if p[0] == "curve":
                    self.curves.setdefault((p[1], p[2]), []).append(self._driver_read(r))
                else:
                    m, s = r["measures"], p[1]
                    s.T = (m["o"] if self.comb else m["n"]) - m["a"]
            self.splines = {}
            for key, pts in self.curves.items():
                d, sl = np.array(pts).T
                self.splines[key] = (CubicSpline(C_GRID, d), CubicSpline(C_GRID, sl))
            if self.comb:
                self.slew_grid = {}
                for pin in self.cell.inputs:
                    for r in (True, False):
                        sl = [v for (m, rr), pts in self.curves.items() if rr == r for _, v in pts]
                        lo, hi = min(sl) * 0.9, max(sl) * 1.1
                        self.slew_grid[(pin, r)] = tuple(float(x) for x in np.geomspace(lo, hi, N_SLEWS))
                self.phase = "receiver"
            else:
                self._solve_all()
                self.phase = "confirm-driver"
            return [self]
        if self.phase == "receiver":
            pts: dict = {}
            for (pin, r, sl), res in zip(self._pending, results):
                m = res["measures"]
                pts.setdefault((pin, r), []).append((sl, m["o"] - m["n"]))
            self.rsplines = {k: CubicSpline(np.log([a for a, _ in v]), [b for _, b in v]) for k, v in pts.items()}
            self._solve_all()
            self.phase = "confirm-driver"
            return [self]
        if self.phase == "confirm-driver":
            reads = [self._driver_read(r) for r in results]
            if not self.comb:
                return self._judge([(s, d) for s, (d, _) in zip(self._pending, reads)])
            self._pending = [(s, sl) for s, (_, sl) in zip(self._pending, reads)]
            self._driver_delays = [d for d, _ in reads]
            self.phase = "confirm-receiver"
            return [self]
        if self.phase == "confirm-receiver":
            sums = [(s, d + (r["measures"]["o"] - r["measures"]["n"]))
                    for (s, _), d, r in zip(self._pending, self._driver_delays, results)]
            return self._judge(sums)
        raise AssertionError(self.phase)

    # --- the root ---------------------------------------------------------------------
    def _model(self, s: _Search):
        """f(C) = predicted - real delay (s), and its slope, on the splines."""
        dD, sD = self.splines[(s.member, s.net_rise)]
        if not self.comb:
            return (lambda c: float(dD(c)) - s.T), (lambda c: float(dD(c, 1)))
        dR = self.rsplines[(s.pin, s.net_rise)]

        def f(c):
            return float(dD(c)) + float(dR(math.log(float(sD(c))))) - s.T

        def fp(c):
            sl = float(sD(c))
            return float(dD(c, 1)) + float(dR(math.log(sl), 1)) / sl * float(sD(c, 1))
        return f, fp

    def _what(self, s: _Search) -> str:
        return (f"{self.cell.name} pin {s.pin} ({'rise' if s.net_rise else 'fall'}) at {self.c.name}, driver "
                f"{s.member.label}")

    def _solve_all(self) -> None:
        for s in self.searches:
            f, _ = self._model(s)
            lo, hi = C_GRID[0], C_GRID[-1]
            flo, fhi = f(lo), f(hi)
            if not flo < 0 < fhi:
                raise PinCapError(f"{self._what(s)}: no capacitor in {lo * 1e15:g}..{hi * 1e15:g} fF reproduces the "
                                  f"real delay {s.T * 1e12:.2f} ps (model - real: {flo * 1e12:+.2f} / "
                                  f"{fhi * 1e12:+.2f} ps at the ends)")
            s.c = brentq(f, lo, hi, xtol=1e-21, rtol=1e-6)

    def _judge(self, sums: list[tuple[_Search, float]]) -> list["PinCapStep"]:
        for s, got in sums:
            res = got - s.T
            s.history.append((s.c, res))
            if abs(res) <= VERIFY_REL * s.T:
                s.done = True
                continue
            s.tries += 1
            if s.tries > MAX_REFINE:
                raise PinCapError(f"{self._what(s)}: the root does not reproduce the real delay "
                                  f"{s.T * 1e12:.2f} ps within {VERIFY_REL:.1%} after {MAX_REFINE} Newton steps "
                                  f"(C, residual: " + ", ".join(f"{c * 1e15:.4f} fF {r * 1e12:+.3f} ps"
                                                                for c, r in s.history) + ")")
            _, fp = self._model(s)
            s.c = min(max(s.c - res / fp(s.c), C_GRID[0]), C_GRID[-1])
        if any(not s.done for s in self.searches):
            self.phase = "confirm-driver"
            return [self]
        self._write()
        return []

    def _write(self) -> None:
        cu = self.h.cap_unit
        for pin in self.cell.inputs:
            pop = {k: [s.c / cu for s in self.searches if s.pin == pin and s.net_rise == r]
                   for k, r in (("rise", True), ("fall", False))}
            rise, fall = float(np.mean(pop["rise"])), float(np.mean(pop["fall"]))
            self.sink[pin] = {
                "rise_capacitance": rise,
                "fall_capacitance": fall,
                "capacitance": (rise + fall) / 2,
                "method": "stage-matched" if self.comb else "arrival-matched",
                "population": pop,
                "members": [m.label for m in MEMBERS],
                "fanout_slews": [self.fanout_slew[k] for k in FANOUTS],
            }
