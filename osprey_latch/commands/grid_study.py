"""reports/grid_study.md: where the shipped 7x7 (slew x load) grid cannot meet
the 5 % off-grid bar, why, and a grid that does.

The off-grid validation (``osprey-latch validate``) shows the worst errors at
loads inside the first interval of the shipped grid (0.001 .. 0.0234 pF):
there the delay and transition of a small cell bend strongly with load, and a
bilinear table cannot follow.  This command characterises the same cells on a
grid with more load points, writes a study library with that grid as its
delay template (same writer), and asks OpenSTA at the very same off-grid
points as the validation (same seeds, same direct ngspice runs).
"""
from __future__ import annotations

import dataclasses
import tempfile
from pathlib import Path

from . import add_cells_corners, resolve

NAME = "grid-study"
HELP = "compare the shipped 7x7 grid with a denser load grid at the validation's off-grid points"

# The shipped loads plus four points inside the first interval (each step <= ~2x),
# the shipped slews plus two inside the first interval.
STUDY_LOADS = (0.001, 0.0025, 0.005, 0.009, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
STUDY_SLEWS = (0.0186, 0.035, 0.06, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)


def add_arguments(p):
    add_cells_corners(p, corners_default="tt_0p90V_25C")
    p.add_argument("--points", type=int, default=8)
    p.add_argument("--lib-dir", default=None, help="folder of the written (shipped-grid) libraries (default build/lib)")
    p.add_argument("--reports", default="reports")


def study_header(h):
    from ..header import DELAY_TEMPLATE, Template
    t = h.templates[DELAY_TEMPLATE]
    dense = Template(t.name, t.variables, (STUDY_SLEWS, STUDY_LOADS))
    return dataclasses.replace(h, templates={**h.templates, DELAY_TEMPLATE: dense})


def run(args) -> int:
    import numpy as np
    from ..characterise import characterise
    from ..commands.liberty import library_path
    from ..compare.direct import validate_delays
    from ..header import header_for
    from ..liberty.lef import cell_area
    from ..liberty.writer import build_fragment, merge_fragments
    from ..results import load, result_path
    from ..spice import atomic_write, project_dir

    kit, cs, cells, corners = resolve(args)
    h = header_for(kit)
    h2 = study_header(h)
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    L = ["# Grid study: what grid meets the 5 % off-grid bar", "",
         "Made by `osprey-latch grid-study`. Same off-grid points, same direct ngspice runs as "
         "`osprey-latch validate`; the only change is the index of the delay/transition tables: "
         f"shipped slews {list(h.delay_slews)} ns x loads {list(h.delay_loads)} pF vs study slews "
         f"{list(STUDY_SLEWS)} ns x loads {list(STUDY_LOADS)} pF. "
         "Values from OpenSTA reading each library.", ""]
    for corner in corners:
        lib = library_path(corner.name, Path(args.lib_dir) if args.lib_dir else None)
        if not lib.is_file():
            raise FileNotFoundError(f"{lib}: no Liberty for {corner.name}; run `make lib CORNER={corner.name}` first")
        study_dir = project_dir() / "grid_study" / corner.name
        characterise(cells, [corner], kit, what=("delay", "capacitance"), out_dir=study_dir / "results", h=h2)
        frags = []
        for cell in cells:
            res = load(result_path(corner.name, cell.name, study_dir / "results"))
            f = study_dir / "lib" / f"{cell.name}.lib"
            atomic_write(f, build_fragment(cell, res, h2, corner, cell_area(kit, cell.name)))
            frags.append(f)
        study_lib = merge_fragments(frags, study_dir / f"study_{corner.name}.lib")
        base = validate_delays(cells, corner, kit, h, lib, n_points=args.points, label="grid-study shipped grid")
        dense = validate_delays(cells, corner, kit, h, study_lib, n_points=args.points, label="grid-study dense grid")
        L += [f"## {corner.name}", "",
              f"| cell | arc | output | kind | worst % shipped 7x7 | worst % study {len(STUDY_SLEWS)}x{len(STUDY_LOADS)} | at slew (ns) / load (pF), shipped grid |",
              "|---|---|---|---|---:|---:|---:|"]
        groups = {}
        for tag, rows in (("base", base), ("dense", dense)):
            for r in rows:
                kind = "transition" if "transition" in r.table else "delay"
                groups.setdefault((r.cell, r.arc, r.output, kind), {}).setdefault(tag, []).append(r)
        wb = wd = 0.0
        for key, d in sorted(groups.items()):
            eb = np.array([r.err_pct for r in d["base"]])
            ed = np.array([r.err_pct for r in d["dense"]])
            ib, idn = int(np.argmax(np.abs(eb))), int(np.argmax(np.abs(ed)))
            wb, wd = max(wb, abs(eb[ib])), max(wd, abs(ed[idn]))
            L.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[3]} | {eb[ib]:+.2f} | {ed[idn]:+.2f} | "
                     f"{d['base'][ib].slew:g} / {d['base'][ib].load:g} |")
        low = [r for r in base if r.load < h.delay_loads[1]]
        high = [r for r in base if r.load >= h.delay_loads[1]]
        wl = max(abs(r.err_pct) for r in low) if low else 0.0
        wh = max(abs(r.err_pct) for r in high) if high else 0.0
        L += ["", f"Worst |error| with the shipped grid: **{wb:.2f} %** (loads below {h.delay_loads[1]:g} pF: "
                  f"{wl:.2f} % over {len(low)} values; at or above: {wh:.2f} % over {len(high)} values). "
                  f"With the study grid: **{wd:.2f} %**.", ""]
    atomic_write(out / "grid_study.md", "\n".join(L) + "\n")
    print(out / "grid_study.md")
    return 0
