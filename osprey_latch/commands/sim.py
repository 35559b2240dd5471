"""Gate-level simulation with the SDF in Icarus, after refusing unsafe timescales."""
from __future__ import annotations

import sys
from pathlib import Path

from ..sdf.cmdutil import clean_errors

NAME = "sim"
HELP = ("simulate with an SDF in Icarus (-gspecify, -T min|typ|max) using generated cell models; "
        "refuses unsafe timescales")


def add_arguments(p):
    p.add_argument("--sdf", required=True)
    p.add_argument("--netlist", default=None, help="gate-level netlist (with --tb: compiled after the testbench)")
    p.add_argument("--top", default=None, help="netlist top module")
    p.add_argument("--tb", default=None,
                   help="your testbench (the macro SDF_FILE holds the SDF path); without it, a generated "
                        "edge probe measures --clock-pin -> --out-pin of --instance")
    p.add_argument("--instance", default=None, help="edge probe: instance to measure")
    p.add_argument("--clock", default="clk", help="edge probe: clock port of the netlist")
    p.add_argument("--reset", default=None, help="edge probe: active-low reset port, released after 2 cycles")
    p.add_argument("--set", action="append", default=[], metavar="PORT=VALUE",
                   help="edge probe: hold an input, e.g. --set en=1'b1")
    p.add_argument("--clock-pin", default="CLK")
    p.add_argument("--out-pin", default="Q")
    p.add_argument("--models", default=None, help="cell models (default: generated for the SDF's timescale)")
    p.add_argument("--mtm", default="min,typ,max", help="comma-separated subset of min,typ,max")
    p.add_argument("--workdir", default=None, help="default build/sim")


@clean_errors
def run(args) -> int:
    from ..sdf.proofs import design_edges, models_for, sim_testbench
    from ..spice import project_dir
    work = Path(args.workdir) if args.workdir else project_dir() / "sim"
    work.mkdir(parents=True, exist_ok=True)
    models = Path(args.models) if args.models else models_for(Path(args.sdf), work)
    mtms = [m.strip() for m in args.mtm.split(",") if m.strip()]
    if args.tb:
        extra = [Path(args.netlist)] if args.netlist else []
        for mtm in mtms:
            r = sim_testbench(Path(args.sdf), Path(args.tb), models, mtm, extra=extra, workdir=work / f"tb_{mtm}")
            print(f"== -T {mtm}")
            print(r.output.rstrip())
            if r.sdf_errors:
                print(f"osprey-latch sim: the SDF did not annotate:\n  " + "\n  ".join(r.sdf_errors),
                      file=sys.stderr)
                return 1
        return 0
    if not (args.netlist and args.instance):
        print("osprey-latch sim: error: give --tb, or --netlist and --instance for the edge probe", file=sys.stderr)
        return 2
    sets = {}
    for s in args.set:
        k, _, v = s.partition("=")
        sets[k] = v if "'" in v else f"1'b{v}"
    rows = design_edges(Path(args.netlist), Path(args.sdf), work, instance=args.instance, clock=args.clock,
                        reset=args.reset, sets=sets, top=args.top, clock_pin=args.clock_pin,
                        out_pin=args.out_pin, models=models)
    print(f"{args.instance}: (posedge {args.clock_pin}) -> {args.out_pin}, SDF units")
    print("mtm  rise_sdf  rise_measured  fall_sdf  fall_measured  ok")
    for r in rows:
        print(f"{r.mtm:4} {r.rise_sdf:9g} {r.rise_meas:13.6g} {r.fall_sdf:9g} {r.fall_meas:13.6g}  "
              f"{'yes' if r.ok else 'NO'}")
    return 0 if all(r.ok for r in rows) else 1
