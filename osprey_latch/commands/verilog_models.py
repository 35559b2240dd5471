"""Write Icarus simulation models of the cells, generated from the cell descriptions."""
from __future__ import annotations

from pathlib import Path

NAME = "verilog-models"
HELP = "generate Verilog simulation models (specify paths per Liberty arc) from the cell descriptions"


def add_arguments(p):
    p.add_argument("--cells", default="default", help="comma-separated cell names or 'default'")
    p.add_argument("--timescale", default=None,
                   help="`timescale of the models, e.g. 1ns/1ps (default: from --sdf, else 1ns/1ps)")
    p.add_argument("--sdf", default=None, help="derive the timescale from this SDF (unit = its TIMESCALE, "
                                              "precision = its resolution)")
    p.add_argument("--out", default=None, help="output file (default build/sim/models.v)")


def run(args) -> int:
    from ..cells import DEFAULT_CELLS, load_cells
    from ..sdf.parse import parse_sdf
    from ..sdf.timescale import model_timescale_for
    from ..spice import project_dir
    from ..verilog import DEFAULT_TIMESCALE, write_models
    names = list(DEFAULT_CELLS) if args.cells == "default" else [c.strip() for c in args.cells.split(",")]
    ts = args.timescale or (model_timescale_for(parse_sdf(args.sdf)) if args.sdf else DEFAULT_TIMESCALE)
    out = Path(args.out) if args.out else project_dir() / "sim" / "models.v"
    write_models(out, load_cells(names), ts)
    print(f"{out} (`timescale {ts})")
    return 0
