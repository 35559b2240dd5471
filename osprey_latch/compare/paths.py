"""Whole timed paths: one transistor-level netlist against OpenSTA's path delay.

Each path is a small netlist of kit cells.  ngspice simulates it as one
circuit (the kit's transistor netlists, no wiring parasitics) with a linear
clock ramp; OpenSTA reads the written Liberty and the same netlist as Verilog,
with a propagated clock on the same port and the same input transition, and
reports the arrival time at the path's end (``report_checks -unconstrained
-rise_to/-fall_to``).  Error = (OpenSTA - ngspice) / ngspice.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .. import boolean
from ..cells import load_cell
from ..corners import Corner
from ..decks import Cap, Deck, Instance, Source, Tran
from ..header import HeaderFacts
from ..kit import Kit
from ..measure import stimulus as st
from ..spice import Job, run_jobs

from ..gates import paths_worst
from ..spec import PATH_CLOCK_PERIOD_NS, PATH_OUTPUT_LOAD_PF
from ..spec import PATH_WORST_PCT as BAR_PATH_PCT
from ..spec import PATH_CLOCK_SLEWS_NS as CLOCK_SLEWS   # ns, off the 7x7 grid


@dataclass(frozen=True)
class PathSpec:
    name: str
    description: str
    instances: tuple            # (instance, cell, {pin: net})
    endpoint: str               # instance/pin (or a port name) where the arrival is read
    end_net: str
    loads: tuple = ()           # (output port net, load in Liberty units)


TIE1, TIE0 = "one", "zero"
# A power-on reset: a constant 1 for OpenSTA (like TIE1); in ngspice low at
# t = 0 and released before the first clock edge, so a flop whose storage
# loops are both undetermined at t = 0 starts reset (sdfrbp_1 capturing a
# chain at ss_0p81V_m40C: the operating point did not converge with its
# clock low and Q given as .ic; it does with RESET_B low).
POR = "por_b"
POR_PWL = ((0.0, 0.0), (20e-12, 0.0), (60e-12, 1.0))      # volts as a fraction of VDD

PATHS = (
    PathSpec(
        "flop_to_latch",
        "dfrbp_2 CLK->Q, inv_1, nand2_1 (B=1), nor2_1 (B=0), buf_1, into dlhq_1 D (latch closed)",
        (("uff", "sg13g2_dfrbp_2", {"CLK": "clk", "D": "d", "RESET_B": TIE1, "Q": "n1", "Q_N": "nqn"}),
         ("u1", "sg13g2_inv_1", {"A": "n1", "Y": "n2"}),
         ("u2", "sg13g2_nand2_1", {"A": "n2", "B": TIE1, "Y": "n3"}),
         ("u3", "sg13g2_nor2_1", {"A": "n3", "B": TIE0, "Y": "n4"}),
         ("u4", "sg13g2_buf_1", {"A": "n4", "X": "n5"}),
         ("ulat", "sg13g2_dlhq_1", {"D": "n5", "GATE": TIE0, "Q": "nlq"})),
        "ulat/D", "n5"),
    PathSpec(
        "clock_gate_to_flop",
        "lgcp_1 CLK->GCLK (GATE=1) clocks dfrbp_2, then inv_1, inv_1 to an output with 20 fF",
        (("ucg", "sg13g2_lgcp_1", {"CLK": "clk", "GATE": TIE1, "GCLK": "gclk"}),
         ("uff", "sg13g2_dfrbp_2", {"CLK": "gclk", "D": "d", "RESET_B": TIE1, "Q": "n1", "Q_N": "nqn"}),
         ("u1", "sg13g2_inv_1", {"A": "n1", "Y": "n2"}),
         ("u2", "sg13g2_inv_1", {"A": "n2", "Y": "out"})),
        "out", "out", (("out", PATH_OUTPUT_LOAD_PF),)),
)


def _ports(p: PathSpec) -> tuple[list[str], list[str]]:
    """Primary inputs (driven nets) and outputs of the path netlist."""
    driven = set()
    used = set()
    for _, cname, conns in p.instances:
        cell = load_cell(cname)
        for pin, net in conns.items():
            (driven if cell.pins[pin].direction == "output" else used).add(net)
    inputs = sorted(used - driven)
    outputs = sorted(n for n, _ in p.loads)
    return inputs, outputs


def end_polarity(p: PathSpec) -> bool:
    """True when the end net follows the flop's Q (even number of inversions)."""
    ties = {TIE1: 1, TIE0: 0, POR: 1}
    net_val = {"n1": None}
    inverted = {"n1": False}
    for _, cname, conns in p.instances:
        cell = load_cell(cname)
        if cell.kind != "combinational":
            continue
        (out,) = cell.outputs
        fn = boolean.parse(cell.function_of(out))
        ins = [pin for pin in cell.inputs if conns[pin] in inverted]
        if len(ins) != 1:
            continue
        pin = ins[0]
        env = {q: ties[conns[q]] for q in cell.inputs if q != pin}
        pos = fn.eval({**env, pin: 1}) == 1 and fn.eval({**env, pin: 0}) == 0
        inverted[conns[out]] = inverted[conns[pin]] ^ (not pos)
    return not inverted[p.end_net]


def verilog(p: PathSpec) -> str:
    ins, outs = _ports(p)
    wires = sorted({n for _, _, c in p.instances for n in c.values()} - set(ins) - set(outs))
    L = [f"module {p.name}(" + ", ".join([f"input {n}" for n in ins] + [f"output {n}" for n in outs]) + ");"]
    L += [f"  wire {w};" for w in wires]
    for inst, cname, conns in p.instances:
        L.append(f"  {cname} {inst} (" + ", ".join(f".{k}({v})" for k, v in conns.items()) + ");")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def spice_job(p: PathSpec, corner: Corner, kit: Kit, h: HeaderFacts, slew: float) -> tuple[Job, list[tuple]]:
    vdd = corner.vdd
    ramp = h.ramp_time(slew)
    P = 8e-9 * (1.2 / vdd) ** 2 + ramp
    tl = st.Timeline({"clk": 0, "d": 0})
    t = st.START
    edges = []
    for k, dval in enumerate((0, 1, 0)):
        if k > 0:
            tl.drive("d", t, dval, h.ramp_time(min(h.delay_slews)))
            t += P
        tl.drive("clk", t, 1, ramp)
        if k > 0:
            edges.append((t, dval == 1))
        tl.drive("clk", t + P, 0, ramp)
        t += 2 * P
    stop = t
    deck = Deck(title=f"path {p.name} at {corner.name}, clock slew {slew:g} ns", corner=corner, kit=kit,
                netlist=kit.cell_netlist)
    deck.sources = [Source("CLK", "clk", pwl=tl.pwl("clk", vdd)), Source("D", "d", pwl=tl.pwl("d", vdd))]
    if any(POR in conns.values() for _, _, conns in p.instances):
        deck.sources.append(Source("POR", POR, pwl=[(t, v * vdd) for t, v in POR_PWL]))
    node = {TIE1: "vdd", TIE0: "vss"}
    for inst, cname, conns in p.instances:
        cell = load_cell(cname)
        deck.instances.append(Instance(inst, [node.get(conns[pin], conns[pin]) for pin in cell.spice_pins], cname))
        # A flop's or latch's storage loop is bistable at t = 0 (its clock low,
        # no state loaded): the operating point of a latch-launched chain at
        # ss_0p81V_m40C did not converge ("timestep too small").  Each state
        # element starts with Q low (Q_N high); the first clock edge, with D
        # low, loads that state anyway, before any measured edge.
        if cell.kind != "combinational":
            deck.nodesets += [(conns[pin], vdd if cell.function_of(pin) == "IQN" else 0.0) for pin in cell.outputs]
    for net, load in p.loads:
        deck.caps.append(Cap(f"l_{net}", net, load * h.cap_unit))
    follows = end_polarity(p)
    meas, reads = [], []
    for k, (te, q_rise) in enumerate(edges):
        end_rise = q_rise == follows
        name = f"p{k}"
        meas.append(dict(kind="delay", name=name, trig="clk", trig_val=st.input_threshold(h, vdd, True),
                         trig_dir="RISE", targ=p.end_net, targ_val=st.output_threshold(h, vdd, end_rise),
                         targ_dir="RISE" if end_rise else "FALL", td=te))
        meas.append(st.find_measure(f"b{k}", p.end_net, te))
        meas.append(st.find_measure(f"e{k}", p.end_net, te + P))
        reads.append((name, end_rise, f"b{k}", f"e{k}"))
    deck.measures = meas
    deck.tran = Tran(step=1e-12, stop=stop)
    job = Job(f"{corner.name}/path/{p.name}/slew{slew:g}", deck.render(), expect=tuple(m["name"] for m in meas))
    return job, reads


def sta_prelude(p: PathSpec, lib: Path, slew: float) -> str:
    """The variables osprey_latch/tcl/path_arrival.tcl reads (its SDC values:
    clock period, the clock port's input transition, port loads), then the script."""
    tcl = Path(str(resources.files("osprey_latch") / "tcl" / "path_arrival.tcl"))
    loads = " ".join(f"{{{n} {c!r}}}" for n, c in p.loads)
    # tie nets are input ports of the Verilog: hold them at their constant, as
    # in the SPICE netlist, so no path starts at them (without this OpenSTA
    # timed RESET_B->Q of the flop from the tie-high port as the latest rising
    # arrival: +10.4 % at ff_0p99V_125C, where that arc is slower than CLK->Q)
    ins, _ = _ports(p)
    ties = " ".join(f"{{{n} {v}}}" for n, v in ((TIE1, 1), (TIE0, 0), (POR, 1)) if n in ins)
    return (f"set lib_file {{{lib}}}\nset netlist path.v\nset top {p.name}\nset clock_port clk\n"
            f"set clock_period {PATH_CLOCK_PERIOD_NS!r}\nset clock_slew {slew!r}\n"
            f"set endpoint {{{p.endpoint}}}\nset port_loads {{{loads}}}\nset tie_ports {{{ties}}}\n"
            f"source {{{tcl}}}\n")


def sta_arrivals(p: PathSpec, lib: Path, slew: float) -> dict[bool, float]:
    """OpenSTA's arrival time (Liberty units) at the path end, rising and falling."""
    with tempfile.TemporaryDirectory(prefix="osprey-path-") as tmp:
        tmp = Path(tmp)
        (tmp / "path.v").write_text(verilog(p))
        (tmp / "run.tcl").write_text(sta_prelude(p, lib, slew))
        r = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp, capture_output=True, text=True)
        text = r.stdout + r.stderr
        bad = [l for l in text.splitlines() if l.startswith(("Error", "Warning"))]
        if r.returncode != 0 or bad:
            raise RuntimeError(f"OpenSTA path {p.name} on {lib}: " + "; ".join(bad[:5] or [text[-400:]]))
        out = {}
        for key, rise in (("rise", True), ("fall", False)):
            m = re.search(rf"@@ {key}\n(.*?)@@ end{key}", text, re.S)
            if not m:
                raise RuntimeError(f"OpenSTA printed no {key} path for {p.name}")
            a = re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time", m.group(1), re.M)
            if not a:
                raise RuntimeError(f"OpenSTA {key} path for {p.name} has no data arrival time:\n{m.group(1)[-800:]}")
            out[rise] = float(a[0])
        return out


def arrivals(paths, corner: Corner, kit: Kit, h: HeaderFacts, lib: Path, slews=CLOCK_SLEWS,
             label: str = "paths") -> list[dict]:
    """One row per (path, clock slew, end edge): ngspice and OpenSTA arrivals
    (Liberty time units) and the error (%); every path simulated as one
    netlist, its end net checked at the right rail around each measured edge."""
    items = []
    for p in paths:
        for slew in slews:
            job, reads = spice_job(p, corner, kit, h, slew)
            items.append((p, slew, job, reads))
    res = run_jobs([x[2] for x in items], kit, label=f"{label} {corner.name}")
    rows = []
    vdd = corner.vdd
    for (p, slew, job, reads), r in zip(items, res):
        m = r["measures"]
        sta = sta_arrivals(p, lib, slew)
        for name, end_rise, b, e in reads:
            lvl_b, lvl_e = m[b], m[e]
            if abs(lvl_b - (0 if end_rise else vdd)) > 0.1 * vdd or abs(lvl_e - (vdd if end_rise else 0)) > 0.1 * vdd:
                raise RuntimeError(f"path {p.name} at {corner.name}: end net not at the expected level around edge "
                                   f"{name} ({lvl_b:.3f} V before, {lvl_e:.3f} V after); deck {job.name}")
            sp = m[name] / h.time_unit
            rows.append(dict(path=p.name, slew=slew, edge="rise" if end_rise else "fall", spice=sp,
                             sta=sta[end_rise], error=(sta[end_rise] - sp) / sp * 100.0))
    return rows


def validate_paths(corner: Corner, kit: Kit, h: HeaderFacts, lib: Path) -> tuple[str, bool]:
    rows = arrivals(PATHS, corner, kit, h, lib)
    L = ["## Whole timed paths", "",
         f"Each path simulated as one transistor-level netlist (ngspice) and timed by OpenSTA from the written "
         f"Liberty with a propagated clock; arrival at the path end from the clock port's 50 % crossing. "
         f"Bar: |error| <= {BAR_PATH_PCT:g} %.", ""]
    for p in PATHS:
        L.append(f"- `{p.name}`: {p.description}; end `{p.endpoint}`")
    L += ["", "| path | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |",
          "|---|---:|---|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r['path']} | {r['slew']:g} | {r['edge']} | {r['spice']:.4f} | {r['sta']:.4f} | "
                 f"{r['error']:+.2f} |")
    v = paths_worst([(f"{r['path']} slew {r['slew']:g} {r['edge']}", r["error"]) for r in rows])
    ok, worst = v.ok, v.value
    L += ["", f"Worst |error| over whole paths: **{worst:.2f} %** — {'within' if ok else '**over**'} the "
              f"{BAR_PATH_PCT:g} % bar.", ""]
    return "\n".join(L), ok
