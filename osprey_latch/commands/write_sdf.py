"""Write the (fast:typ:slow) SDF of a mapped netlist from the project's Liberty."""
from __future__ import annotations

from pathlib import Path

from ..sdf.cmdutil import add_corner_args, clean_errors, resolve_corners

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
    p.add_argument("--spef", default=None, help="parasitics; the SDF then carries INTERCONNECT delays")
    p.add_argument("--driver", default="sg13g2_buf_1/X", help="cell/pin driving every primary input")
    p.add_argument("--load", default="sg13g2_buf_1/A", help="cell/pin whose capacitance loads every output")


@clean_errors
def run(args) -> int:
    from ..sdf.writer import write_sdf
    corners = resolve_corners(args)
    res = write_sdf(Path(args.netlist), corners, Path(args.out), top=args.top, timescale=args.timescale,
                    digits=args.digits, divider=args.divider, spef=Path(args.spef) if args.spef else None,
                    driver=tuple(args.driver.split("/", 1)), load=tuple(args.load.split("/", 1)))
    print(f"{res.path}: " + ", ".join(f"{k} {v}" for k, v in res.counts.items() if v))
    return 0
