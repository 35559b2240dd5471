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
capacitance written before this model) counts all of the first and none of the
second, and left OpenSTA up to +3 % late on long chains at ff and up to 3 %
early at ss.

So the capacitance written is the capacitor that makes OpenSTA's sum of table
delays equal the transistor-level delay, per pin and edge:

* an edge of a pin that starts a delay arc (every input of a combinational
  cell; a clock, latch enable, transparent latch D or asynchronous pin on its
  active edge), *stage-matched*: the capacitor C at which the driver's
  ramp-into-capacitor delay at C plus the cell's table delay (measured as the
  tables are, :mod:`osprey_latch.measure.delay`) at the slew the driver gives
  into C equals the delay of the same driver driving the real pin, from the
  driver's input (a linear ramp) to the cell's output.  The pin's first delay
  arc is used, with its side inputs and state set-up; each of its measured
  edges and outputs is one match (the measured output on the reference load,
  the others on the grid's smallest, as in the tables).  The shape effect is
  booked as driver delay, where NLDM can hold it;
* an edge that starts no arc (a flop's D, scan and enable pins, a clock's
  inactive edge, an asynchronous pin's release), *arrival-matched*: the
  capacitor at which the driver's delay equals its delay to the real pin's
  50 % point (such a pin ends a timed path at a check); the cell's other
  inputs at their idle values, every output on the reference load.

Each value is the mean over a fixed population at the corner, fanout 1 and 4
on both sides: the library's drive-1 gates ``inv_1``, ``nand2_1`` (A),
``nor2_1`` (B) and ``buf_1`` as drivers, each from a linear ramp of the
corner's fanout-1 and fanout-4 slews (the 20-80 % transition of an ``inv_1``
into one and four reference loads, driven by a 0.05578 ns ramp), and the
measured cell's output on one and four reference loads.  The reference load
is 3.529 fF, about one gate input (both are the refined delay grid's third
index).  Measured on the long chains (reports/paths.md), the output loads
1 and 4 against 1 alone: +0.4 to +0.6 % at ss_0p81V_m40C and tt_0p90V_25C,
closer to SPICE on both.  The population's
spread is kept in the results (``population``) and not written as
``*_capacitance_range``: OpenSTA takes a range's maximum for late and its
minimum for early analysis, which put every long chain 2-4 % late
(measured).  The population's make-up matters, measured on the long chains
at ss_0p81V_m40C: fanout-16 input slews added moved every chain by -2.1 to
-2.4 % (in an earlier form of this model), all ten combinational cells as
drivers instead of these four by -1.3 to -1.9 %.  It stays at the slews and
drivers of ordinary logic; UNMET.toml keeps what is left at ss.

Numerical care (after lctime): the driver's delay and slew are simulated on
a fixed capacitor grid (``C_FINE``: 21 capacitors, one deck per driver and
input slew holding both edges, the same deck text for every cell of a
corner) and the cell's arc delay on a geometric slew grid covering every
driver's output (17 slews, every output load of the arc in one deck per
slew).  The splines through every other point (11 capacitors, 9 slews) are
compared with the direct runs at the points between: that error -- driver
delay, arc delay, and the driver's slew error through the arc's slope --
bounds the model at a root (:meth:`PinCapStep.bound`); the root is found by
Brent's method on the splines through all points and accepted when its bound
is within ``VERIFY_REL`` of the real delay.  A root whose bound is larger is
confirmed by direct simulation (the driver into that capacitor, the arc at
the slew it gives) within ``VERIFY_REL``, else a Newton step on the spline's
slope and another confirmation, at most ``MAX_REFINE`` times, else an error
naming the cell, pin, edge and driver.  Every deck runs through the run cache.
The members of one driver share an arrival deck (a driver and cell pair
each, the cell idle); a stage-matched member keeps a deck of its own (two
cell instances in one deck start their floating internal nodes wherever the
operating point leaves them).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .. import boolean
from ..cells import Cell, DelayArc, load_cell
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran, delay_tolerances
from ..header import HeaderFacts
from ..kit import Kit
from ..spice import Job, _keep_failed
from . import stimulus as st
from ..steps import Batch
from .delay import MAX_RETRIES, SETTLE_TOL, START_TOL, delay_steps, plan_arc

# (cell, pin, side inputs) of the population's drivers
DRIVERS = (("sg13g2_inv_1", "A", {}), ("sg13g2_nand2_1", "A", {"B": 1}),
           ("sg13g2_nor2_1", "B", {"A": 0}), ("sg13g2_buf_1", "A", {}))
REF_INV = ("sg13g2_inv_1", "A", {})
FANOUTS = (1, 4)            # the population's input slews: inv_1 into this many reference loads
LOADS = (1, 4)              # the measured cell's output load, in reference loads
# the reference load (pF): about one gate input, the refined delay grid's third
# load; and the slew (ns) that drives the reference inv_1, its third slew.
# Constants, not grid indices: a library on the shipped 7x7 grid is matched
# with the same population.
REF_LOAD_PF = 0.003529
REF_SLEW_NS = 0.05578
# the driver's capacitor grid (F): 0.5 .. 16 fF, sqrt(2) apart; measured roots
# lie between 1.2 and 6.3 fF at the default corners
C_GRID = tuple(0.5e-15 * 2 ** (k / 2) for k in range(11))
# ... and every midpoint (geometric) of it: each curve is simulated at all 21
# (one deck, one driver instance per capacitor); the splines through the 11
# grid points are checked at the 10 midpoints, and the root is taken on the
# spline through all 21
C_FINE = tuple(0.5e-15 * 2 ** (k / 4) for k in range(21))
N_SLEWS = 9                 # the arc's slew grid (geometric), checked at its 8 midpoints the same way
# A root is accepted when a direct simulation at it reproduces the real delay
# to 0.2 %: the delay decks agree with a 1 ps-step reference to 0.27 %
# (reports/step_study.md), so a tighter bar would chase the decks' own error.
VERIFY_REL = 0.002
MAX_REFINE = 3


# what each phase's runs are for, in the cost accounting
CURVE_PURPOSE = {"curve": "driver curves", "stage": "real stages", "arrival": "real arrivals"}
PHASE_PURPOSE = {"fanout": "population slews", "curves": "driver curves",
                 "arc-curves": "arc slew curves", "confirm-driver": "confirmations (driver)",
                 "confirm-arc": "confirmations (arc)"}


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


def first_arc(cell: Cell, pin: str) -> DelayArc | None:
    """The delay arc a pin is stage-matched through: its first in the description."""
    return next((a for a in cell.delay_arcs if a.related_pin == pin), None)


@dataclass(frozen=True)
class StageArc:
    """One measured edge and output of a pin's first delay arc."""
    pin: str
    arc: str                      # DelayArc.key
    edge: int                     # index into the arc plan's measured edges
    net_rise: bool                # the pin's edge
    output: str
    out_rise: bool

    @property
    def table(self) -> str:
        return "cell_rise" if self.out_rise else "cell_fall"


def stage_arcs(cell: Cell, h: HeaderFacts, corner: Corner) -> list[StageArc]:
    out = []
    for pin in cell.inputs:
        arc = first_arc(cell, pin)
        if arc is None:
            continue
        plan = plan_arc(cell, arc, h, corner, min(h.delay_slews), min(h.delay_loads))
        for k, e in enumerate(plan.edges):
            for o in arc.outputs:
                x = StageArc(pin, arc.key, k, e.trig_rise, o.output, e.out_rise[o.output])
                if x.table in o.tables:
                    out.append(x)
    return out


@dataclass(frozen=True)
class Member:
    index: int                    # into DRIVERS
    fanout: int                   # input slew: the corner's fanout-k slew
    load: int = 1                 # the measured cell's output load, in reference loads

    @property
    def driver(self) -> tuple:
        return DRIVERS[self.index]

    @property
    def label(self) -> str:
        tail = f" load{self.load}" if self.load != 1 else ""
        return f"{self.driver[0].removeprefix('sg13g2_')} {self.driver[1]} fo{self.fanout}{tail}"


MEMBERS = tuple(Member(i, k, n) for i in range(len(DRIVERS)) for k in FANOUTS for n in LOADS)


@dataclass
class _Search:
    pin: str
    net_rise: bool
    member: Member
    stage: StageArc | None        # None: arrival-matched
    T: float = 0.0                # real delay (s)
    c: float = 0.0                # current root (F)
    tries: int = 0
    done: bool = False
    bound: float = math.nan       # relative bound of the model's error at the root (see PinCapStep.bound)
    history: list = field(default_factory=list)


class PinCapStep:
    """Every pin capacitance of one cell at one corner; fills ``sink[pin]``.

    A :class:`osprey_latch.steps.Step` that runs in phases: the population's
    slews; the driver curves and the real decks; the arcs' slew curves (delay
    steps, as the tables are measured); confirmations at the roots."""

    def __init__(self, cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, sink: dict, netlist=None):
        self.cell, self.h, self.c, self.kit, self.sink = cell, h, corner, kit, sink
        self.netlist = netlist
        vdd = corner.vdd
        if any(abs(st.input_threshold(h, vdd, r) - st.output_threshold(h, vdd, r)) > 1e-12 for r in (True, False)):
            raise PinCapError("stage matching needs equal input and output delay thresholds (the sum of two "
                              "table delays is then the delay across both cells)")
        self.c_ref = REF_LOAD_PF * 1e-12
        self.settle = (1.0e-9 + 12e-9 * (C_GRID[-1] / 1e-12)) * (1.2 / vdd) ** 2 * 3
        self.arcs = {a.key: a for a in cell.delay_arcs}
        stages = stage_arcs(cell, h, corner)
        self.searches = []
        for pin in cell.inputs:
            for r in (True, False):
                mine = [x for x in stages if x.pin == pin and x.net_rise == r]
                for m in MEMBERS:
                    self.searches += [_Search(pin, r, m, x) for x in mine] or [_Search(pin, r, m, None)]
        self.phase = "fanout"
        self._pending: list = []
        self._sub = Batch()       # the arcs' delay steps, while a phase waits for them
        self._scale: dict = {}

    # --- decks -------------------------------------------------------------------
    def _deck(self, name: str, sources, instances, caps, measures, stop, shared: bool = False) -> Job:
        # a deck of the population alone (a driver into a capacitor) names no
        # cell: the same text for every cell of a corner, run once (run cache)
        title = f"pin capacitance population: {name}" if shared else f"{self.cell.name} pin capacitance: {name}"
        d = Deck(title=title, corner=self.c, kit=self.kit,
                 netlist=self.netlist or self.kit.cell_netlist)
        d.sources, d.instances, d.caps, d.measures = sources, instances, caps, measures
        # the driver's delay is read from every one of these decks: the
        # combinational delay decks' tolerances (the cell may be a flop)
        d.reltol, d.trtol = delay_tolerances("combinational")
        d.tran = Tran(step=1e-12, stop=stop)
        return self._job(name, d)

    def _job(self, name: str, d: Deck, allow_failed: tuple = ()) -> Job:
        return Job(f"{self.c.name}/pincap/{self.cell.name}/{name}", d.render(),
                   expect=tuple(m["name"] for m in d.measures if m["name"] not in allow_failed),
                   netlists=(self.netlist,) if self.netlist else (), allow_failed=allow_failed,
                   purpose=f"capacitance: {PHASE_PURPOSE[self.phase]}")

    def _ramp(self, node: str, rise: bool, slew_ns: float) -> tuple[Source, float]:
        vdd, dur = self.c.vdd, self.h.ramp_time(slew_ns)
        v0, v1 = (0.0, vdd) if rise else (vdd, 0.0)
        return Source(node.upper(), node, pwl=[(0.0, v0), (st.START, v0), (st.START + dur, v1)]), dur

    def _when(self, name, node, rise, level=None, out=True, td=st.START) -> dict:
        vdd = self.c.vdd
        if level is None:
            level = (st.output_threshold if out else st.input_threshold)(self.h, vdd, rise)
        return dict(kind="when", name=name, node=node, val=level, td=td, dir="RISE" if rise else "FALL")

    def _driver_job(self, drv: tuple, slew_ns: float, net_rise: bool, farad: float) -> Job:
        """Ramp of ``slew_ns`` into the driver, a capacitor on its output: delay and slew."""
        dcell = load_cell(drv[0])
        rin = net_rise != _inverting(dcell, drv[1], drv[2])
        src, dur = self._ramp("in", rin, slew_ns)
        inst = Instance("d", _nodes(dcell, drv[1], "in", drv[2], lambda p: "net"), drv[0])
        lo, hi = st.slew_levels(self.h, self.c.vdd, net_rise)
        m = [self._when("a", "in", rin, out=False), self._when("n", "net", net_rise),
             self._when("s_lo", "net", net_rise, lo), self._when("s_hi", "net", net_rise, hi)]
        tag = f"driver {drv[0].removeprefix('sg13g2_')} {drv[1]} slew{slew_ns:.6g} {'rise' if net_rise else 'fall'} " \
              f"C{farad * 1e15:.6g}f"
        return self._deck(tag, [src], [inst], [Cap("l", "net", farad)], m, st.START + dur + self.settle, shared=True)

    def _driver_read(self, res: dict) -> tuple[float, float]:
        m = res["measures"]
        return m["n"] - m["a"], self.h.slew_from_threshold_time(abs(m["s_hi"] - m["s_lo"]))

    def _curve_job(self, drv: tuple, slew_ns: float, edges: tuple) -> Job:
        """The driver's curves for ``edges`` (its output rising / falling) in
        one deck: for each edge a ramp of ``slew_ns`` into one instance of the
        driver per capacitor of :data:`C_FINE` (each on its own net): delay and
        slew of every one.  A population deck: the same text for every cell of
        the corner."""
        dcell = load_cell(drv[0])
        srcs, insts, caps, m, dur = [], [], [], [], 0.0
        for net_rise in edges:
            e = "r" if net_rise else "f"
            rin = net_rise != _inverting(dcell, drv[1], drv[2])
            src, dur = self._ramp(f"in{e}", rin, slew_ns)
            srcs.append(src)
            lo, hi = st.slew_levels(self.h, self.c.vdd, net_rise)
            m.append(self._when(f"a{e}", f"in{e}", rin, out=False))
            for k, farad in enumerate(C_FINE):
                net = f"net{e}{k}"
                insts.append(Instance(f"d{e}{k}", _nodes(dcell, drv[1], f"in{e}", drv[2], lambda p, net=net: net),
                                      drv[0]))
                caps.append(Cap(f"l{e}{k}", net, farad))
                m += [self._when(f"n{e}{k}", net, net_rise), self._when(f"s_lo{e}{k}", net, net_rise, lo),
                      self._when(f"s_hi{e}{k}", net, net_rise, hi)]
        tag = (f"driver curve {drv[0].removeprefix('sg13g2_')} {drv[1]} slew{slew_ns:.6g} "
               f"{'/'.join('rise' if r else 'fall' for r in edges)} C{C_FINE[0] * 1e15:.6g}f..{C_FINE[-1] * 1e15:.6g}f")
        return self._deck(tag, srcs, insts, caps, m, st.START + dur + self.settle, shared=True)

    def _curve_read(self, res: dict, net_rise: bool) -> list[tuple[float, float]]:
        """(delay, slew) at every capacitor of :data:`C_FINE`, for one edge."""
        m, e = res["measures"], "r" if net_rise else "f"
        return [(m[f"n{e}{k}"] - m[f"a{e}"], self.h.slew_from_threshold_time(abs(m[f"s_hi{e}{k}"] - m[f"s_lo{e}{k}"])))
                for k in range(len(C_FINE))]

    def _arrival_job(self, group: tuple) -> Job:
        """The driver (ramp in) on the real pin, the cell idle: to the pin's 50 %
        point.  One deck per (pin, edge, driver): one (driver, cell) pair per
        member of the group (``n<k>``: pair k), each input slew from a ramp
        of its own (``a<fanout>``)."""
        pin, net_rise, index, members = group
        drv = DRIVERS[index]
        dcell = load_cell(drv[0])
        rin = net_rise != _inverting(dcell, drv[1], drv[2])
        idle = {p: self.cell.idle[p] for p in self.cell.inputs if p != pin}
        srcs, insts, caps, m, end = [], [], [], [], 0.0
        for fo in sorted({x.fanout for x in members}):
            src, dur = self._ramp(f"in{fo}", rin, self.fanout_slew[fo])
            srcs.append(src)
            m.append(self._when(f"a{fo}", f"in{fo}", rin, out=False))
            end = max(end, dur)
        for k, x in enumerate(members):
            net = f"net{k}"
            insts.append(Instance(f"d{k}", _nodes(dcell, drv[1], f"in{x.fanout}", drv[2], lambda p, net=net: net),
                                  drv[0]))
            insts.append(Instance(f"r{k}", _nodes(self.cell, pin, net, idle, lambda o, k=k: f"{_out_node(o)}_{k}"),
                                  self.cell.name))
            caps += [Cap(f"l{o.lower()}_{k}", f"{_out_node(o)}_{k}", x.load * self.c_ref) for o in self.cell.outputs]
            m.append(self._when(f"n{k}", net, net_rise))
        tag = " ".join(x.label for x in members)
        return self._deck(f"arrival {pin} {'rise' if net_rise else 'fall'} {tag}", srcs, insts, caps, m,
                          st.START + end + self.settle)

    def _plan(self, key: tuple, scale: float):
        arc, member = key[0], key[1]
        return plan_arc(self.cell, self.arcs[arc], self.h, self.c, self.fanout_slew[member.fanout],
                        C_GRID[-1] / self.h.cap_unit, scale)

    def _stage_job(self, key: tuple, scale: float) -> Job:
        """The arc's own stimulus (as its table decks, state set-up included)
        with the driver between the related pin's source and the pin: driver
        input 50 % -> ``output`` 50 % on each measured edge, the output's
        levels before and after each edge checked.  ``key``: (arc, member
        without its load, output, loads): one (driver, cell) pair per output
        load, both from the same sources (pair k: ``o<k>_<edge>``, ...)."""
        arc, base, output, loads = self.arcs[key[0]], key[1], key[2], key[3]
        drv = base.driver
        dcell = load_cell(drv[0])
        inv = _inverting(dcell, drv[1], drv[2])
        plan = self._plan(key, scale)
        vdd = self.c.vdd
        min_load = min(self.h.delay_loads) * self.h.cap_unit
        inst_loads = [{o: (n * self.c_ref if o == output else min_load) for o in self.cell.outputs} for n in loads]
        m = []
        for k, e in enumerate(plan.edges):
            m.append(self._when(f"a{k}", "drv_in", e.trig_rise != inv, out=False, td=e.t))
            for i in range(len(loads)):
                on, rise = st.out_node(i, output), e.out_rise[output]
                m += [self._when(f"o{i}_{k}", on, rise, td=e.t),
                      st.find_measure(f"b{i}_{k}", on, e.t), st.find_measure(f"e{i}_{k}", on, e.t_end)]
        tag = " ".join(Member(base.index, base.fanout, n).label for n in loads)
        d = st.build_deck(f"{self.cell.name} pin capacitance: {arc.key} through {tag}, {output}",
                          self.cell, self.c, self.kit, st.DeckPlan(plan.timeline, inst_loads, m, plan.stop),
                          netlist=self.netlist, tol=delay_tolerances("combinational"))
        pin_node = st.node(arc.related_pin)
        (src,) = [x for x in d.sources if x.node == pin_node]
        src.node = "drv_in"
        if inv:
            if src.pwl is not None:
                src.pwl = [(t, vdd - v) for t, v in src.pwl]
            src.dc = vdd - src.dc
        drivers = []
        for i, inst in enumerate(d.instances):     # each cell instance its own pin net and driver
            mine = f"{pin_node}_{i}"
            inst.nodes = [mine if n == pin_node else n for n in inst.nodes]
            drivers.append(Instance(f"d{i}", _nodes(dcell, drv[1], "drv_in", drv[2], lambda p, mine=mine: mine),
                                    drv[0]))
        d.instances[:0] = drivers
        timed = tuple(x["name"] for x in m if x["kind"] == "when")     # a missed edge shows in the levels
        return self._job(f"stage {arc.key} {tag} {output} scale{scale:g}", d, allow_failed=timed)

    # --- sub-steps (the arcs' delay decks, as the tables measure them) ------------------
    def _arc_steps(self, arc_key: str, slews: list[float], loads: list[int], sink: dict) -> list:
        """The arc's delay decks at ``slews``, one deck per slew holding every
        load of ``loads`` (in reference loads)."""
        return delay_steps(self.cell, [self.arcs[arc_key]], self.h, self.c, self.kit, sink, slews=slews,
                           loads=[n * self.c_ref / self.h.cap_unit for n in loads], netlist=self.netlist,
                           per_load=False)

    # --- phases -----------------------------------------------------------------------
    def jobs(self) -> list[Job]:
        if self._sub.steps:
            out = self._sub.jobs()
            for j in out:
                j.purpose = f"capacitance: {PHASE_PURPOSE[self.phase]}"
            return out
        if self.phase == "fanout":
            self._pending = [(k, rise) for k in FANOUTS for rise in (True, False)]
            return [self._driver_job(REF_INV, REF_SLEW_NS / self.h.time_unit * 1e-9, rise, k * self.c_ref)
                    for k, rise in self._pending]
        if self.phase == "curves":
            # one deck per (driver, input slew) holding its curves for both edges:
            # members that differ in their output load only share them
            keys = sorted({(Member(s.member.index, s.member.fanout), s.net_rise) for s in self.searches},
                          key=lambda x: (x[0].label, x[1]))
            edges: dict = {}
            for m, r in keys:
                edges.setdefault(m, []).append(r)
            self._pending = [("curve", m, tuple(sorted(rs, reverse=True))) for m, rs in edges.items()]
            # one stage deck per member and output: two cell instances in one deck start their
            # floating internal nodes wherever the operating point leaves them (measured: a pair of
            # dfrbp_2 behind nand2_1 drivers moved RESET_B -> Q by 2.1 ps, 0.6 %, against one pair);
            # the members of one driver share an arrival deck (the cell idle)
            self._pending += [("stage", x) for x in sorted(
                {(s.stage.arc, Member(s.member.index, s.member.fanout), s.stage.output, (s.member.load,))
                 for s in self.searches if s.stage is not None}, key=repr)]
            arrivals: dict = {}
            for x in self.searches:
                if x.stage is None:
                    arrivals.setdefault((x.pin, x.net_rise, x.member.index), set()).add(x.member)
            self._pending += [("arrival", k + (tuple(sorted(v, key=lambda m: (m.fanout, m.load))),))
                              for k, v in sorted(arrivals.items(), key=lambda kv: repr(kv[0]))]
            out = []
            for p in self._pending:
                if p[0] == "curve":
                    out.append(self._curve_job(p[1].driver, self.fanout_slew[p[1].fanout], p[2]))
                elif p[0] == "stage":
                    out.append(self._stage_job(p[1], self._scale.get(p[1], 1.0)))
                else:
                    out.append(self._arrival_job(p[1]))
                out[-1].purpose = f"capacitance: {CURVE_PURPOSE[p[0]]}"
            return out
        if self.phase == "confirm-driver":
            self._pending = [s for s in self.searches if not s.done]
            return [self._driver_job(s.member.driver, self.fanout_slew[s.member.fanout], s.net_rise, s.c)
                    for s in self._pending]
        raise AssertionError(self.phase)

    def finish(self, results: list[dict]) -> list["PinCapStep"]:
        if self._sub.steps:
            return [self] if self._sub.finish(results) else self._after_sub()
        if self.phase == "fanout":
            slews: dict[int, list[float]] = {}
            for (k, _), r in zip(self._pending, results):
                slews.setdefault(k, []).append(self._driver_read(r)[1])
            self.fanout_slew = {k: float(np.mean(v)) for k, v in slews.items()}
            self.phase = "curves"
            return [self]
        if self.phase == "curves":
            return self._finish_curves(results)
        if self.phase == "confirm-driver":
            reads = [self._driver_read(r) for r in results]
            arrival = [(s, d) for s, (d, _) in zip(self._pending, reads) if s.stage is None]
            staged = [(s, d, sl) for s, (d, sl) in zip(self._pending, reads) if s.stage is not None]
            if not staged:
                return self._judge(arrival)
            self._confirm = (arrival, staged, [{} for _ in staged])
            self._sub = Batch(x for (s, _, sl), sink in zip(staged, self._confirm[2])
                              for x in self._arc_steps(s.stage.arc, [sl], [s.member.load], sink))
            self.phase = "confirm-arc"
            return [self]
        raise AssertionError(self.phase)

    def _finish_curves(self, results: list[dict]) -> list["PinCapStep"]:
        self.curves: dict = {}
        real: dict = {}
        arrival: dict = {}
        redo = []
        for p, r in zip(self._pending, results):
            if p[0] == "curve":
                for e in p[2]:
                    self.curves[(p[1], e)] = self._curve_read(r, e)
            elif p[0] == "stage":
                key = p[1]
                m = r["measures"]
                plan = self._plan(key, self._scale.get(key, 1.0))
                bad = next((b for i in range(len(key[3])) for b in [self._unsettled(plan, key[2], m, i)] if b), None)
                if bad:
                    redo.append((key, bad))
                    continue
                for i, n in enumerate(key[3]):
                    member = Member(key[1].index, key[1].fanout, n)
                    for k in range(len(plan.edges)):
                        real[(key[0], member, key[2], k)] = m[f"o{i}_{k}"] - m[f"a{k}"]
            else:
                m = r["measures"]
                pin, net_rise, _, members = p[1]
                for k, x in enumerate(members):
                    arrival[(pin, net_rise, x)] = m[f"n{k}"] - m[f"a{x.fanout}"]
        if redo:            # an output that had not settled: the arc's phases twice as long
            for key, why in redo:
                sc = self._scale.get(key, 1.0) * 2
                if sc > 2 ** MAX_RETRIES:
                    kept = _keep_failed(self._stage_job(key, sc / 2), why, None)
                    raise PinCapError(f"{self.cell.name} at {self.c.name}: {key[0]} through {key[1].label} "
                                      f"(loads {key[3]}), {key[2]}: {why} after {MAX_RETRIES} longer re-runs; "
                                      f"deck: {kept}")
                self._scale[key] = sc
            return [self]     # the phase again: the finished decks are cache hits
        for s in self.searches:
            if s.stage is not None:
                s.T = real[(s.stage.arc, s.member, s.stage.output, s.stage.edge)]
            else:
                s.T = arrival[(s.pin, s.net_rise, s.member)]
        self.splines, self.curve_error = {}, {}
        for (m, r), pts in self.curves.items():
            d, sl = np.array(pts).T
            # the 11-point splines at the 10 midpoints: how far interpolation
            # is from a direct run (delay: s; slew: relative)
            cd, cs = CubicSpline(C_FINE[::2], d[::2]), CubicSpline(C_FINE[::2], sl[::2])
            mid = np.array(C_FINE[1::2])
            err = (float(np.max(np.abs(cd(mid) - d[1::2]))), float(np.max(np.abs(cs(mid) / sl[1::2] - 1))))
            fine = (CubicSpline(C_FINE, d), CubicSpline(C_FINE, sl))
            for member in MEMBERS:
                if (member.index, member.fanout) == (m.index, m.fanout):
                    self.splines[(member, r)] = fine
                    self.curve_error[(member, r)] = err
        need = sorted({s.stage.arc for s in self.searches if s.stage})
        if not need:
            self._solve_all()
            return self._accept_bounded()
        self.arc_tables, self.slew_grid, self.arc_loads = {}, {}, {}
        subs = []
        for arc_key in need:
            edges = {s.net_rise for s in self.searches if s.stage and s.stage.arc == arc_key}
            sl = [v for (m, r), pts in self.curves.items() if r in edges for _, v in pts]
            grid = [float(x) for x in np.geomspace(min(sl) * 0.9, max(sl) * 1.1, 2 * N_SLEWS - 1)]
            loads = sorted({s.member.load for s in self.searches if s.stage and s.stage.arc == arc_key})
            self.slew_grid[arc_key], self.arc_loads[arc_key] = grid, loads
            self.arc_tables[arc_key] = {}
            # every output load of the arc in one deck per slew (an instance each)
            subs += self._arc_steps(arc_key, grid, loads, self.arc_tables[arc_key])
        self._sub = Batch(subs)
        self.phase = "arc-curves"
        return [self]

    def _unsettled(self, plan, output: str, m: dict, i: int = 0) -> str | None:
        """Why pair ``i``'s output did not switch cleanly on a measured edge (None: it did)."""
        vdd = self.c.vdd
        for k, e in enumerate(plan.edges):
            rise = e.out_rise[output]
            b, en = m.get(f"b{i}_{k}"), m.get(f"e{i}_{k}")
            if b is None or abs(b - (0 if rise else vdd)) > START_TOL * vdd:
                return f"{output} (pair {i}) before edge {k}: {b} V"
            if en is None or abs(en - (vdd if rise else 0)) > SETTLE_TOL * vdd:
                return f"{output} (pair {i}) after edge {k}: {en} V"
            if m.get(f"a{k}") is None or m.get(f"o{i}_{k}") is None:
                return f"no 50 % crossing on edge {k} (pair {i})"
        return None

    def _after_sub(self) -> list["PinCapStep"]:
        if self.phase == "arc-curves":
            self.rsplines, self.arc_error = {}, {}
            for arc_key, tables in self.arc_tables.items():
                x = np.log(self.slew_grid[arc_key])
                for (o, table), tab in tables[arc_key].items():
                    if not table.startswith("cell_"):
                        continue
                    for li, load in enumerate(self.arc_loads[arc_key]):
                        t = np.asarray(tab, float)[:, li] * self.h.time_unit
                        k = (arc_key, load, o, table)
                        coarse = CubicSpline(x[::2], t[::2])
                        self.arc_error[k] = float(np.max(np.abs(coarse(x[1::2]) - t[1::2])))
                        self.rsplines[k] = CubicSpline(x, t)
            self._solve_all()
            return self._accept_bounded()
        if self.phase == "confirm-arc":
            arrival, staged, sinks = self._confirm
            sums = [(s, d + float(np.asarray(sink[s.stage.arc][(s.stage.output, s.stage.table)])[0, 0])
                     * self.h.time_unit) for (s, d, _), sink in zip(staged, sinks)]
            self.phase = "confirm-driver"
            return self._judge(arrival + sums)
        raise AssertionError(self.phase)

    # --- the root ---------------------------------------------------------------------
    def _model(self, s: _Search):
        """f(C) = predicted - real delay (s), and its slope, on the splines."""
        dD, sD = self.splines[(s.member, s.net_rise)]
        if s.stage is None:
            return (lambda c: float(dD(c)) - s.T), (lambda c: float(dD(c, 1)))
        dR = self.rsplines[(s.stage.arc, s.member.load, s.stage.output, s.stage.table)]

        def f(c):
            return float(dD(c)) + float(dR(math.log(float(sD(c))))) - s.T

        def fp(c):
            sl = float(sD(c))
            return float(dD(c, 1)) + float(dR(math.log(sl), 1)) / sl * float(sD(c, 1))
        return f, fp

    def _what(self, s: _Search) -> str:
        via = f" through {s.stage.arc} to {s.stage.output}" if s.stage else " (arrival)"
        return (f"{self.cell.name} pin {s.pin} ({'rise' if s.net_rise else 'fall'}){via} at {self.c.name}, "
                f"driver {s.member.label}")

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

    def bound(self, s: _Search) -> float:
        """How far the model's delay at the root can be from a direct run (s):
        the driver curve's interpolation error (delay, and its slew's through
        the arc's slope) plus the arc curve's, each the largest found at the
        coarse splines' midpoints (the root is taken on the finer spline
        through the midpoints too)."""
        ed, es = self.curve_error[(s.member, s.net_rise)]
        if s.stage is None:
            return ed
        k = (s.stage.arc, s.member.load, s.stage.output, s.stage.table)
        dR = self.rsplines[k]
        slope = abs(float(dR(math.log(float(self.splines[(s.member, s.net_rise)][1](s.c))), 1)))
        return ed + self.arc_error[k] + slope * es

    def _accept_bounded(self) -> list["PinCapStep"]:
        """Accept every root whose :meth:`bound` is within ``VERIFY_REL`` of
        the real delay; the others are confirmed by direct runs (driver into
        the root's capacitor, the arc at the slew it gives), with Newton steps."""
        for s in self.searches:
            s.bound = self.bound(s) / s.T
            s.done = s.bound <= VERIFY_REL
        if all(s.done for s in self.searches):
            self._write()
            return []
        self.phase = "confirm-driver"
        return [self]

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
            s.c = min(max(s.c - res / fp(s.c), C_FINE[0]), C_FINE[-1])
        if any(not s.done for s in self.searches):
            self.phase = "confirm-driver"
            return [self]
        self._write()
        return []

    def _write(self) -> None:
        cu = self.h.cap_unit
        for pin in self.cell.inputs:
            pop, how, mean = {}, {}, {}
            for k, r in (("rise", True), ("fall", False)):
                mine = [s for s in self.searches if s.pin == pin and s.net_rise == r]
                pop[k] = [{"member": s.member.label,
                           "through": (f"{s.stage.arc} {s.stage.output} {'rise' if s.stage.out_rise else 'fall'}"
                                       if s.stage else "arrival"),
                           "c": s.c / cu, "bound": s.bound if math.isfinite(s.bound) else None,
                           "confirmed": [[c / cu, r / s.T] for c, r in s.history]} for s in mine]
                how[k] = (f"stage-matched through {mine[0].stage.arc} "
                          f"({', '.join(sorted({s.stage.output for s in mine}))})" if mine[0].stage
                          else "arrival-matched")
                mean[k] = float(np.mean([x["c"] for x in pop[k]]))
            self.sink[pin] = {
                "rise_capacitance": mean["rise"],
                "fall_capacitance": mean["fall"],
                "capacitance": (mean["rise"] + mean["fall"]) / 2,
                "method": how,
                "population": pop,
                "fanout_slews": [self.fanout_slew[k] for k in FANOUTS],
            }
