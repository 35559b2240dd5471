"""Study: candidate stage models against one transistor-level chain.

A 12-gate fanout-1 chain (``inv_1``, ``nand2_1``, ``nor2_1``, ``buf_1``,
driven by an ``inv_1`` from a linear ramp, ending on an ``inv_1``) is
simulated whole.  Each candidate model then predicts the chain the way NLDM
tables made by that model would: stage by stage, the stage's delay and output
slew are simulated as that model's characterisation deck would measure them
(the same decks a table point would run, at exactly the stage's slew and
load, so no interpolation enters), and the output slew is the next stage's
input slew.  Error = (sum of predicted stage delays - ngspice chain delay) /
ngspice chain delay, from node 0 (the chain's first net) to the last net.

Models (receiver pin capacitances are the charge capacitances, the value the
libraries wrote before the pin capacitance became a load, from the main job's results
``charge_capacitance``, ``rise_capacitance`` / ``fall_capacitance`` by the
net's edge):

* ``ramp-cap``: a linear ramp of the slew into the pin, the load a capacitor
  equal to the receiver's charge capacitance -- how the libraries were made
  before the pin capacitance became a load;
* ``ramp-written``: as ``ramp-cap``, the load the capacitance the library now
  writes (:mod:`osprey_latch.measure.pincap`: stage-matched over a driver
  population) -- the model chosen;
* ``driver-cap``: the pin driven by an ``inv_1`` whose input ramp is found
  (Brent's method on its log) so that the ``inv_1`` gives the slew into a
  capacitor equal to the pin's capacitance; capacitor loads;
* ``driver-oracle``: a diagnosis, not a model a library could use: as
  ``driver-cap``, but each stage's driver is the chain's own previous gate
  (the same cell, pin and side inputs; ``inv_1`` before stage 0), so the
  waveform shape a stage sees comes from the gate that really drives it;
* ``driver-ceff``: as ``driver-cap``, with every pin capacitance replaced by
  the capacitor that gives an ``inv_1`` (from a ``RAMP_SLEW_NS`` ramp) the same
  50 % delay as the real pin does (Brent's method);
* ``oracle-ceff``: a diagnosis too: the chain's own previous gate as the
  driver (as ``driver-oracle``) and the delay-matched capacitances of
  ``driver-ceff`` as loads;
* ``driver-receivers``: the ``inv_1`` driver, calibrated and loaded by
  receivers: ``inv_1`` inputs (each loaded by one ``inv_1`` capacitance)
  whose capacitances sum to the load, at most ``MAX_RECEIVERS``, the rest a
  capacitor; slews measured on that net;
* ``eqslew-receivers``: a linear ramp in, receivers as loads, and the output
  "slew" an *equivalent* one: an ideal copy of the output net drives a
  reference ``inv_1`` (loaded by one ``inv_1`` capacitance); the slew written
  is that of the linear ramp which gives the reference the same 50 % delay
  (Brent's method on its log), so a driver's own waveform tail is carried to
  the next stage as the reference receiver feels it.

A slew below what the driver reaches from a 1 ps ramp is taken at that floor
and counted in the report.
"""
from __future__ import annotations

import functools
import math

from scipy.optimize import brentq

from ..corners import Corner
from ..decks import Cap, Deck, Source, Tran
from ..header import HeaderFacts
from ..kit import Kit
from ..measure import stimulus as st
from ..spice import Job, run_one
from .stage_effects import RAMP_SLEW_NS, _deck, _inst, _inverting, _when

MODELS = ("ramp-cap", "ramp-written", "driver-cap", "driver-oracle", "driver-ceff", "oracle-ceff", "driver-receivers",
          "eqslew-receivers")
EQ_BOUNDS = (0.1e-12, 20e-9)     # equivalent slews searched (20-80 % time), s
MAX_RECEIVERS = 4
INV = ("sg13g2_inv_1", "A", {})
STAGES = (
    INV, ("sg13g2_nand2_1", "A", {"B": 1}), ("sg13g2_nor2_1", "B", {"A": 0}), INV,
    ("sg13g2_nand2_1", "B", {"A": 1}), ("sg13g2_nor2_1", "A", {"B": 0}), ("sg13g2_buf_1", "A", {}),
    ("sg13g2_nor2_1", "A", {"B": 0}), INV, ("sg13g2_nand2_1", "A", {"B": 1}), ("sg13g2_nor2_1", "B", {"A": 0}),
    ("sg13g2_nand2_1", "B", {"A": 1}),
)
INV_KEY = ("sg13g2_inv_1", "A", ())
RAMP_BOUNDS = (1e-12, 30e-9)     # the driver's input ramp (0-100 %), s
RESOLUTION = 1e-4                # Brent: relative resolution of the ramp / capacitance


def _key(spec: tuple) -> tuple:
    return (spec[0], spec[1], tuple(sorted(spec[2].items())))


class Study:
    """Memoised simulations of one corner (every deck also goes through the run cache)."""

    def __init__(self, corner: Corner, kit: Kit, h: HeaderFacts, pin_caps, written_caps=None):
        self.c, self.kit, self.h, self.pin_caps = corner, kit, h, pin_caps
        self.written_caps = written_caps
        self.P = 6e-9 * (1.2 / corner.vdd) ** 2
        self.floors = 0
        # a linear ramp spends this fraction of its 0-100 % time between the slew thresholds
        self.span = (h.slew_upper_threshold_pct_rise - h.slew_lower_threshold_pct_rise) / 100.0
        self.runs = 0

    def run(self, name, sources, instances, caps, measures, stop, sensors=()) -> dict:
        self.runs += 1
        if sensors:
            d = Deck(title=f"chain model study: {name}", corner=self.c, kit=self.kit, netlist=self.kit.cell_netlist)
            d.sources, d.instances, d.caps, d.measures = sources, instances, caps, measures
            d.sensors, d.tran = list(sensors), Tran(step=1e-12, stop=stop)
            text = d.render("study.sp.j2")
        else:
            text = _deck(f"chain model study: {name}", self.c, self.kit, sources, instances, caps, measures, stop)
        return run_one(Job(f"{self.c.name}/chain_models/{name}", text, expect=tuple(m["name"] for m in measures)),
                       self.kit)

    def ramp(self, node, rise, dur, t0=st.START):
        vdd = self.c.vdd
        v0, v1 = (0.0, vdd) if rise else (vdd, 0.0)
        return Source(node.upper(), node, pwl=[(0.0, v0), (t0, v0), (t0 + dur, v1)])

    def slew_measures(self, node, rise, td):
        lo, hi = st.slew_levels(self.h, self.c.vdd, rise)
        a, b = (lo, hi) if rise else (hi, lo)
        return [_when("s_a", node, a, td, rise), _when("s_b", node, b, td, rise)]

    # --- loads ---------------------------------------------------------------------
    @functools.cached_property
    def unit(self) -> float:
        """An ``inv_1`` input's capacitance (F): the mean of its rise and fall values."""
        c = self.pin_caps("sg13g2_inv_1", "A")
        return (c[True] + c[False]) / 2 * self.h.cap_unit

    def load(self, node: str, farad: float, receivers: bool, tag: str):
        if not receivers:
            return [], [Cap(f"l{tag}", node, farad)]
        n = min(int(farad / self.unit + 1e-9), MAX_RECEIVERS)
        insts, caps = [], []
        for j in range(n):
            insts.append(_inst(f"r{tag}{j}", INV, node, f"ro{tag}{j}"))
            caps.append(Cap(f"r{tag}{j}", f"ro{tag}{j}", self.unit))
        if farad - n * self.unit > 1e-19:
            caps.append(Cap(f"l{tag}", node, farad - n * self.unit))
        return insts, caps

    @functools.lru_cache(maxsize=None)
    def ceff(self, spec: tuple, rise: bool) -> float:
        """Capacitor (F) giving an ``inv_1`` driver (input ramp RAMP_SLEW_NS) the
        same 50 % delay as the real pin ``spec`` (its output on an ``inv_1``)."""
        cname, pin, side = spec
        side = dict(side)
        dur = self.h.ramp_time(RAMP_SLEW_NS)
        m = [_when("a", "in", self.c.vdd / 2, st.START, not rise), _when("n", "net", self.c.vdd / 2, st.START, rise)]
        src = [self.ramp("in", not rise, dur)]
        drv = _inst("drv", INV, "in", "net")
        real = self.run(f"ceff {cname} {pin} {'rise' if rise else 'fall'} real", src,
                        [drv, _inst("pin", (cname, pin, side), "net", "out"), _inst("ld", INV, "out", "o2")], [], m,
                        st.START + dur + self.P)
        target = real["n"] - real["a"]

        def f(logc):
            r = self.run(f"ceff cap {math.exp(logc):.6e}", src, [drv], [Cap("l", "net", math.exp(logc))], m,
                         st.START + dur + self.P)
            return (r["n"] - r["a"]) - target
        return math.exp(brentq(f, math.log(0.05e-15), math.log(50e-15), xtol=RESOLUTION))

    def receiver_cap(self, model: str, spec: tuple, rise: bool) -> float:
        cname, pin, side = spec
        if model in ("driver-ceff", "oracle-ceff"):
            return self.ceff((cname, pin, tuple(sorted(side.items()))), rise)
        if model == "ramp-written":
            return self.written_caps(cname, pin)[rise] * self.h.cap_unit
        return self.pin_caps(cname, pin)[rise] * self.h.cap_unit

    # --- the driver -------------------------------------------------------------------
    @functools.lru_cache(maxsize=None)
    def driver_slew(self, dur: float, farad: float, rise: bool, receivers: bool, driver: tuple = INV_KEY) -> float:
        insts, caps = self.load("net", farad, receivers, "x")
        m = self.slew_measures("net", rise, st.START)
        spec = (driver[0], driver[1], dict(driver[2]))
        r = self.run(f"driver slew", [self.ramp("in", rise != _inverting(spec), dur)],
                     [_inst("drv", spec, "in", "net")] + insts, caps, m, st.START + dur + self.P)
        return r["s_b"] - r["s_a"]

    @functools.lru_cache(maxsize=None)
    def driver_ramp(self, slew_s: float, farad: float, rise: bool, receivers: bool, driver: tuple = INV_KEY) -> float:
        f = lambda lr: self.driver_slew(math.exp(lr), farad, rise, receivers, driver) - slew_s
        lo, hi = math.log(RAMP_BOUNDS[0]), math.log(RAMP_BOUNDS[1])
        if f(lo) >= 0:
            self.floors += 1
            return RAMP_BOUNDS[0]
        return math.exp(brentq(f, lo, hi, xtol=RESOLUTION))

    # --- the equivalent slew ----------------------------------------------------------
    @functools.lru_cache(maxsize=None)
    def ref_delay(self, slew_s: float, rise: bool) -> float:
        """50 % delay of the reference ``inv_1`` (one ``inv_1`` capacitance on its
        output) driven by a linear ramp of 20-80 % time ``slew_s``."""
        dur = slew_s / self.span
        m = [_when("a", "sn", self.c.vdd / 2, st.START, rise), _when("b", "so", self.c.vdd / 2, st.START, not rise)]
        r = self.run("reference receiver", [self.ramp("sn", rise, dur)], [_inst("q", INV, "sn", "so")],
                     [Cap("q", "so", self.unit)], m, st.START + dur + self.P)
        return r["b"] - r["a"]

    def eq_slew(self, dq: float, rise: bool) -> float:
        f = lambda ls: self.ref_delay(math.exp(ls), rise) - dq
        lo, hi = math.log(EQ_BOUNDS[0]), math.log(EQ_BOUNDS[1])
        if f(lo) >= 0:                  # the real waveform is felt as faster than any ramp searched
            self.floors += 1
            return EQ_BOUNDS[0]
        # The reference's delay rises with the slew only up to a point (a falling
        # input at ff_0p99V_125C: 130 ps at 2 ns, negative at 18 ns): bracket the
        # smallest root, stepping up x3 from the lower bound.
        a = lo
        while a < hi:
            b = min(a + math.log(3.0), hi)
            if f(b) >= 0:
                return math.exp(brentq(f, a, b, xtol=RESOLUTION))
            a = b
        raise ValueError(f"{self.c.name}: no ramp up to {EQ_BOUNDS[1] * 1e9:g} ns gives the reference inv_1 a "
                         f"{dq * 1e12:.1f} ps delay ({'rising' if rise else 'falling'} input)")

    def sense(self, node: str, rise: bool, td: float):
        """Sensor, reference receiver and its delay measure on ``node``."""
        return ([("sense", "sn", node)], [_inst("q", INV, "sn", "so")], [Cap("q", "so", self.unit)],
                [_when("qa", "sn", self.c.vdd / 2, td, rise), _when("qb", "so", self.c.vdd / 2, td, not rise)])

    # --- one stage --------------------------------------------------------------------
    def stage(self, model: str, spec: tuple, slew_s: float, rise: bool, load_f: float,
              driver: tuple = None) -> tuple[float, float]:
        """(delay s, output slew s) of ``spec`` with an input edge of slew ``slew_s``."""
        out_rise = rise != _inverting(spec)
        receivers = model in ("driver-receivers", "eqslew-receivers")
        if model in ("ramp-cap", "ramp-written", "eqslew-receivers"):
            dur = slew_s / self.span
            src, front = [self.ramp("a", rise, dur)], []
        else:
            cin = self.receiver_cap(model, spec, rise)
            dkey = _key(driver) if model in ("driver-oracle", "oracle-ceff") and driver else INV_KEY
            dspec = (dkey[0], dkey[1], dict(dkey[2]))
            dur = self.driver_ramp(slew_s, cin, rise, receivers, dkey)
            src, front = [self.ramp("in", rise != _inverting(dspec), dur)], [_inst("drv", dspec, "in", "a")]
        insts, caps = self.load("o", load_f, receivers, "y")
        m = [_when("ta", "a", self.c.vdd / 2, st.START, rise), _when("to", "o", self.c.vdd / 2, st.START, out_rise)]
        m += self.slew_measures("o", out_rise, st.START)
        sensors = ()
        if model == "eqslew-receivers":
            sensors, qi, qc, qm = self.sense("o", out_rise, st.START)
            insts, caps, m = insts + qi, caps + qc, m + qm
        r = self.run(f"{model} stage {spec[0]} {spec[1]}", src, front + [_inst("c", spec, "a", "o")] + insts, caps,
                     m, st.START + dur + self.P, sensors)
        if model == "eqslew-receivers":
            return r["to"] - r["ta"], self.eq_slew(r["qb"] - r["qa"], out_rise)
        return r["to"] - r["ta"], r["s_b"] - r["s_a"]

    # --- the chain ----------------------------------------------------------------------
    def chain(self) -> dict:
        dur = self.h.ramp_time(RAMP_SLEW_NS)
        t1 = st.START + self.P
        vdd = self.c.vdd
        src = [Source("IN", "in", pwl=[(0.0, 0.0), (st.START, 0.0), (st.START + dur, vdd), (t1, vdd),
                                       (t1 + dur, 0.0)])]
        insts = [_inst("d0", INV, "in", "n0")]
        for k, spec in enumerate(STAGES):
            insts.append(_inst(f"s{k}", spec, f"n{k}", f"n{k + 1}"))
        insts.append(_inst("dl", INV, f"n{len(STAGES)}", "nend"))
        m = []
        for e, td, in_rise in (("a", st.START, True), ("b", t1, False)):
            rise = not in_rise
            for k in range(len(STAGES) + 1):
                m.append(_when(f"t{e}{k}", f"n{k}", vdd / 2, td, rise))
                if k == 0:
                    lo, hi = st.slew_levels(self.h, vdd, rise)
                    m += [_when(f"l{e}", "n0", lo if rise else hi, td, rise), _when(f"h{e}", "n0", hi if rise else lo, td, rise)]
                if k < len(STAGES):
                    rise = rise != _inverting(STAGES[k])
        return self.run("chain", src, insts, [], m, t1 + self.P)

    def label0_eq(self, rise: bool) -> float:
        """Equivalent slew of node 0: its driver (``inv_1`` from the chain's
        ramp) into the receivers standing for stage 0's pin."""
        dur = self.h.ramp_time(RAMP_SLEW_NS)
        insts, caps = self.load("net", self.receiver_cap("eqslew-receivers", STAGES[0], rise), True, "x")
        sensors, qi, qc, qm = self.sense("net", rise, st.START)
        r = self.run("node 0 equivalent slew", [self.ramp("in", not rise, dur)],
                     [_inst("drv", INV, "in", "net")] + insts + qi, caps + qc, qm, st.START + dur + self.P, sensors)
        return self.eq_slew(r["qb"] - r["qa"], rise)

    def predict(self, model: str, s0: float, rise0: bool) -> list[float]:
        s, rise, out = s0, rise0, []
        for k, spec in enumerate(STAGES):
            nxt = STAGES[k + 1] if k + 1 < len(STAGES) else INV
            out_rise = rise != _inverting(spec)
            d, s = self.stage(model, spec, s, rise, self.receiver_cap(model, nxt, out_rise),
                              STAGES[k - 1] if k else INV)
            out.append(d)
            rise = out_rise
        return out


def study(corner: Corner, kit: Kit, h: HeaderFacts, pin_caps, written_caps) -> dict:
    """{(model, edge): (error %, mean |stage error| %)} and the floors counted."""
    s = Study(corner, kit, h, pin_caps, written_caps)
    m = s.chain()
    out = {}
    for e, rise0 in (("a", False), ("b", True)):        # the chain input rises: node 0 falls
        n = len(STAGES)
        real = [m[f"t{e}{k + 1}"] - m[f"t{e}{k}"] for k in range(n)]
        total = m[f"t{e}{n}"] - m[f"t{e}0"]
        s_real = abs(m[f"h{e}"] - m[f"l{e}"])
        for model in MODELS:
            if model in ("ramp-cap", "ramp-written"):
                s0 = s_real
            elif model == "eqslew-receivers":
                s0 = s.label0_eq(rise0)
            else:   # the label of node 0: its driver (inv_1 from the chain's ramp) into the model's load
                rcv = model == "driver-receivers"
                s0 = s.driver_slew(h.ramp_time(RAMP_SLEW_NS), s.receiver_cap(model, STAGES[0], rise0), rise0, rcv)
            per = s.predict(model, s0, rise0)
            err = (sum(per) - total) / total * 100
            stage_err = sum(abs(p - r) / r for p, r in zip(per, real)) / n * 100
            out[(model, "rise" if rise0 else "fall")] = (err, stage_err, total / h.time_unit)
    return {"rows": out, "floors": s.floors, "runs": s.runs}


def section(corner: Corner, res: dict) -> str:
    L = [f"### {corner.name}", "", "| model | node 0 edge | chain delay, ngspice (ns) | chain error % | "
         "mean abs stage error % |", "|---|---|---:|---:|---:|"]
    for (model, edge), (err, st_err, total) in res["rows"].items():
        L.append(f"| {model} | {edge} | {total:.4f} | {err:+.2f} | {st_err:.1f} |")
    L += ["", f"{res['runs']} ngspice decks asked for (the cache answers repeats); {res['floors']} slews "
              f"taken at a floor (the driver's 1 ps ramp, or the smallest equivalent slew searched).", ""]
    return "\n".join(L)
