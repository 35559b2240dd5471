"""Sub-commands of ``osprey-latch``; shared argument helpers."""
from __future__ import annotations

import argparse


def add_cells_corners(p: argparse.ArgumentParser, cells_default: str = "default", corners_default: str = "default") -> None:
    p.add_argument("--cells", default=cells_default,
                   help="comma-separated cell names, 'default' (the 7 sequential + combinational set) "
                        "or 'sequential'")
    p.add_argument("--corners", default=corners_default,
                   help="comma-separated corner names from the corner file, or 'default'")
    p.add_argument("--corner-file", default=None, help="corner file (TOML); default: the shipped one")


def resolve(args):
    from ..cells import DEFAULT_CELLS, SEQUENTIAL, load_cells
    from ..corners import load_corners
    from ..kit import Kit
    kit = Kit.from_env()
    cs = load_corners(args.corner_file)
    names = {"default": list(DEFAULT_CELLS), "sequential": list(SEQUENTIAL)}.get(args.cells)
    cells = load_cells(names or [c.strip() for c in args.cells.split(",") if c.strip()], kit)
    corners = cs.select(None if args.corners == "default" else [c.strip() for c in args.corners.split(",")])
    return kit, cs, cells, corners
