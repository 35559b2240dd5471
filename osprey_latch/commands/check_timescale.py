"""Refuse testbench / netlist / model timescales an SDF cannot be trusted with."""
from __future__ import annotations

import sys
from pathlib import Path

NAME = "check-timescale"
HELP = ("refuse Verilog timescales coarser than the SDF's, or cell models whose time unit differs from the "
        "SDF TIMESCALE (Icarus ignores it)")


def add_arguments(p):
    p.add_argument("--sdf", required=True)
    p.add_argument("files", nargs="+", help="Verilog files in compile order (testbench, netlist, models)")


def run(args) -> int:
    from ..sdf.parse import parse_sdf
    from ..sdf.timescale import check_timescales
    sdf = parse_sdf(args.sdf)
    problems = check_timescales(sdf, [Path(f) for f in args.files])
    if problems:
        print(f"osprey-latch check-timescale: refusing {args.sdf}:", file=sys.stderr)
        for p in problems:
            print(f"  {p}", file=sys.stderr)
        return 2
    print(f"{args.sdf}: TIMESCALE {sdf.header.get('TIMESCALE')}, resolution "
          f"{sdf.resolution_seconds:.3g} s; every module's timescale is safe")
    return 0
