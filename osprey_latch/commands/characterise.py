"""Characterise cells at corners into build/results/<corner>/<cell>.json."""
from __future__ import annotations

from pathlib import Path

from . import add_cells_corners, resolve

NAME = "characterise"
HELP = "measure delay, transition, capacitance and timing-check tables with ngspice"


def add_arguments(p):
    add_cells_corners(p)
    p.add_argument("--what", default="delay,capacitance,constraints",
                   help="comma-separated subset of delay,capacitance,constraints,charge-capacitance "
                        "(capacitance measures the charge capacitance too)")
    p.add_argument("--out", default=None, help="results folder (default build/results)")


def run(args) -> int:
    from ..characterise import characterise, parse_what
    what = parse_what(args.what)
    kit, cs, cells, corners = resolve(args)
    paths = characterise(cells, corners, kit, what=what, out_dir=Path(args.out) if args.out else None)
    for p in paths:
        print(p)
    return 0
