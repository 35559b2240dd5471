"""Re-characterise a shipped corner and compare every table point with the
kit's shipped table; write reports/shipped_<corner>.md and histograms."""
from __future__ import annotations

import os
import tempfile
import time
import re
from pathlib import Path

from . import add_cells_corners, resolve

NAME = "compare-shipped"
HELP = "characterise a shipped corner and compare with the kit's shipped Liberty tables"

from ..spec import MEDIAN_PLAIN_PCT as BAR_MEDIAN_PCT   # the specification's bar (8.1): median |error| per arc type
from ..spec import DELAY_SPEED_S as BENCH_TARGET_S      # the speed bar: one cell's delay tables, cold cache ...
BENCH_WORKERS = 4                                        # ... on 4 worker processes


def add_arguments(p):
    add_cells_corners(p, corners_default="typ_1p20V_25C")
    p.add_argument("--reports", default="reports", help="folder for the report and its PNGs")
    p.add_argument("--bench-cell", default="sg13g2_sdfbbp_1",
                   help="cell whose delay tables are re-run on a cold cache to measure speed ('' to skip)")
    p.add_argument("--bench-workers", type=int, default=BENCH_WORKERS,
                   help="worker processes for the speed measurement (the speed bar's 4 cores)")


def run(args) -> int:
    from ..characterise import characterise
    from ..compare.shipped import compare_cell, gate_errors, summarise
    from ..gates import median_arc_types
    from ..results import load, result_path
    from ..spice import RunStats, n_workers

    kit, cs, cells, corners = resolve(args)
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in corners:
        shipped = kit.shipped_lib(corner.name)
        if not shipped.is_file():
            raise FileNotFoundError(f"{shipped}: corner {corner.name} has no shipped library to compare with")
        stats = RunStats()
        characterise(cells, [corner], kit, what=("delay", "capacitance"), stats=stats)
        points, unmatched = [], []
        extra_grids = []
        for cell in cells:
            res = load(result_path(corner.name, cell.name))
            p, u = compare_cell(res, cell.kind, cell.spice_pins, shipped, _measure_at(cell, corner, kit, extra_grids))
            points += p
            unmatched += u
        bench = [_bench(args.bench_cell, corner, kit, grid, args.bench_workers)
                 for grid in ("shipped", "refined")] if args.bench_cell else None
        rows = summarise(points)
        md = _report(corner, cells, points, rows, unmatched, bench, out, n_workers(), extra_grids)
        path = out / f"shipped_{corner.name}.md"
        from ..spice import atomic_write
        atomic_write(path, md)
        print(path)
        if not median_arc_types(gate_errors(points), BAR_MEDIAN_PCT).ok:
            status = 1
    return status


def _measure_at(cell, corner, kit, log: list):
    """Our tables of one arc at a shipped table's own index (same code, cached runs)."""
    from ..header import header_for
    from ..measure.delay import characterise_arcs
    memo = {}

    def measure(arc_key, slews, loads):
        if (arc_key, slews, loads) not in memo:
            arc = next(a for a in cell.delay_arcs if a.key == arc_key)
            memo[(arc_key, slews, loads)] = characterise_arcs(
                cell, [arc], header_for(kit), corner, kit, slews=slews, loads=loads, quiet=True)[arc_key]
            log.append((cell.name, arc_key, slews, loads))
        return memo[(arc_key, slews, loads)]
    return measure


def _bench(cell_name: str, corner, kit, grid: str, workers: int) -> dict:
    """Delay tables of one cell at one corner on an empty cache, on ``grid``
    ("shipped": the header's 7x7, the grid the speed bar is set on; "refined": the
    product's grid): wall time, runs and ngspice time on ``workers`` processes."""
    from ..cells import load_cell
    from ..measure.delay import characterise_arcs
    from ..header import header_for
    from ..spice import RunStats
    from ..measure.delay import forget_states
    cell = load_cell(cell_name, kit)
    h = header_for(kit, grid=grid)
    st = RunStats()
    forget_states()
    old = os.environ.get("OSPREY_CACHE")
    with tempfile.TemporaryDirectory(prefix="osprey-bench-") as tmp:
        os.environ["OSPREY_CACHE"] = tmp
        try:
            t0 = time.perf_counter()
            characterise_arcs(cell, cell.delay_arcs, h, corner, kit, label=f"bench {grid}", stats=st,
                              n_jobs=workers)
            wall = time.perf_counter() - t0
        finally:
            if old is None:
                os.environ.pop("OSPREY_CACHE", None)
            else:
                os.environ["OSPREY_CACHE"] = old
    return dict(cell=cell_name, grid=grid, template=h.delay.name, points=len(h.delay_slews) * len(h.delay_loads),
                wall=wall, runs=st.ran, shared=st.shared, cpu=st.cpu_seconds, workers=workers,
                arcs=sum(len(a.outputs) for a in cell.delay_arcs), load=os.getloadavg()[0])


def _hist(points, cat, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    e = np.array([p.err_pct for p in points if p.category == cat])
    fig, ax = plt.subplots(figsize=(4.2, 2.8), dpi=80)
    ax.hist(e, bins=40, color="#4477aa")
    ax.axvline(0, color="k", lw=0.8)
    ax.set_xlabel("(measured - shipped) / shipped  [%]")
    ax.set_ylabel("points")
    ax.set_title(f"{cat} (n={len(e)})", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _report(corner, cells, points, rows, unmatched, bench, out: Path, workers: int, extra_grids=()) -> str:
    from ..compare.shipped import gate_errors
    from ..gates import median_arc_types, speed
    from ..spice import machine
    import numpy as np
    errors = gate_errors(points)
    L = [f"# Re-characterised `{corner.name}` against the kit's shipped tables", "",
         f"Made by `osprey-latch compare-shipped --corners {corner.name}`. Corner: {corner.describe()}.",
         "Plain kit netlists (no wiring parasitics), linear input ramps whose 20-80 % time equals the",
         "grid slew, thresholds and grids from the shipped header. Error = (measured - shipped) / shipped.",
         "`capacitance` is what the library writes (a load that reproduces real delays, "
         "osprey_latch/measure/pincap.py); the last row is the charge a pin takes over a whole edge, the value "
         "written before, kept for comparison.", "",
         "## Per arc type", "",
         f"Bar (osprey-latch specification, 8.1): median |error| <= {BAR_MEDIAN_PCT:g} % on every arc type.", "",
         "| arc type | points | median abs error % | p90 abs % | worst % | median signed % | bar |",
         "|---|---:|---:|---:|---:|---:|---|"]
    for r in rows:
        if r["category"] not in errors:
            ok = "not written"
        else:
            ok = "pass" if median_arc_types({r["category"]: errors[r["category"]]}, BAR_MEDIAN_PCT).ok else "**miss**"
        L.append(f"| {r['category']} | {r['count']} | {r['median_abs']:.1f} | {r['p90_abs']:.1f} | "
                 f"{r['worst']:+.1f} | {r['median_signed']:+.1f} | {ok} |")
    L.append("")
    for r in rows:
        png = out / f"shipped_{corner.name}_{re.sub(r'[^A-Za-z0-9-]+', '_', r['category']).strip('_')}.png"
        _hist(points, r["category"], png)
        L.append(f"![{r['category']}]({png.name})")
    L += ["", "## Per cell and arc type", "", "| cell | arc type | points | median abs % | worst % |", "|---|---|---:|---:|---:|"]
    keys = sorted({(p.cell, p.category) for p in points})
    for cell, cat in keys:
        e = np.array([p.err_pct for p in points if p.cell == cell and p.category == cat])
        w = e[np.argmax(np.abs(e))]
        L.append(f"| {cell} | {cat} | {len(e)} | {np.median(np.abs(e)):.1f} | {w:+.1f} |")
    by_match = {}
    for p in points:
        by_match[p.matched_by] = by_match.get(p.matched_by, 0) + 1
    L += ["", "Matching: " + ", ".join(f"{v} points by {k}" for k, v in sorted(by_match.items())) +
          " ('unconditional': a measured conditional arc compared with the shipped arc that has no `when`).", ""]
    if extra_grids:
        L += ["Shipped tables with their own index (not the header template's) were compared with our "
              "measurement at that index (same code, extra runs):", ""]
        L += [f"- {c} {k}: slews {list(sl)}, loads {list(lo)}" for c, k, sl, lo in extra_grids] + [""]
    if unmatched:
        L += ["Not compared (no shipped twin):", ""] + [f"- {u}" for u in unmatched] + [""]
    if bench:
        L += ["## Speed", "",
              f"Delay and transition tables of `{bench[0]['cell']}` (the largest of the seven cells, "
              f"{bench[0]['arcs']} output arcs) at `{corner.name}` on an empty cache, "
              f"{bench[0]['workers']} worker processes on {machine()}. Target: <= "
              f"{BENCH_TARGET_S:.0f} s wall.", "",
              "| grid | template | points per table | ngspice runs | of them on the shared library | "
              "ngspice time (s) | wall (s) | target | load avg at end |",
              "|---|---|---:|---:|---:|---:|---:|---|---:|"]
        for b in bench:
            ok = "met" if speed(b["wall"], BENCH_TARGET_S).ok else "**missed**"
            if b["grid"] != "shipped":
                ok += " (not the grid of the bar)"
            L.append(f"| {b['grid']} | {b['template']} | {b['points']} | {b['runs']} | {b.get('shared', 0)} | "
                     f"{b['cpu']:.0f} | {b['wall']:.1f} | {ok} | {b['load']:.1f} |")
        L += ["", "`shipped` is the header's 7x7 grid the speed bar is set on; `refined` is the product's grid "
              "(reports/grid_study.md: the 7x7 grid misses the 5 % off-grid bar at light loads). One deck per "
              "(arc, slew, load), each holding one instance per measured output; a deck whose output has not "
              "settled is re-run with longer phases (runs above the deck count); one state deck per arc runs the "
              "state-setting pulse once and starts the arc's decks from its node voltages (`.ic`). "
              "Each worker keeps one ngspice "
              "shared library and parses each circuit once (osprey_latch/ngshared.py); state-holding cells use "
              "reltol 1e-4 (reports/step_study.md).", ""]
    return "\n".join(L) + "\n"
