"""reports/paths.md: long mixed chains between state elements, OpenSTA from the
written Liberty against one transistor-level netlist per chain, at every
default corner; and the single-stage study of the two effects behind their
errors."""
from __future__ import annotations

import functools
from pathlib import Path

NAME = "paths-report"
HELP = "long mixed chains (OpenSTA vs ngspice) and the single-stage study -> reports/paths.md"


def add_arguments(p):
    p.add_argument("--corners", default="default", help="comma-separated corner names, or 'default'")
    p.add_argument("--lib-dir", default=None, help="folder of the written libraries (default build/lib)")
    p.add_argument("--results", default=None, help="folder of the results JSON (default build/results)")
    p.add_argument("--reports", default="reports")


def run(args) -> int:
    from ..commands.liberty import library_path
    from ..compare import chains as ch
    from ..compare import stage_effects as se
    from ..corners import load_corners
    from ..header import header_for
    from ..kit import Kit
    from ..results import charge_capacitance, pin_capacitance
    from ..spec import CHAIN_SLOW_OPTIMISTIC_PCT, CHAIN_WORST_PCT, PATH_CLOCK_SLEWS_NS
    from ..spice import atomic_write

    kit = Kit.from_env()
    cs = load_corners()
    corners = cs.select(None if args.corners == "default" else [c.strip() for c in args.corners.split(",")])
    h = header_for(kit)
    base = Path(args.results) if args.results else None
    L = ["# Long mixed chains: OpenSTA against SPICE", "",
         "Made by `osprey-latch paths-report` from the main job's libraries (`make all`). "
         "Each chain is one transistor-level netlist of kit cells simulated by ngspice (no wiring parasitics) "
         "and the same netlist as Verilog timed by OpenSTA from the written Liberty "
         "(`osprey_latch/tcl/path_arrival.tcl`: the clock on port `clk` propagated, the clock port's input "
         "transition as in ngspice, side inputs held by `set_case_analysis` and their pins disabled for timing "
         "(OpenSTA 3.1 merges a constant input's arc slew into the output otherwise), `report_checks -unconstrained "
         "-rise_to/-fall_to` the capture pin).  Arrival at the capture cell's D pin from the clock port's 50 % "
         "crossing; error = (OpenSTA - ngspice) / ngspice.  Three clock edges per run: the first loads a 0, the "
         "second launches a 1 and the third a 0 (both end edges measured).", "",
         f"Bars (osprey_latch/spec.py): every chain within **{CHAIN_WORST_PCT:g} %** at every corner; at the slow "
         f"corner none more than **{CHAIN_SLOW_OPTIMISTIC_PCT:g} %** optimistic.  Clock slews "
         f"{', '.join(f'{s:g}' for s in PATH_CLOCK_SLEWS_NS)} ns.", "", "## Chains", ""]
    for p in ch.MAIN_CHAINS:
        n, f = ch.gate_count(p)
        L.append(f"- `{p.name}`: {p.description}; {n} gates on the chain, {f} extra receivers; end `{p.endpoint}`")
    L.append("")
    all_ok = True
    summary = []
    for corner in corners:
        lib = library_path(corner.name, Path(args.lib_dir) if args.lib_dir else None)
        if not lib.is_file():
            raise FileNotFoundError(f"{lib}: no Liberty for {corner.name}; run `make all` first")
        rows = ch.measure(ch.MAIN_CHAINS, corner, kit, h, lib)
        md, v, o = ch.section(rows, corner)
        ok = v.ok and (o is None or o.ok)
        summary.append(f"| {corner.name} | {v.value:.2f} | {'-' if o is None else f'{o.value:.2f}'} | "
                       f"{'pass' if ok else '**miss**'} |")
        all_ok = all_ok and ok
        L.append(md)
    at = L.index("## Chains")
    L[at:at] = ["| corner | worst abs error % | most optimistic % (slow corner) | bars |", "|---|---:|---:|---|",
                *summary, ""]
    L += ["## Single-stage study: the two effects", "", se.__doc__.split("\n\n", 1)[1].strip(), "",
          "Capacitances are the main job's results: the written one (`capacitance`) and the charge one "
          "(`charge_capacitance`).  The candidate models studied before this choice, each predicting a 12-gate "
          "chain at every default corner: `reports/chain_models.md` (`osprey-latch chain-model-study`).", ""]
    for corner in corners:
        caps = functools.partial(pin_capacitance, corner.name, base=base)
        charge = functools.partial(charge_capacitance, corner.name, base=base)
        L.append(se.section(corner, se.study(corner, kit, h, caps, charge)))
    out = Path(args.reports) / "paths.md"
    atomic_write(out, "\n".join(L) + "\n")
    print(out)
    print("chains: " + ("all within the bars" if all_ok else "some over the bars (see the report)"))
    return 0
