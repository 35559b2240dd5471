"""Timing checks (setup/hold, recovery/removal, minimum pulse width) by root
search on a stated pushout criterion.

What is searched
----------------
Every table point (constrained-pin slew x related-pin slew, or the pin's
slew for a pulse width) is one root search over a separation ``s``:

* setup / recovery: the constrained pin's 50 % crossing ``s`` *before* the
  related pin's 50 % crossing at the capturing/closing edge;
* hold / removal: the constrained pin's 50 % crossing ``s`` *after* it;
* min_pulse_width: the pulse's width between its two 50 % crossings, both
  ramps at the table's slew; never shorter than one full ramp (a pulse that
  does not reach the rail is not a pulse of that slew), so a point whose
  shortest full-swing pulse already passes is reported at that floor and
  flagged ``floor``.

Larger ``s`` is always safer.  ``s`` is a *pass* when the output does the
right thing by the pushout criterion (module constants):

* when the output must switch (the new value is captured, the reset is
  released in time, ...): it must start from the right rail, end at the right
  rail (within ``SETTLE_TOL`` of VDD), and the delay of *every* output
  (Q and Q_N of a flop) must not exceed ``(1 + PUSHOUT) * d0`` of that
  output, ``d0`` being the same delay at the relaxed bound of the search in
  the same deck.  The delay is measured from the event that
  makes the output switch (the related edge for flops and clock gates; the
  constrained pin itself for transparent latches, whose output follows the
  data pin) to the output's *last* 50 % crossing in that direction, so a
  glitch that recovers late counts in full;
* when the output must hold (a clock gate kept off, a latch or a reset that
  must not let the new value through): its largest excursion from the rail
  must not exceed ``PUSHOUT * VDD``, and it must end at that rail.

The criterion value ``c`` (relative pushout, or excursion / VDD; ``inf``
when the output ends wrong) is continuous, so the search interpolates it
(:mod:`osprey_latch.measure.search`).  Each round of every point of every
check is one ngspice deck holding several probes as separate cell
instances, each with its own sources; all decks of a round run in one
joblib pool (:func:`osprey_latch.steps.run_steps`).

A check whose output does not switch right even at the relaxed bound, or
passes at the opposite bound, is an error naming the deck (kept under
``build/failed/``); it is never replaced by a default.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import boolean
from ..cells import Cell, closing_edge
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran, TMAX_S
from ..header import HeaderFacts
from ..kit import Kit
from ..spice import Job, _keep_failed
from . import stimulus as st
from .stimulus import internal_nets
from .delay import MeasureError
from .search import RootSearch, SearchError

PUSHOUT = 0.10        # X: 10 % clock-to-output pushout / 10 % VDD excursion (see module doc)
RESOLUTION = 2e-12    # search stops when the bracket is this narrow (s)
SETTLE_TOL = 0.10     # start/end rail checks: within 10 % of VDD
PROBES = 1            # probes per round after the first (fewest ngspice instances in all)
TMAX = TMAX_S         # 100 ps step cap ...
RELTOL = 1e-5         # ... with reltol 1e-5 and trtol 1: the criterion near the root within 0.002 of
TRTOL = 1             # a 2 ps-step reference (measured; see the report's step section)
MARGIN = 50e-12
SETTLE = 1.5e-9       # settle time at 1.2 V, scaled by (1.2/VDD)^2: relaxed bounds and end checks


class CheckError(MeasureError):
    pass


# --------------------------------------------------------------------------- logic model
def _env(cell: Cell, base: dict) -> dict:
    return {p: base.get(p, cell.idle[p]) for p in cell.inputs}


def state_after_capture(cell: Cell, env: dict) -> int:
    """Value the state element holds after capturing with inputs ``env``
    (flop: next_state; latch: data_in; clock gate: the enable latch)."""
    if cell.kind == "ff":
        return boolean.parse(cell.state["next_state"]).eval(env)
    if cell.kind == "latch":
        return boolean.parse(cell.state["data_in"]).eval(env)
    if cell.kind == "clock_gate":
        names = cell.state["statetable_inputs"]
        for row in cell.state["statetable"]:
            ins, _, nxt = [x.strip() for x in row.split(":")]
            vals = ins.split()
            ok = True
            for n, v in zip(names, vals):
                want = {"L": 0, "H": 1}.get(v)
                x = 0 if n == "CLK" else env[n]     # the latch follows its inputs while CLK is low
                if want is not None and x != want:
                    ok = False
                    break
            if ok and nxt in ("L", "H"):
                return 1 if nxt == "H" else 0
        raise CheckError(f"{cell.name}: statetable gives no value for {env}")
    raise CheckError(f"{cell.name}: no state element")


def forced_state(cell: Cell, pin: str) -> int:
    kind, _ = cell.async_pins()[pin]
    return 0 if kind == "clear" else 1


def output_value(cell: Cell, out: str, state: int, clk: int = 1) -> int:
    f = boolean.parse(cell.function_of(out))
    return f.eval({"IQ": state, "IQN": 1 - state, "int_GATE": state, "CLK": clk})


# --------------------------------------------------------------------------- scenarios
@dataclass
class Scenario:
    """One cell instance's stimulus and what its outputs must do."""
    tl: st.Timeline
    mode: str                           # "pushout" | "quiet"
    outs: dict                          # output -> (value before, value after)
    t_before: float                     # when the outputs must still be at "before"
    t_end: float                        # when they must be at "after"
    trig: tuple | None = None           # (pin, rising, ramp start) of the event the output follows
    window: tuple | None = None         # quiet: (from, to) of the excursion measurement
    peak: bool = False                  # pulse passed through: the output must also reach its rail
    ready: float | None = None          # end of the state-loading prefix (see preload)
    nodeset: dict | None = None         # instance node -> volts at t = 0 (a preloaded scenario)


@dataclass(frozen=True)
class Geometry:
    """Ramp times and settle time of one table point (s)."""
    tc: float          # constrained pin's full ramp
    tr: float          # related pin's full ramp
    tf: float          # fast ramp for set-up events
    settle: float

    def bounds(self) -> tuple[float, float]:
        b = (self.tc + self.tr) / 2 + self.settle
        return -b, b


def _ramp50(tl: st.Timeline, pin: str, t50: float, value: int, dur: float) -> float:
    """Ramp ``pin`` to ``value`` with its 50 % crossing at ``t50``; returns the ramp start."""
    t0 = t50 - dur / 2
    prev = tl.ramps.get(pin)
    if prev:
        end = prev[-1].t + prev[-1].duration
        if end - 1e-16 <= t0 < end or end <= t0 < end + 1e-16:
            t0 = end                 # a pulse at its full-ramp floor: the ramps meet (rounding)
    tl.drive(pin, t0, value, dur)
    return t0


@dataclass(frozen=True)
class CheckCase:
    """One searched curve: a check type at one constrained edge and side-input case."""
    cell: Cell
    check: dict
    ttype: str         # setup_rising, hold_falling, recovery_rising, ...
    rise: bool         # constrained pin rising (rise_constraint) or falling
    case: dict

    @property
    def kind(self) -> str:
        return self.ttype.split("_")[0]


def check_scenario(cc: CheckCase, g: Geometry, s: float) -> Scenario:
    cell, chk = cc.cell, cc.check
    pin, rp = chk["pin"], chk["related_pin"]
    edge = closing_edge(cell, rp)
    r_act = 1 if edge == "rising" else 0           # related pin's value after the edge
    base = {**chk["hold"], **cc.case}
    v1 = 1 if cc.rise else 0
    v0 = 1 - v1
    lo, hi = g.bounds()
    T0 = st.START
    kind = cc.kind

    if kind in ("recovery", "removal"):
        F = forced_state(cell, pin)
        _, active = cell.async_pins()[pin]
        if v1 == active:
            raise CheckError(f"{cell.name}: {cc.ttype} is about the release of {pin}, "
                             f"which is {'rising' if active == 0 else 'falling'}")
        data = chk["data"]
        env = _env(cell, base)
        want = 1 - F
        dval = next((d for d in (0, 1) if state_after_capture(cell, {**env, data: d}) == want), None)
        if dval is None:
            raise CheckError(f"{cell.name}: {data} cannot load {want} with {base}")
        init = {**env, data: dval, pin: active, rp: 1 - r_act}
        if cell.kind == "latch":
            init[rp] = 1 - r_act                   # latch open until the closing edge
        tl = st.Timeline(dict(init))
        if kind == "recovery":
            t_ev = T0 + g.tc / 2 + hi
            _ramp50(tl, pin, t_ev - s, v1, g.tc)
            _ramp50(tl, rp, t_ev, r_act, g.tr)
            outs = {o: (output_value(cell, o, F), output_value(cell, o, want)) for o in cell.outputs}
            if cell.kind == "latch":
                trig = (pin, v1 == 1, t_ev - s - g.tc / 2)
                t_end = max(t_ev + g.tr / 2, t_ev - lo + g.tc / 2) + g.settle
            else:
                trig = (rp, r_act == 1, t_ev - g.tr / 2)
                t_end = t_ev + g.tr / 2 + g.settle
            return Scenario(tl, "pushout", outs, trig[2], t_end, trig=trig)
        t_ev = T0 + g.tc / 2 - lo
        _ramp50(tl, rp, t_ev, r_act, g.tr)
        _ramp50(tl, pin, t_ev + s, v1, g.tc)
        outs = {o: (output_value(cell, o, F),) * 2 for o in cell.outputs}
        t_end = max(t_ev + g.tr / 2, t_ev + hi + g.tc / 2) + g.settle
        return Scenario(tl, "quiet", outs, T0, t_end, window=(T0, t_end))

    # setup / hold
    env = _env(cell, base)
    cap = {v: state_after_capture(cell, {**env, pin: v}) for v in (0, 1)}
    if cap[0] == cap[1]:
        raise CheckError(f"{cell.name}: {pin} does not change the captured value with {base}")
    if cell.kind == "ff":
        clk_out = 1
        init = {**env, rp: 1 - r_act}
        if kind == "setup":
            init[pin] = v0
            tl = st.Timeline(dict(init))
            tl.drive(rp, T0, r_act, g.tf)                      # load cap[v0]
            tl.drive(rp, T0 + g.tf + g.settle, 1 - r_act, g.tf)
            t_ready = T0 + 2 * g.tf + g.settle + MARGIN
            t_ev = t_ready + g.tc / 2 + hi
            _ramp50(tl, pin, t_ev - s, v1, g.tc)
            _ramp50(tl, rp, t_ev, r_act, g.tr)
            before, after = cap[v0], cap[v1]
        else:
            init[pin] = v1
            tl = st.Timeline(dict(init))
            tl.drive(rp, T0, r_act, g.tf)                      # load cap[v1]
            tl.drive(rp, T0 + g.tf + g.settle, 1 - r_act, g.tf)
            t_ready = T0 + 2 * g.tf + g.settle + MARGIN
            tl.drive(pin, t_ready, v0, g.tc)
            t_ev = t_ready + 1.5 * g.tc + MARGIN - lo
            _ramp50(tl, rp, t_ev, r_act, g.tr)
            _ramp50(tl, pin, t_ev + s, v1, g.tc)
            before, after = cap[v1], cap[v0]
        outs = {o: (output_value(cell, o, before), output_value(cell, o, after)) for o in cell.outputs}
        trig = (rp, r_act == 1, t_ev - g.tr / 2)
        return Scenario(tl, "pushout", outs, trig[2], t_ev + g.tr / 2 + g.settle, trig=trig, ready=t_ready)

    if cell.kind == "latch":
        init = {**env, pin: v0, rp: 1 - r_act}                # open, Q = v0 from the operating point
        tl = st.Timeline(dict(init))
        if kind == "setup":
            t_ev = T0 + g.tc / 2 + hi
            _ramp50(tl, pin, t_ev - s, v1, g.tc)
            _ramp50(tl, rp, t_ev, r_act, g.tr)
            outs = {o: (output_value(cell, o, cap[v0]), output_value(cell, o, cap[v1])) for o in cell.outputs}
            trig = (pin, v1 == 1, t_ev - s - g.tc / 2)
            t_end = max(t_ev + g.tr / 2, t_ev - lo + g.tc / 2) + g.settle
            return Scenario(tl, "pushout", outs, trig[2], t_end, trig=trig)
        t_ev = T0 + g.tc / 2 - lo
        _ramp50(tl, rp, t_ev, r_act, g.tr)
        _ramp50(tl, pin, t_ev + s, v1, g.tc)
        outs = {o: (output_value(cell, o, cap[v0]),) * 2 for o in cell.outputs}
        t_end = max(t_ev + g.tr / 2, t_ev + hi + g.tc / 2) + g.settle
        return Scenario(tl, "quiet", outs, T0, t_end, window=(T0, t_end))

    # clock gate: transparent while CLK is low, GCLK = CLK & latched enable
    init = {**env, rp: 0}
    if kind == "setup":
        init[pin] = v0
        tl = st.Timeline(dict(init))
        t_ev = T0 + g.tc / 2 + hi
        _ramp50(tl, pin, t_ev - s, v1, g.tc)
        latched = cap[v1]
    else:
        init[pin] = v1
        tl = st.Timeline(dict(init))
        tl.drive(pin, T0, v0, g.tc)
        t_ev = T0 + 1.5 * g.tc + MARGIN - lo
        _ramp50(tl, pin, t_ev + s, v1, g.tc)
        latched = cap[v0]
    _ramp50(tl, rp, t_ev, 1, g.tr)
    t_end = t_ev + g.tr / 2 + g.settle
    outs = {o: (output_value(cell, o, 0, clk=0), output_value(cell, o, latched, clk=1)) for o in cell.outputs}
    if latched:
        trig = (rp, True, t_ev - g.tr / 2)
        return Scenario(tl, "pushout", outs, trig[2], t_end, trig=trig)
    return Scenario(tl, "quiet", outs, t_ev - g.tr / 2, t_end, window=(t_ev - g.tr / 2, t_end))


@dataclass(frozen=True)
class MpwCase:
    cell: Cell
    entry: dict
    high: bool         # high pulse (rise_constraint) or low pulse (fall_constraint)
    value: int         # value the pulse must pass into the state (flop / latch data)


def mpw_bounds(g: Geometry) -> tuple[float, float]:
    return g.tc, g.tc + g.settle


def mpw_scenario(mc: MpwCase, g: Geometry, w: float) -> Scenario:
    cell, e = mc.cell, mc.entry
    pin = e["pin"]
    T = g.tc
    T0 = st.START
    env = _env(cell, e["hold"])
    lvl = 1 if mc.high else 0
    asyncs = cell.async_pins()

    if pin in asyncs:
        F = forced_state(cell, pin)
        _, active = asyncs[pin]
        init = dict(env)
        if cell.kind == "ff":
            clk = cell.pins_with_role("clock")[0]
            dpin = e["data"] or next(p for p in cell.inputs if cell.pins[p].role == "data")
            dval = next((d for d in (0, 1) if state_after_capture(cell, {**env, dpin: d}) == 1 - F), None)
            if dval is None:
                raise CheckError(f"{cell.name}: [[mpw]] {pin}: {dpin} cannot load {1 - F}")
            init.update({dpin: dval, clk: 0})
            tl = st.Timeline(dict(init))
            tl.drive(clk, T0, 1, g.tf)
            t_ready = T0 + g.tf + g.settle
        else:                                          # latch: open with D = !F, then close
            gate = next(p for p in cell.inputs if cell.pins[p].role == "gate")
            dpin = e["data"] or "D"
            closed = 1 if closing_edge(cell, gate) == "rising" else 0
            init.update({dpin: 1 - F, gate: 1 - closed})
            tl = st.Timeline(dict(init))
            tl.drive(gate, T0, closed, g.tf)
            t_ready = T0 + g.tf + g.settle / 2
        t_ev = t_ready + T / 2
        _ramp50(tl, pin, t_ev, active, T)
        _ramp50(tl, pin, t_ev + w, 1 - active, T)
        outs = {o: (output_value(cell, o, 1 - F), output_value(cell, o, F)) for o in cell.outputs}
        trig = (pin, active == 1, t_ev - T / 2)
        return Scenario(tl, "pushout", outs, trig[2], t_ev + w + T / 2 + g.settle, trig=trig, ready=t_ready)

    if cell.kind == "clock_gate":
        en = e["data"] or next(p for p in cell.inputs if cell.pins[p].role == "enable")
        if mc.high:                                   # enabled: the pulse passes to GCLK
            init = {**env, pin: 0, en: 1}
            tl = st.Timeline(dict(init))
            t_ev = T0 + T / 2 + MARGIN
            _ramp50(tl, pin, t_ev, 1, T)
            _ramp50(tl, pin, t_ev + w, 0, T)
            outs = {o: (0, 0) for o in cell.outputs}
            t_end = t_ev + w + T / 2 + g.settle
            return Scenario(tl, "pushout", outs, t_ev - T / 2, t_end, trig=(pin, True, t_ev - T / 2),
                            window=(t_ev - T / 2, t_end), peak=True)
        init = {**env, pin: 0, en: 0}                  # latch 0, close it, enable, low pulse
        tl = st.Timeline(dict(init))
        tl.drive(pin, T0, 1, g.tf)
        tl.drive(en, T0 + g.tf + g.settle / 2, 1, g.tf)
        t_ev = T0 + 2 * g.tf + g.settle + T / 2
        _ramp50(tl, pin, t_ev, 0, T)
        _ramp50(tl, pin, t_ev + w, 1, T)
        outs = {o: (0, 1) for o in cell.outputs}
        trig = (pin, True, t_ev + w - T / 2)
        return Scenario(tl, "pushout", outs, trig[2], t_ev + w + T / 2 + g.settle, trig=trig,
                        ready=t_ev - T / 2)

    dpin = e["data"]
    v1 = mc.value
    v0 = 1 - v1
    if cell.kind == "ff":
        edge = closing_edge(cell, pin)
        act = 1 if edge == "rising" else 0
        cap = {v: state_after_capture(cell, {**env, dpin: v}) for v in (0, 1)}
        if cap[0] == cap[1]:
            raise CheckError(f"{cell.name}: [[mpw]] {pin}: {dpin} does not change the captured value")
        init = {**env, dpin: v0, pin: 1 - act}
        tl = st.Timeline(dict(init))
        tl.drive(pin, T0, act, g.tf)                   # capture cap[v0]
        if lvl == act:                                  # pulse at the active level: its leading edge captures
            tl.drive(pin, T0 + g.tf + g.settle, 1 - act, g.tf)
            tl.drive(dpin, T0 + 2 * g.tf + g.settle + MARGIN, v1, g.tf)
            t_ev = T0 + 3 * g.tf + 2 * g.settle + T / 2
            _ramp50(tl, pin, t_ev, act, T)
            _ramp50(tl, pin, t_ev + w, 1 - act, T)
            trig = (pin, act == 1, t_ev - T / 2)
        else:                                           # pulse at the inactive level: its trailing edge captures
            tl.drive(dpin, T0 + g.tf + g.settle, v1, g.tf)
            t_ev = T0 + 2 * g.tf + 2 * g.settle + T / 2
            _ramp50(tl, pin, t_ev, 1 - act, T)
            _ramp50(tl, pin, t_ev + w, act, T)
            trig = (pin, act == 1, t_ev + w - T / 2)
        outs = {o: (output_value(cell, o, cap[v0]), output_value(cell, o, cap[v1])) for o in cell.outputs}
        return Scenario(tl, "pushout", outs, trig[2], t_ev + w + T / 2 + g.settle, trig=trig,
                        ready=t_ev - T / 2)

    if cell.kind == "latch":
        edge = closing_edge(cell, pin)
        open_lvl = 0 if edge == "rising" else 1
        if lvl != open_lvl:
            raise CheckError(f"{cell.name}: [[mpw]] {pin}: only the open pulse "
                             f"({'high' if open_lvl else 'low'}) of a latch enable is measured")
        init = {**env, dpin: v0, pin: open_lvl}
        tl = st.Timeline(dict(init))
        tl.drive(pin, T0, 1 - open_lvl, g.tf)
        tl.drive(dpin, T0 + g.tf + g.settle / 2, v1, g.tf)
        t_ev = T0 + 2 * g.tf + g.settle + T / 2
        _ramp50(tl, pin, t_ev, open_lvl, T)
        _ramp50(tl, pin, t_ev + w, 1 - open_lvl, T)
        outs = {o: (output_value(cell, o, v0), output_value(cell, o, v1)) for o in cell.outputs}
        trig = (pin, open_lvl == 1, t_ev - T / 2)
        return Scenario(tl, "pushout", outs, trig[2], t_ev + w + T / 2 + g.settle, trig=trig,
                        ready=t_ev - T / 2)
    raise CheckError(f"{cell.name}: no pulse-width procedure for {pin}")


# --------------------------------------------------------------------------- preloaded state
# A flop's check probe used to begin with a clock pulse at the fastest slew
# that loads the state the check starts from (and a latch's or clock gate's
# pulse-width probe with a closing edge), then wait for the circuit to settle.
# That prefix is the same for every probe of a curve but cost about 40 % of
# each probe's transient (sg13g2_sdfbbp_1 D setup, one instance: 1.09 s ->
# 0.66 s of ngspice time).  Now one *state deck* per distinct prefix runs it
# once, lets it settle, and reads every node of the cell; the probes start at
# the prefix's end with the inputs at their values there and every node given
# as ``.ic``.  ``.ic`` (not ``.nodeset``) clamps each node to its value while
# the operating point is solved, so charge that sits on a node no transistor
# drives (a node between two off devices: 0.42 V and 0.80 V in sdfbbp_1) is
# kept as the transient left it.  Measured on sdfbbp_1 D setup at (1, 1):
# equal to the prefixed probes within 0.02 ps (``.nodeset`` lets the operating
# point drain those nodes and moved the setup by -7.4 ps).
_STATES: dict[str, dict] = {}          # state deck text -> {instance node: volts}


def forget_states() -> None:
    """Drop this process's state memo (a cold-cache benchmark runs its state decks too)."""
    _STATES.clear()


def state_job(cell: Cell, corner: Corner, kit: Kit, h: HeaderFacts, sc: Scenario, netlist=None) -> Job:
    """The deck that runs ``sc``'s state-loading prefix (every ramp before
    ``sc.ready``), lets it settle and reads every node of the cell."""
    ready = sc.ready
    init = dict(sc.tl.init)
    try:
        tl = sc.tl.prefix(ready)
    except ValueError as e:
        raise CheckError(f"{cell.name}: {e}") from None
    t_state = ready + SETTLE * (1.2 / corner.vdd) ** 2
    net = Path(netlist or kit.cell_netlist)
    nodes = [f"x0.{n}" for n in internal_nets(net, cell.name)] + [st.out_node(0, o) for o in cell.outputs]
    deck = Deck(title=f"{cell.name} state", corner=corner, kit=kit, netlist=net)
    for pin in cell.inputs:
        pwl = tl.pwl(pin, corner.vdd)
        node = _innode(pin, 0)
        deck.sources.append(Source(f"{pin}_0", node, dc=init[pin] * corner.vdd) if pwl is None
                            else Source(f"{pin}_0", node, pwl=pwl))
    deck.instances.append(Instance("0", [_innode(p, 0) if cell.pins[p].direction == "input"
                                         else st.out_node(0, p) for p in cell.spice_pins], cell.name))
    load = min(h.delay_loads) * h.cap_unit
    for o in cell.outputs:
        deck.caps.append(Cap(f"0_{o.lower()}", st.out_node(0, o), load))
    deck.measures = [dict(kind="find", name=f"n{i}", node=n, at=t_state) for i, n in enumerate(nodes)]
    deck.tran = Tran(step=1e-12, stop=t_state + 10e-12, max=TMAX)
    text = render(deck)
    return Job(f"{corner.name}/{cell.name}/state", text, expect=tuple(m["name"] for m in deck.measures),
               netlists=(netlist,) if netlist else (), purpose="checks: state decks")


def preload(sc: Scenario, nodes: dict) -> Scenario:
    """``sc`` without its prefix: the probe starts at ``START`` in the state
    the prefix left (inputs at their levels at ``sc.ready``, every node set)."""
    d = sc.ready - st.START
    tl = sc.tl.after(sc.ready)
    trig = None if sc.trig is None else (sc.trig[0], sc.trig[1], sc.trig[2] - d)
    window = None if sc.window is None else (sc.window[0] - d, sc.window[1] - d)
    return replace(sc, tl=tl, t_before=sc.t_before - d, t_end=sc.t_end - d, trig=trig, window=window,
                   ready=None, nodeset=nodes)


# --------------------------------------------------------------------------- decks
def _innode(pin: str, k: int) -> str:
    return f"in_{pin.lower()}_{k}"


def build_probe_deck(title: str, cell: Cell, corner: Corner, kit: Kit, h: HeaderFacts,
                     scenarios: list[Scenario], netlist=None, tmax: float = TMAX) -> tuple[Deck, list[list]]:
    """One deck, one cell instance per scenario (each with its own sources).
    Returns the deck and, per scenario, its reads ``(kind, name, output, extra)``."""
    vdd = corner.vdd
    deck = Deck(title=title, corner=corner, kit=kit, netlist=netlist or kit.cell_netlist)
    load = min(h.delay_loads) * h.cap_unit
    half = vdd / 2
    reads_all = []
    stop = 0.0
    for k, sc in enumerate(scenarios):
        for pin in cell.inputs:
            pwl = sc.tl.pwl(pin, vdd)
            node = _innode(pin, k)
            if pwl is None:
                deck.sources.append(Source(f"{pin}_{k}", node, dc=sc.tl.init[pin] * vdd))
            else:
                deck.sources.append(Source(f"{pin}_{k}", node, pwl=pwl))
        nodes = [_innode(p, k) if cell.pins[p].direction == "input" else st.out_node(k, p)
                 for p in cell.spice_pins]
        deck.instances.append(Instance(str(k), nodes, cell.name))
        if sc.ready is not None:
            raise CheckError(f"{cell.name}: a probe with a state-loading prefix must be preloaded first")
        deck.nodesets += st.instance_ic(sc.nodeset or {}, k)
        reads = []
        for oi, o in enumerate(cell.outputs):
            on = st.out_node(k, o)
            deck.caps.append(Cap(f"{k}_{o.lower()}", on, load))
            b, a = sc.outs[o]
            deck.measures.append(dict(kind="find", name=f"b{k}_{oi}", node=on, at=sc.t_before))
            deck.measures.append(dict(kind="find", name=f"e{k}_{oi}", node=on, at=sc.t_end))
            reads.append(("before", f"b{k}_{oi}", o, b))
            reads.append(("end", f"e{k}_{oi}", o, a))
            if sc.mode == "pushout" and (b != a or sc.peak):
                tpin, trise, t0 = sc.trig
                to = a if b != a else 1 - b          # a passed pulse: its leading edge
                deck.measures.append(dict(kind="delay", name=f"d{k}_{oi}", trig=_innode(tpin, k),
                                          trig_val=half, trig_dir="RISE" if trise else "FALL", targ=on,
                                          targ_val=half, targ_dir="RISE" if to else "FALL",
                                          targ_n="LAST", td=max(t0 - 1e-12, 0.0)))
                reads.append(("delay", f"d{k}_{oi}", o, None))
            if sc.mode == "quiet" or sc.peak:
                w0, w1 = sc.window
                if sc.mode == "quiet":       # held rail: the extreme away from it
                    rail = b
                    kind = "max" if rail == 0 else "min"
                else:                        # passed pulse: how close it comes to the other rail
                    rail = 1 - b
                    kind = "max" if rail == 1 else "min"
                deck.measures.append(dict(kind=kind, name=f"m{k}_{oi}", node=on, start=w0, stop=w1))
                reads.append(("excursion" if sc.mode == "quiet" else "peak", f"m{k}_{oi}", o, rail))
        reads_all.append(reads)
        stop = max(stop, sc.t_end)
    deck.tran = Tran(step=1e-12, stop=stop + 10e-12, max=tmax)
    deck.reltol = RELTOL
    return deck, reads_all


def render(deck: Deck, reltol: float | None = None, trtol: float | None = None) -> str:
    """The deck text from ``constraint.sp.j2`` with this module's own transient options."""
    from ..decks import environment
    reltol = RELTOL if reltol is None else reltol
    trtol = TRTOL if trtol is None else trtol
    return environment().get_template("constraint.sp.j2").render(
        title=deck.title, corner=deck.corner, kit=deck.kit, netlist=deck.netlist, sources=deck.sources,
        instances=deck.instances, caps=deck.caps, measures=deck.measures, tran=deck.tran,
        reltol=reltol, trtol=trtol, nodesets=deck.nodesets)


def criterion(reads: list, meas: dict, vdd: float, d0: dict | None) -> tuple[float, dict, str]:
    """``(c, delays, why)`` of one probe: ``inf`` when an output starts or ends
    at the wrong rail or never makes its transition."""
    delays: dict = {}
    c = 0.0
    why = ""
    for kind, name, o, ref in reads:
        v = meas.get(name)
        if kind in ("before", "end"):
            if v is None or abs(v - ref * vdd) > SETTLE_TOL * vdd:
                return math.inf, delays, f"{o} {kind}: {v if v is None else round(v, 4)} V, expected {ref * vdd:g} V"
        elif kind == "delay":
            if v is None:
                return math.inf, delays, f"{o} never crossed 50 %"
            delays[o] = v
        elif kind == "excursion":
            c = max(c, abs(v - ref * vdd) / vdd)
        elif kind == "peak":
            # how far short of the rail the passed pulse stays; an overshoot past
            # the rail (Miller kick of the output stage at the pulse's trailing
            # edge: +0.107 V above 0.9 V on lgcp_1 GCLK at tt_0p90V_25C with a
            # 2.7 ns pulse) is not a failure
            short = (ref * vdd - v) if ref else v
            c = max(c, max(short, 0.0) / vdd)
    if d0 is not None:
        for o, v in delays.items():
            c = max(c, v / d0[o] - 1.0)
    return c, delays, why


# --------------------------------------------------------------------------- steps
@dataclass
class PointSearch:
    """One table point of one searched curve; a :class:`~osprey_latch.steps.Step`."""
    key: tuple                         # (record key, rise/fall or high/low, i, j, case index)
    label: str
    cell: Cell
    corner: Corner
    kit: Kit
    h: HeaderFacts
    make: object                       # s -> Scenario
    search: RootSearch
    sink: dict
    curve: "Curve"
    netlist: object = None
    tmax: float = TMAX
    outputs: tuple | None = None       # judge only these outputs (study); default all
    d0: dict | None = None
    runs: int = 0
    probes: list = field(default_factory=list)
    history: list = field(default_factory=list)

    def __post_init__(self):
        self._state_jobs = None
        self.measured_d0 = self.d0 is None           # this point's first deck holds the relaxed reference
        self.probes = self.search.first_probes()

    def _job(self, scs) -> Job:
        title = f"{self.cell.name} {self.label} probes " + ",".join(f"{s * 1e12:.3f}p" for s in self.probes)
        deck, self._reads = build_probe_deck(title, self.cell, self.corner, self.kit, self.h, scs,
                                             self.netlist, self.tmax)
        allow = tuple(m["name"] for m in deck.measures if m["kind"] in ("delay", "max", "min"))
        return Job(f"{self.corner.name}/{self.cell.name}/{self.label}/r{self.search.rounds + 1}",
                   render(deck), expect=tuple(deck.measure_names()),
                   netlists=(self.netlist,) if self.netlist else (), allow_failed=allow,
                   purpose=f"checks: {self.label.split('/')[0].split('_')[0]} search")

    def jobs(self):
        scs = [self.make(s) for s in self.probes]
        states = [state_job(self.cell, self.corner, self.kit, self.h, sc, self.netlist)
                  if sc.ready is not None else None for sc in scs]
        missing = {j.deck: j for j in states if j is not None and j.deck not in _STATES}
        if missing:                    # a round of state decks first (shared by the curve's points)
            self._state_jobs = list(missing.values())
            return self._state_jobs
        self._state_jobs = None
        scs = [preload(sc, _STATES[j.deck]) if j is not None else sc for sc, j in zip(scs, states)]
        self._current = self._job(scs)
        return [self._current]

    def _fail(self, msg: str):
        kept = _keep_failed(self._current, msg + "\nprobes so far: " + repr(self.search.samples), None)
        raise CheckError(f"{self._current.name}: {msg}\n  deck: {kept}")

    def _only(self, reads):
        return reads if self.outputs is None else [r for r in reads if r[2] in self.outputs]

    def finish(self, results):
        if self._state_jobs:
            for j, r in zip(self._state_jobs, results):
                _STATES[j.deck] = st.state_nodes(j.deck, r["measures"])
            self._state_jobs = None
            return [self]
        self.runs += 1
        meas = results[0]["measures"]
        vdd = self.corner.vdd
        if self.d0 is None:                           # first round: probe 0 is the relaxed bound
            c, delays, why = criterion(self._only(self._reads[0]), meas, vdd, None)
            if math.isinf(c) or c > self.search.x:
                self._fail(f"the output does not do the right thing at the relaxed bound "
                           f"{self.probes[0] * 1e12:.1f} ps: {why or f'criterion {c:.3g}'}")
            self.d0 = delays
        samples = []
        for s, reads in zip(self.probes, self._reads):
            c, _, why = criterion(self._only(reads), meas, vdd, self.d0)
            samples.append((s, c))
        self.history.append(samples)
        try:
            self.search.add(samples)
            if not self.search.done:
                self.probes = self.search.propose()
        except SearchError as e:
            self._fail(str(e))
        if self.search.done:
            self.sink[self.key] = dict(value=self.search.result, runs=self.runs, rounds=self.search.rounds,
                                       probes=len(self.search.samples), floor=self.search.floor_hit,
                                       seed=self.search.seed, d0=self.d0, history=self.history)
            return self.curve.point_done(self)
        return [self]


def geometry(h: HeaderFacts, corner: Corner, slew_c: float, slew_r: float) -> Geometry:
    return Geometry(tc=h.ramp_time(slew_c), tr=h.ramp_time(slew_r),
                    tf=h.ramp_time(min(h.constraint_slews)), settle=SETTLE * (1.2 / corner.vdd) ** 2)


def check_cases(cell: Cell) -> list[tuple[str, CheckCase]]:
    """Every searched curve of ``cell``'s ``[[check]]`` entries as (record key, case)."""
    out = []
    for n, chk in enumerate(cell.checks):
        for t in chk["types"]:
            kind = t.split("_")[0]
            rkey = f"{chk['pin']}.{chk['related_pin']}.{t}.{n}"
            if kind in ("recovery", "removal"):
                _, active = cell.async_pins()[chk["pin"]]
                edges = [active == 0]                  # the release edge only
            else:
                edges = [True, False]
            for rise in edges:
                for case in chk["cases"]:
                    out.append((rkey, CheckCase(cell, chk, t, rise, case)))
    return out


def mpw_cases(cell: Cell) -> list[tuple[str, MpwCase]]:
    out = []
    asyncs = cell.async_pins()
    for n, e in enumerate(cell.mpw):
        rkey = f"{e['pin']}.mpw.{n}"
        for p in e["pulses"]:
            high = p == "high"
            values = [0] if (e["pin"] in asyncs or cell.kind == "clock_gate") else [1, 0]
            for v in values:
                out.append((rkey, MpwCase(cell, e, high, v)))
    return out


CORNERS = ((0, 0), (0, 3), (3, 0), (3, 3))      # of the 4x4 grid


def table_corners(n: int) -> tuple:
    """The corner indices of an n x n table (CORNERS for the 4x4 grid)."""
    return ((0, 0), (0, n - 1), (n - 1, 0), (n - 1, n - 1))


@dataclass
class Curve:
    """The 4x4 (or 4-point pulse-width) table of one searched curve (any n x n / n
    grid the header selects).

    Check tables are searched in stages, each seeding the next (a seed only
    places the first two probes; every value comes from its own search):
    the four corners from a scale guess; the edge points next to the far
    corners, seeded linearly in sqrt(slew) between their corners (constraint
    values are close to linear in the square root of either slew); the other
    edge points from a quadratic through three points of their edge; the
    interior points from a Coons patch over the measured edges.  The relaxed
    reference delay is measured once per trigger slew (it does not depend on
    the other slew) and reused by later points; a quiet curve probes its
    relaxed bound only at the corners.  A curve of the same timing type and
    output edge as an earlier curve of the cell (SCD or SCE after D) waits for
    that leader's corners and starts its own corners from them.
    """
    tag: tuple                         # (record key, edge/pulse tag, case index)
    label: str
    cell: Cell
    corner: Corner
    kit: Kit
    h: HeaderFacts
    sink: dict
    mpw: object = None                 # MpwCase for a pulse width, else None
    cc: CheckCase | None = None
    x: float = PUSHOUT
    res: float = RESOLUTION
    netlist: object = None
    tmax: float = TMAX
    points: list | None = None         # restrict to these (i, j) (studies, tests)
    outputs: tuple | None = None       # judge only these outputs (study)
    done: dict = field(default_factory=dict)
    stage: int = 1
    seeds: dict = field(default_factory=dict)
    refs: dict = field(default_factory=dict)      # trigger-slew index -> reference delays
    leader: "Curve | None" = None                 # seeds this curve's corners (same type and output edge)
    followers: list = field(default_factory=list)

    def _n(self) -> int:
        return len(self.h.constraint_slews)

    def _want(self, i, j) -> bool:
        return self.points is None or (i, j) in self.points

    def _step(self, i: int, j: int, seed=None, width=None, centre: bool = False) -> PointSearch:
        self.seeds[(i, j)] = seed
        slews = self.h.constraint_slews
        if self.mpw is not None:
            g = geometry(self.h, self.corner, slews[i], slews[i])
            lo, hi = mpw_bounds(g)
            w = 0.02 * g.settle
            rs = RootSearch(lo, hi, self.x, self.res, k=PROBES, seed=lo + w, width=w, floor_ok=True)
            make = (lambda s, mc=self.mpw, g=g: mpw_scenario(mc, g, s))
            label = f"{self.label}/{i}"
            d0 = None
        else:
            g = geometry(self.h, self.corner, slews[i], slews[j])
            lo, hi = g.bounds()
            if seed is None:
                seed, width = 0.0, (g.tc + g.tr) / 8 + g.settle / 10
            quiet = check_scenario(self.cc, g, 0.0).mode == "quiet"
            d0 = self._known_d0(i, j)
            rs = RootSearch(lo, hi, self.x, self.res, k=PROBES, seed=seed, width=width,
                            transform="log" if quiet else "inverse",
                            min_useful=QUIET_FLOOR if quiet else PUSHOUT_FLOOR, probe_hi=d0 is None,
                            centre=centre and seed is not None)
            make = (lambda s, cc=self.cc, g=g: check_scenario(cc, g, s))
            label = f"{self.label}/{i}{j}"
        return PointSearch((self.tag[0], self.tag[1], i, j, self.tag[2]), label, self.cell, self.corner,
                           self.kit, self.h, make, rs, self.sink, self, self.netlist, self.tmax, self.outputs,
                           d0=d0)

    def first_steps(self) -> list[PointSearch]:
        n = self._n()
        self._trig = None if self.mpw is not None else self._trigger_index()
        if self.mpw is not None:
            return [self._step(i, 0) for i in range(n) if self._want(i, 0)]
        first = [(i, j) for i, j in table_corners(n) if self._want(i, j)]
        if self.points is not None and not first:
            first = list(self.points)
        self._first = set(first)
        if self.leader is not None:
            self.leader.followers.append(self)
            return []                                  # started when the leader's corners are known
        return [self._step(i, j) for i, j in first]

    def _follow(self) -> list[PointSearch]:
        """Start the corners, seeded with the leader's corner values."""
        width = LEADER_WIDTH * (1.2 / self.corner.vdd) ** 2
        return [self._step(i, j, self.leader.done.get((i, j)), width if (i, j) in self.leader.done else None)
                for i, j in sorted(self._first)]

    def out_edge(self) -> tuple:
        g = geometry(self.h, self.corner, self.h.constraint_slews[0], self.h.constraint_slews[0])
        sc = check_scenario(self.cc, g, 0.0)
        o = self.cell.outputs[0]
        return (self.cc.ttype, sc.outs[o])

    def _trigger_index(self) -> str | None:
        """Which slew index the reference delay depends on: ``j`` when the
        output follows the related edge, ``i`` when it follows the
        constrained pin (latch D -> Q), None for a quiet (hold-the-rail) curve."""
        g = geometry(self.h, self.corner, self.h.constraint_slews[0], self.h.constraint_slews[0])
        sc = check_scenario(self.cc, g, 0.0)
        if sc.mode == "quiet":
            return None
        return "j" if sc.trig[0] == self.cc.check["related_pin"] else "i"

    def _known_d0(self, i: int, j: int):
        """A reference measured at another point of this curve with the same
        trigger slew (the relaxed delay does not depend on the other slew), or
        ``{}`` for a quiet curve once its relaxed bound passed at the corners."""
        if self.stage == 1:
            return None
        t = self._trig
        if t is None:
            return {}
        return self.refs.get(j if t == "j" else i)

    def point_done(self, ps: PointSearch) -> list[PointSearch]:
        i, j = ps.key[2], ps.key[3]
        self.done[(i, j)] = ps.search.result
        if self.mpw is not None:
            return []
        if ps.measured_d0 and self._trig is not None:
            self.refs.setdefault(j if self._trig == "j" else i, ps.d0)
        if not self._first.issubset(self.done):
            return []
        started = []
        if self.followers and self.stage == 1:
            for f in self.followers:
                started += f._follow()
            self.followers = []
        n = self._n()
        last = n - 1
        edge_a = [(i, j) for i, j in self._edges() if (j if i in (0, last) else i) == n - 2]
        edge_b = [p for p in self._edges() if p not in edge_a]
        inner = [(i, j) for i in range(1, last) for j in range(1, last) if self._want(i, j)]
        scale = (1.2 / self.corner.vdd) ** 2
        out = []
        while not out and self.stage < 4:
            if self.stage == 1:
                self.stage = 2
                out = [self._step(i, j, *self._predict(i, j, SEED_WIDTH * scale)) for i, j in edge_a]
            elif self.stage == 2 and set(edge_a).issubset(self.done):
                self.stage = 3
                out = [self._step(i, j, *self._predict(i, j, EDGE_WIDTH * scale)) for i, j in edge_b]
            elif self.stage == 3 and set(edge_b).issubset(self.done):
                self.stage = 4
                # an interior seed (Coons patch over the measured edges) is good to about the
                # resolution: three probes INNER_SPACING apart close most brackets in one deck
                # (measured, dfrbp_2 at tt_0p90V_25C, every check: 1018 -> 957 decks, 1409 -> 1414
                # probes; the same with an edge point's seed probed too, and pulse widths stepping
                # up three steps a deck: 940 decks but 1489 probes, 8 % more CPU, so not those)
                out = [self._step(i, j, *self._predict(i, j, INNER_SPACING * self.res), centre=True)
                       for i, j in inner]
            else:
                break
        return out + started

    def _edges(self) -> list[tuple[int, int]]:
        n = self._n()
        return [(i, j) for i in range(n) for j in range(n)
                if (i in (0, n - 1) or j in (0, n - 1)) and (i, j) not in table_corners(n) and self._want(i, j)]

    def _predict(self, i: int, j: int, width: float):
        """Seed for point (i, j).  For a follower curve whose leader has
        measured (i, j): the leader's value plus the interpolated difference
        between the two curves (smoother than either: median seed error 0.8 ps
        against 2.1 ps on sg13g2_sdfbbp_1); otherwise the curve's own values
        interpolated."""
        if self.leader is not None and (i, j) in self.leader.done:
            ld = self.leader.done
            diff = {k: v - ld[k] for k, v in self.done.items() if k in ld}
            p = _interpolate(self.h, i, j, diff)
            if p is not None:
                return ld[(i, j)] + p, width
        p = _interpolate(self.h, i, j, self.done)
        return (p, width) if p is not None else (None, None)


def _interpolate(h: HeaderFacts, i: int, j: int, d: dict) -> float | None:
    """A table value at (i, j) from measured points ``d``, in u = sqrt(slew):
    along a table edge, a polynomial (at most quadratic) through the measured
    points of that edge; inside, a Coons patch over the measured edges."""
    n = len(h.constraint_slews)
    last = n - 1
    u = np.sqrt(np.array(h.constraint_slews, float))
    if i in (0, last) or j in (0, last):
        if i in (0, last):
            known = [(u[k], d[(i, k)]) for k in range(n) if (i, k) in d]
            at = u[j]
        else:
            known = [(u[k], d[(k, j)]) for k in range(n) if (k, j) in d]
            at = u[i]
        if len(known) < 2:
            return None
        xs, ys = zip(*known)
        return float(np.polyval(np.polyfit(xs, ys, min(2, len(known) - 1)), at))
    need = [(0, j), (last, j), (i, 0), (i, last)] + list(table_corners(n))
    if not all(p in d for p in need):
        return None
    a = (u[i] - u[0]) / (u[-1] - u[0])
    b = (u[j] - u[0]) / (u[-1] - u[0])
    bil = ((1 - a) * (1 - b) * d[(0, 0)] + (1 - a) * b * d[(0, last)]
           + a * (1 - b) * d[(last, 0)] + a * b * d[(last, last)])
    return (1 - a) * d[(0, j)] + a * d[(last, j)] + (1 - b) * d[(i, 0)] + b * d[(i, last)] - bil


PUSHOUT_FLOOR = 0.02   # pushouts below 2 % of X are numerical noise, not slope
QUIET_FLOOR = 0.15     # excursions below 15 % of X are clock feed-through, not the approaching flip
SEED_WIDTH = 20e-12    # first bracket -+ this around an edge point seeded from its corners (at 1.2 V,
EDGE_WIDTH = 5e-12     # ... from three points of its edge                       scaled by (1.2/VDD)^2)
INNER_SPACING = 0.95   # ... and an interior point: seed and seed -+ this x the resolution
LEADER_WIDTH = 30e-12  # ... and around a corner seeded from the leader curve


def constraint_steps(cell: Cell, h: HeaderFacts, corner: Corner, kit: Kit, sink: dict,
                     netlist=None, x: float = PUSHOUT, res: float = RESOLUTION, tmax: float = TMAX,
                     only: set | None = None, points: list | None = None,
                     outputs: tuple | None = None) -> list[PointSearch]:
    """Steps filling ``sink`` for every check and pulse width of ``cell``.

    ``only`` limits to record keys, ``points`` to (i, j) table indices, and
    ``outputs`` the outputs the criterion judges (studies, tests).
    """
    steps = []
    n_cases: dict = {}
    leaders: dict = {}          # (timing type, output before/after) -> first curve of that family
    for rkey, cc in check_cases(cell):
        if only and rkey not in only:
            continue
        tag = "rise" if cc.rise else "fall"
        ci = n_cases.setdefault((rkey, tag), 0)
        n_cases[(rkey, tag)] += 1
        label = f"{cc.ttype}/{cc.check['pin']}-{tag}/case{ci}"
        cv = Curve((rkey, tag, ci), label, cell, corner, kit, h, sink, cc=cc, x=x, res=res,
                   netlist=netlist, tmax=tmax, points=points, outputs=outputs)
        if cc.kind in ("setup", "hold"):
            fam = cv.out_edge()
            cv.leader = leaders.get(fam)
            leaders.setdefault(fam, cv)
        steps += cv.first_steps()
    for rkey, mc in mpw_cases(cell):
        if only and rkey not in only:
            continue
        tag = "high" if mc.high else "low"
        ci = n_cases.setdefault((rkey, tag), 0)
        n_cases[(rkey, tag)] += 1
        label = f"mpw/{mc.entry['pin']}-{tag}/case{ci}"
        cv = Curve((rkey, tag, ci), label, cell, corner, kit, h, sink, mpw=mc, x=x, res=res,
                   netlist=netlist, tmax=tmax, points=points, outputs=outputs)
        steps += cv.first_steps()
    sink.setdefault("_meta", {})[cell.name] = dict(x=x, res=res, tmax=tmax, time_unit=h.time_unit,
                                                   reltol=RELTOL, trtol=TRTOL)
    return steps


def constraint_records(cell: Cell, sink: dict) -> tuple[list[dict], list[dict]]:
    """Liberty-ready records (ns) from a filled sink; see :mod:`osprey_latch.results`.

    Each record also carries ``search``: per table, the ngspice runs (decks)
    and probes (cell instances simulated) of every point, summed over
    side-input cases, and, for pulse widths, which points sit at the
    full-ramp floor.
    """
    meta = sink.get("_meta", {}).get(cell.name)
    if meta is None:
        raise CheckError(f"{cell.name}: no constraint results (constraint_steps was not run for it)")
    tu = meta["time_unit"]
    constraints, mpw = [], []
    for n_chk, chk in enumerate(cell.checks):
        for t in chk["types"]:
            rkey = f"{chk['pin']}.{chk['related_pin']}.{t}.{n_chk}"
            rec = dict(pin=chk["pin"], related_pin=chk["related_pin"], timing_type=t,
                       when=chk["when"], sdf_cond=chk["sdf_cond"], rise_constraint=None,
                       fall_constraint=None, search={})
            any_found = False
            for edge, tab in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                pts = {k: v for k, v in sink.items() if isinstance(k, tuple) and k[0] == rkey and k[1] == edge}
                if not pts:
                    continue
                size = 1 + max(k[2] for k in pts)
                vals = np.full((size, size), np.nan)
                runs = np.zeros((size, size), int)
                probes = np.zeros((size, size), int)
                for (_, _, i, j, _), r in pts.items():
                    v = r["value"] / tu
                    vals[i, j] = v if np.isnan(vals[i, j]) else max(vals[i, j], v)
                    runs[i, j] += r["runs"]
                    probes[i, j] += r["probes"]
                if np.isnan(vals).any():
                    raise CheckError(f"{cell.name} {rkey} {edge}: table has unmeasured points")
                rec[tab] = vals.tolist()
                rec["search"][tab] = dict(runs=runs.tolist(), probes=probes.tolist())
                any_found = True
            if any_found:
                constraints.append(rec)
    for n_m, e in enumerate(cell.mpw):
        rkey = f"{e['pin']}.mpw.{n_m}"
        rec = dict(pin=e["pin"], related_pin=e["pin"], timing_type="min_pulse_width",
                   rise_constraint=None, fall_constraint=None, search={})
        any_found = False
        for tag, tab in (("high", "rise_constraint"), ("low", "fall_constraint")):
            pts = {k: v for k, v in sink.items() if isinstance(k, tuple) and k[0] == rkey and k[1] == tag}
            if not pts:
                continue
            size = 1 + max(k[2] for k in pts)
            vals = np.full(size, np.nan)
            runs = np.zeros(size, int)
            probes = np.zeros(size, int)
            floor = np.zeros(size, bool)
            for (_, _, i, _, _), r in pts.items():
                v = r["value"] / tu
                if np.isnan(vals[i]) or v > vals[i]:
                    vals[i] = v
                    floor[i] = r["floor"]
                runs[i] += r["runs"]
                probes[i] += r["probes"]
            if np.isnan(vals).any():
                raise CheckError(f"{cell.name} {rkey} {tag}: table has unmeasured points")
            rec[tab] = vals.tolist()
            rec["search"][tab] = dict(runs=runs.tolist(), probes=probes.tolist(), floor=floor.tolist())
            any_found = True
        if any_found:
            mpw.append(rec)
    return constraints, mpw
