"""reports/grid_study.md: where the shipped 7x7 (slew x load) grid cannot meet
the 5 % off-grid bar, why, and the refined grid the project uses instead.

Same cells, same corner, same off-grid points (same seeds, same direct
ngspice runs): once with libraries whose delay tables are on the shipped 7x7
grid (characterised for this study under build/grid_study/), once with the
project's libraries on the refined grid (header.refined).  OpenSTA reads
each and reports the arcs at those points.
"""
from __future__ import annotations

from pathlib import Path

from . import add_cells_corners, resolve

NAME = "grid-study"
HELP = "off-grid error of the shipped 7x7 delay grid against the project's refined grid"


def add_arguments(p):
    add_cells_corners(p, corners_default="tt_0p90V_25C")
    p.add_argument("--points", type=int, default=8)
    p.add_argument("--lib-dir", default=None, help="folder of the written (shipped-grid) libraries (default build/lib)")
    p.add_argument("--reports", default="reports")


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
    h = header_for(kit)                      # refined: the product's grid
    h7 = header_for(kit, grid="shipped")
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    L = ["# Grid study: what grid meets the 5 % off-grid bar", "",
         "Made by `osprey-latch grid-study`. Same off-grid points, same direct ngspice runs as "
         "`osprey-latch validate`; the only change is the index of the delay/transition tables: "
         f"shipped slews {list(h7.delay_slews)} ns x loads {list(h7.delay_loads)} pF vs the refined "
         f"slews {list(h.delay_slews)} ns x loads {list(h.delay_loads)} pF (the shipped grid with its first "
         "slew interval cut in 3 and its first load interval in 5 geometric steps). "
         "Values from OpenSTA reading each library.", ""]
    for corner in corners:
        lib = library_path(corner.name, Path(args.lib_dir) if args.lib_dir else None)
        if not lib.is_file():
            raise FileNotFoundError(f"{lib}: no Liberty for {corner.name}; run `make lib CORNER={corner.name}` first")
        study_dir = project_dir() / "grid_study" / corner.name
        characterise(cells, [corner], kit, what=("delay", "capacitance"), out_dir=study_dir / "results", h=h7)
        frags = []
        for cell in cells:
            res = load(result_path(corner.name, cell.name, study_dir / "results"))
            f = study_dir / "lib" / f"{cell.name}.lib"
            atomic_write(f, build_fragment(cell, res, h7, corner, cell_area(kit, cell.name)))
            frags.append(f)
        lib7 = merge_fragments(frags, study_dir / f"shipped_grid_{corner.name}.lib")
        base = validate_delays(cells, corner, kit, h, lib7, n_points=args.points, label="grid-study 7x7")
        dense = validate_delays(cells, corner, kit, h, lib, n_points=args.points, label="grid-study refined")
        L += [f"## {corner.name}", "",
              f"| cell | arc | output | kind | worst % shipped 7x7 | worst % refined {len(h.delay_slews)}x{len(h.delay_loads)} | at slew (ns) / load (pF), shipped grid |",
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
        low = [r for r in base if r.load < h7.delay_loads[1] or r.slew < h7.delay_slews[1]]
        high = [r for r in base if r.load >= h7.delay_loads[1] and r.slew >= h7.delay_slews[1]]
        wl = max(abs(r.err_pct) for r in low) if low else 0.0
        wh = max(abs(r.err_pct) for r in high) if high else 0.0
        L += ["", f"Worst |error| with the shipped 7x7 grid: **{wb:.2f} %** (in its first load or slew interval, "
                  f"below {h7.delay_loads[1]:g} pF or {h7.delay_slews[1]:g} ns: {wl:.2f} % over {len(low)} values; "
                  f"elsewhere: {wh:.2f} % over {len(high)} values). With the refined grid: **{wd:.2f} %**.", ""]
    atomic_write(out / "grid_study.md", "\n".join(L) + "\n")
    print(out / "grid_study.md")
    return 0
