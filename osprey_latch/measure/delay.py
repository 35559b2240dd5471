"""Delay and output-transition tables of one arc on the (input slew x load) grid.

One deck per (arc, input slew, load) holds one cell instance per measured
output; the measured output carries the grid load, the cell's other outputs
the grid's smallest load.  (One deck for all loads of a slew was tried: with
the tight transient tolerances every instance's edges shorten the steps of
all the others, and a flop's seven loads cost 24 s of ngspice time in one
deck against 17 s in seven.)

Set-up per arc kind (side inputs are held as the cell description says):

* ``rising_edge`` / ``falling_edge`` (flop clock, latch opening edge): three
  active edges of the related pin; the data pin is 0 before the first
  (initialises the state), 1 before the second (IQ rises) and 0 before the
  third (IQ falls).  The data pin changes a whole phase before each edge and
  after the previous one, far from any setup or hold window.  Only the two
  measured edges ramp at the grid slew; the initialising edge and the
  returns of the related pin ramp at the grid's fastest slew, and the run
  stops once the last measured edge has settled (no return after it).  The
  measured values do not move (sdfbbp_1 CLK->Q/Q_N at typ_1p20V_25C, slews
  0.0186 / 0.174 / 2.507 ns: within 0.003 %) and the deck runs ~12 % faster
  (99 decks of sdfbbp_1 CLK.rising_edge.nSCE: 433 -> 382 s of ngspice time).
  The initialising edge and its return (for ``clear`` / ``preset``, the load
  pulse) run once per (arc, corner) in a *state deck*; each table deck starts
  after them with every node of the cell given as ``.ic`` from that deck
  (sdfbbp_1 at typ_1p20V_25C, 7x7 grid: delays within 0.06 %, transitions
  within 1.1 %; 237 -> 155 s of ngspice time).
* ``combinational`` (cell logic, latch D->Q with the latch open, clock gate
  CLK->GCLK enabled): the related pin rises, then falls.
* ``clear`` / ``preset``: the state is loaded with the value the
  asynchronous pin will override (a clock/enable pulse on the load pin with
  the data pin set), then the asynchronous pin is asserted.

Every measured edge is checked: the output must sit at the opposite rail when
the related pin starts to move and at the expected rail at the end of the
phase.  A deck whose output has not settled is re-run with phases twice as
long (at most twice more); after that it is an error naming the deck.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..cells import Cell, DelayArc
from ..corners import Corner
from ..decks import delay_tolerances
from ..header import HeaderFacts
from ..kit import Kit
from ..spice import Job, SpiceError, _keep_failed
from . import stimulus as st

SETTLE_TOL = 0.10     # output within 10 % of VDD of its rail after an edge: it switched right
# ... and within 0.5 % of VDD of its rail when a measured edge starts.  A start
# off the rail makes the delay depend on the phase length: measured on
# o21ai_1 B1->Y rise at ss_0p81V_m40C (slew 0.915 ns, 0.196 pF) the output
# still sat at 0.073 V (9 % of VDD) when the edge began and the delay came out
# 2.672 ns against 3.011 ns from a settled start (-11 %); with phases twice as
# long it started at 0.1 mV and the delay no longer moved (3.0101 / 3.0106 ns
# at 2x / 4x).  Linear in the residual, 0.5 % of VDD moves a delay by < 1 %.
START_TOL = 0.005
# The run goes on a little past the last level check: a FIND exactly at the stop
# time can fall outside the last computed point and fail ('out of interval').
STOP_MARGIN = 20e-12
MAX_RETRIES = 2


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    def __init__(self, job: Job, detail: str):
        self.job, self.detail = job, detail
        super().__init__(f"{job.name}: {detail}")


def phase_time(h: HeaderFacts, corner: Corner, slew: float, max_load: float, scale: float) -> float:
    """Length of one stimulus phase (s): the related pin's ramp plus time for
    the slowest output to settle (grows as VDD drops)."""
    settle = (1.0e-9 + 12e-9 * (max_load * h.cap_unit / 1e-12)) * (1.2 / corner.vdd) ** 2
    return h.ramp_time(slew) + settle * scale


@dataclass
class EdgeSpec:
    """One measured edge of the related pin."""
    t: float                       # start of the related pin's ramp
    trig_rise: bool
    out_rise: dict[str, bool]      # output -> does it rise on this edge
    t_end: float                   # when the output must have settled


@dataclass
class ArcPlan:
    timeline: st.Timeline
    edges: list[EdgeSpec]
    stop: float
    ready: float | None = None      # end of the state-loading prefix (see preload)


def _active_level(cell: Cell, pin: str) -> int:
    """Level at which ``pin`` makes the state element capture/transparent."""
    if cell.kind == "ff":
        return 1                                    # clocked_on = "CLK"
    if cell.kind == "latch":
        return 0 if cell.state["enable"].strip().startswith("!") else 1
    return 1


def plan_arc(cell: Cell, arc: DelayArc, h: HeaderFacts, corner: Corner, slew: float,
             max_load: float, scale: float = 1.0) -> ArcPlan:
    init = {p: arc.hold.get(p, cell.idle[p]) for p in cell.inputs}
    tr = h.ramp_time(slew)
    tf = h.ramp_time(min(h.delay_slews))
    P = phase_time(h, corner, slew, max_load, scale)
    tl = st.Timeline(init)
    t = st.START
    edges: list[EdgeSpec] = []
    rp = arc.related_pin
    out_fn = {o.output: cell.function_of(o.output) for o in arc.outputs}
    ready = None

    if arc.timing_type in ("rising_edge", "falling_edge"):
        active = 1 if arc.timing_type == "rising_edge" else 0
        tl.init[rp] = 1 - active
        tl.init[arc.data] = 0
        for k, dval in enumerate((0, 1, 0)):
            if k > 0:
                tl.drive(arc.data, t, dval, tf)
                t += P
            tl.drive(rp, t, active, tr if k > 0 else tf)
            if k > 0:
                edges.append(EdgeSpec(t, active == 1,
                                      {o: (dval == 1) == (out_fn[o] != "IQN") for o in out_fn}, t + P))
            if k == 2:
                break
            tl.drive(rp, t + P, 1 - active, tf)
            t += 2 * P
            if k == 0:
                ready = t
        stop = t + P + STOP_MARGIN
    elif arc.timing_type == "combinational":
        tl.init[rp] = 0
        sense = {o.output: o.timing_sense == "positive_unate" for o in arc.outputs}
        tl.drive(rp, t, 1, tr)
        edges.append(EdgeSpec(t, True, {o: s for o, s in sense.items()}, t + P))
        t += P
        tl.drive(rp, t, 0, tr)
        edges.append(EdgeSpec(t, False, {o: not s for o, s in sense.items()}, t + P))
        stop = t + P + STOP_MARGIN
    elif arc.timing_type in ("clear", "preset"):
        kind, active = cell.async_pins()[rp]
        forced_iq = 0 if kind == "clear" else 1
        ck, dp = arc.load["clock"], arc.load["data"]
        ck_active = _active_level(cell, ck)
        tl.init[rp] = 1 - active
        tl.init[ck] = 1 - ck_active
        tl.init[dp] = 1 - forced_iq          # load the value the async pin overrides
        tl.drive(ck, t, ck_active, tf)
        tl.drive(ck, t + P, 1 - ck_active, tf)
        t += 2 * P
        ready = t
        tl.drive(rp, t, active, tr)
        edges.append(EdgeSpec(t, active == 1,
                              {o: (forced_iq == 1) == (out_fn[o] != "IQN") for o in out_fn}, t + P))
        stop = t + P + STOP_MARGIN
    else:  # pragma: no cover - rejected when the description is loaded
        raise MeasureError(f"{cell.name}: no procedure for {arc.timing_type}")
    return ArcPlan(tl, edges, stop, ready)


# --------------------------------------------------------------------------- preloaded state
# The clock pulse (or, for clear/preset, the load pulse) before the measured
# edges only sets the state the deck starts from.  As for the timing checks
# (osprey_latch.measure.constraint), one *state deck* per (arc, corner) runs
# it once, settles, and reads every node of the cell; each delay deck starts
# at the prefix's end with every node given as ``.ic``.
_STATES: dict[str, dict] = {}          # state deck text -> {instance-0 node: volts}


def forget_states() -> None:
    """Drop this process's state memo (a cold-cache benchmark runs its state decks too)."""
    _STATES.clear()


def state_job(cell: Cell, arc: DelayArc, h: HeaderFacts, corner: Corner, kit: Kit, netlist=None,
              tol: tuple[float, float] | None = None, tmax: float | None = None) -> Job | None:
    """The state deck of ``arc`` (``None`` when its decks have no prefix).  The
    prefix is planned at the grid's fastest slew and smallest load, whatever
    the deck: it only spaces ramps that are all at the fastest slew, and the
    state it leaves is a settled (DC) one."""
    slew, load = min(h.delay_slews), min(h.delay_loads)
    plan = plan_arc(cell, arc, h, corner, slew, load)
    if plan.ready is None:
        return None
    tl = plan.timeline.prefix(plan.ready)
    net = netlist or kit.cell_netlist
    nodes = [f"x0.{n}" for n in st.internal_nets(net, cell.name)] + [st.out_node(0, o) for o in cell.outputs]
    measures = [st.find_measure(f"n{i}", n, plan.ready) for i, n in enumerate(nodes)]
    loads = [{o: load * h.cap_unit for o in cell.outputs}]
    dplan = st.DeckPlan(tl, loads, measures, plan.ready + STOP_MARGIN)
    deck = st.build_deck(f"{cell.name} {arc.key} state", cell, corner, kit, dplan, netlist=netlist, tmax=tmax,
                         tol=tol or delay_tolerances(cell.kind))
    return Job(name=f"{corner.name}/{cell.name}/{arc.key}/state", deck=deck.render(),
               expect=tuple(m["name"] for m in measures), netlists=(netlist,) if netlist else (),
               purpose="delay: state decks")


def preload(plan: ArcPlan) -> tuple[ArcPlan, float]:
    """``plan`` without its prefix, starting at ``START`` (and the shift)."""
    d = plan.ready - st.START
    tl = plan.timeline.after(plan.ready)
    edges = [EdgeSpec(e.t - d, e.trig_rise, e.out_rise, e.t_end - d) for e in plan.edges]
    return ArcPlan(tl, edges, plan.stop - d, None), d


@dataclass
class DelayDeck:
    """One deck (arc x slew) and how to read its measurements."""
    job: Job
    slew: float
    loads: list[float]
    reads: list[tuple] = field(default_factory=list)  # (load_idx, output, table, meas name, kind)
    checks: list[tuple] = field(default_factory=list)  # (meas name, expected level 0/1, what, tolerance)


def make_deck(cell: Cell, arc: DelayArc, h: HeaderFacts, corner: Corner, kit: Kit,
              slew: float, loads: list[float], scale: float = 1.0, netlist=None,
              tmax: float | None = None, tol: tuple[float, float] | None = None,
              state: dict | None = None, keep_prefix: bool = False) -> DelayDeck:
    """Deck for ``arc`` at one input slew and a list of loads (Liberty units).
    ``tol``: (reltol, trtol); default the cell class's (decks.delay_tolerances)."""
    plan = plan_arc(cell, arc, h, corner, slew, max(loads), scale)
    ic = None
    if plan.ready is not None and not keep_prefix:
        if state is None:            # (table steps pass it; other callers wait for it here)
            from ..spice import run_one
            sj = state_job(cell, arc, h, corner, kit, netlist, tol, tmax)
            if sj.deck not in _STATES:
                _STATES[sj.deck] = st.state_nodes(sj.deck, run_one(sj, kit))
            state = _STATES[sj.deck]
        plan, _ = preload(plan)
        ic = state
    vdd = corner.vdd
    min_load = min(h.delay_loads) * h.cap_unit
    measured = [o.output for o in arc.outputs]
    inst_loads, measures, reads, checks = [], [], [], []
    for li, load in enumerate(loads):
        for o in measured:
            # at the grid's smallest load every output's instance is the same
            # circuit: one instance serves them all
            want = {p: (load * h.cap_unit if p == o else min_load) for p in cell.outputs}
            if want in inst_loads:
                i = inst_loads.index(want)
            else:
                i = len(inst_loads)
                inst_loads.append(want)
            on = st.out_node(i, o)
            for k, e in enumerate(plan.edges):
                rise = e.out_rise[o]
                tag = f"{i}{o.lower()}_{k}"
                table = "cell_rise" if rise else "cell_fall"
                trans = "rise_transition" if rise else "fall_transition"
                measures.append(st.delay_measure(f"d{tag}", h, vdd, arc.related_pin, e.trig_rise, on, rise, e.t))
                measures.append(st.slew_measure(f"s{tag}", h, vdd, on, rise, e.t))
                measures.append(st.find_measure(f"b{tag}", on, e.t))
                measures.append(st.find_measure(f"e{tag}", on, e.t_end))
                reads.append((li, o, table, f"d{tag}", "delay"))
                reads.append((li, o, trans, f"s{tag}", "slew"))
                checks.append((f"b{tag}", 0 if rise else 1, f"{o} before edge {k}", START_TOL))
                checks.append((f"e{tag}", 1 if rise else 0, f"{o} after edge {k}", SETTLE_TOL))
    dplan = st.DeckPlan(plan.timeline, inst_loads, measures, plan.stop, ic)
    title = f"{cell.name} {arc.key} slew={slew:g} loads={','.join(f'{l:g}' for l in loads)} scale={scale:g}"
    deck = st.build_deck(title, cell, corner, kit, dplan, netlist=netlist, tmax=tmax,
                         tol=tol or delay_tolerances(cell.kind))
    delay_names = [m["name"] for m in measures if m["name"][0] in "ds"]
    where = f"slew{slew:g}" + (f"/load{loads[0]:g}" if len(loads) == 1 else "")
    job = Job(name=f"{corner.name}/{cell.name}/{arc.key}/{where}", deck=deck.render(),
              expect=tuple(m["name"] for m in measures if m["name"][0] in "be"),
              netlists=(netlist,) if netlist else (), allow_failed=tuple(delay_names),
              purpose="delay: tables")
    return DelayDeck(job, slew, list(loads), reads, checks)


def decode(dd: DelayDeck, h: HeaderFacts, vdd: float) -> dict:
    """Measurements of one deck -> ``{(output, table): [value per load]}`` in
    Liberty time units.  Raises :class:`NotSettled` when a check fails."""
    meas = dd.result
    for name, level, what, tol in dd.checks:
        v = meas.get(name)
        if v is None or abs(v - level * vdd) > tol * vdd:
            raise NotSettled(dd.job, f"{what}: v = {v if v is None else round(v, 4)} V, "
                                     f"expected {level * vdd:g} V")
    out: dict = {}
    for li, o, table, name, kind in dd.reads:
        v = meas.get(name)
        if v is None:
            raise NotSettled(dd.job, f"{name} ({o} {table}) did not cross its thresholds")
        if kind == "delay":
            val = v / h.time_unit
        else:
            val = h.slew_from_threshold_time(v)
        out.setdefault((o, table), [None] * len(dd.loads))[li] = val
    return out


@dataclass
class DelayStep:
    """One (arc, input slew) row of an arc's tables; re-plans itself with
    longer phases when an output has not settled."""
    cell: Cell
    arc: DelayArc
    h: HeaderFacts
    corner: Corner
    kit: Kit
    slews: list
    loads: list
    si: int
    sink: dict                      # (output, table) -> ndarray, filled in place
    scale: float = 1.0
    attempt: int = 0
    netlist: object = None
    li: int | None = None           # one load of the grid (None: all loads in one deck)

    def __post_init__(self):
        self._state = state_job(self.cell, self.arc, self.h, self.corner, self.kit, self.netlist)
        self._pending = False

    def jobs(self):
        if self._state is not None and self._state.deck not in _STATES:
            self._pending = True     # a round of state decks first (shared by the arc's decks)
            return [self._state]
        loads = self.loads if self.li is None else [self.loads[self.li]]
        self.dd = make_deck(self.cell, self.arc, self.h, self.corner, self.kit, self.slews[self.si],
                            loads, self.scale, self.netlist,
                            state=_STATES[self._state.deck] if self._state is not None else None)
        return [self.dd.job]

    def finish(self, results):
        if self._pending:
            _STATES[self._state.deck] = st.state_nodes(self._state.deck, results[0]["measures"])
            self._pending = False
            return [self]
        self.dd.result = results[0]["measures"]
        try:
            vals = decode(self.dd, self.h, self.corner.vdd)
        except NotSettled as e:
            if self.attempt >= MAX_RETRIES:
                kept = _keep_failed(self.dd.job, f"not settled: {e.detail}\n{self.dd.result}", None)
                raise MeasureError(f"{self.dd.job.name}: output not settled after {self.attempt} longer "
                                   f"re-runs: {e.detail}\n  deck: {kept}") from None
            return [DelayStep(self.cell, self.arc, self.h, self.corner, self.kit, self.slews, self.loads,
                              self.si, self.sink, self.scale * 2, self.attempt + 1, self.netlist, self.li)]
        for key, row in vals.items():
            tab = self.sink.setdefault(key, np.full((len(self.slews), len(self.loads)), np.nan))
            if self.li is None:
                tab[self.si, :] = row
            else:
                tab[self.si, self.li] = row[0]
        return []


def delay_steps(cell: Cell, arcs: list[DelayArc], h: HeaderFacts, corner: Corner, kit: Kit,
                tables: dict, slews=None, loads=None, netlist=None, per_load: bool = True) -> list[DelayStep]:
    """Steps filling ``tables[arc.key][(output, table)]`` (ndarray slews x loads, Liberty units):
    one deck per (slew, load), or with ``per_load`` False one per slew holding every load."""
    slews = list(slews if slews is not None else h.delay_slews)
    loads = list(loads if loads is not None else h.delay_loads)
    steps = []
    for arc in arcs:
        sink = tables.setdefault(arc.key, {})
        steps += [DelayStep(cell, arc, h, corner, kit, slews, loads, si, sink, netlist=netlist, li=li)
                  for si in range(len(slews)) for li in (range(len(loads)) if per_load else [None])]
    return steps


def characterise_arcs(cell: Cell, arcs: list[DelayArc], h: HeaderFacts, corner: Corner, kit: Kit,
                      slews=None, loads=None, netlist=None, label="delay", stats=None, quiet=False,
                      n_jobs: int | None = None) -> dict:
    """Tables for ``arcs``: ``{arc.key: {(output, table): ndarray[len(slews), len(loads)]}}``."""
    from ..steps import run_steps
    tables: dict = {}
    run_steps(delay_steps(cell, arcs, h, corner, kit, tables, slews, loads, netlist), kit,
              label=label, stats=stats, quiet=quiet, n_jobs=n_jobs)
    return tables
