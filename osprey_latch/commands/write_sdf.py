"""Write the (fast:typ:slow) SDF of a mapped netlist from the project's Liberty."""
from __future__ import annotations

from pathlib import Path

from ..sdf.cmdutil import add_corner_args, add_design_args, clean_errors, resolve_corners, spef_arg

NAME = "write-sdf"
HELP = "SDF with (fast:typ:slow) triplets of a mapped netlist; delays and checks by OpenSTA from our Liberty"


def add_arguments(p):
    p.add_argument("--netlist", required=True, help="gate-level Verilog mapped onto the kit's cells")
    p.add_argument("--top", default=None, help="top module (default: the only uninstantiated module)")
    p.add_argument("--out", required=True, help="SDF file to write")
    add_corner_args(p)
    p.add_argument("--timescale", default="1ns", help="SDF TIMESCALE (default 1ns)")
    p.add_argument("--digits", type=int, default=3,
                   help="decimals written (default 3: 1 ps resolution at TIMESCALE 1ns)")
    p.add_argument("--divider", default="/", help="hierarchy divider, / or .")
    add_design_args(p)


@clean_errors
def run(args) -> int:
    from ..sdf.writer import write_sdf
    corners = resolve_corners(args)
    res = write_sdf(Path(args.netlist), corners, Path(args.out), top=args.top, timescale=args.timescale,
                    digits=args.digits, divider=args.divider, spef=spef_arg(args),
                    sdc=Path(args.sdc) if args.sdc else None,
                    driver=tuple(args.driver.split("/", 1)), load=tuple(args.load.split("/", 1)))
    print(f"{res.path}: " + ", ".join(f"{k} {v}" for k, v in res.counts.items() if v)
          + (f"; {len(res.held)} arcs and checks not written (they need a held pin)" if res.held else ""))
    return 0
