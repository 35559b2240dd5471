"""reports/check_grid_study.md: the header's 4x4 / 4 constraint grid against a
refined 6x6 / 6 grid (header_for(..., checks="refined")) at the same off-grid
points.

Per cell and corner: delay and capacitance once on the product's (refined)
delay grid, the timing checks once per constraint grid (each with its own
RunStats and wall time), one library per grid (build_fragment /
merge_fragments), and compare.checks.measure_checks on both at the same seeded
points: the points are drawn on the 4x4 grid for both libraries, so the direct
searches are the same ngspice decks (the second library's are cache hits).
"""
from __future__ import annotations

import time
from pathlib import Path

from . import add_cells_corners, resolve

NAME = "check-grid-study"
HELP = "off-grid error of the 4x4 / 4 constraint grid against a refined 6x6 / 6 grid"


def add_arguments(p):
    add_cells_corners(p, cells_default="sg13g2_dfrbp_2,sg13g2_dlhq_1", corners_default="tt_0p90V_25C")
    p.add_argument("--points", type=int, default=None, help="off-grid points per table (default: validate's)")
    p.add_argument("--reports", default="reports")
    p.add_argument("--coarse", default="shipped", choices=("shipped", "refined"),
                   help="check grid the points are drawn on (header_for checks=...)")
    p.add_argument("--fine", default="refined", choices=("refined", "dense"),
                   help="check grid compared with it at the same points")


def _err(r) -> str:
    return f"{r.err_ps:+.1f} ps" if r.near_zero else f"{r.err_pct:+.1f} %"


def _worst(rs):
    """The value furthest past (or nearest to) its own limit of the off-grid rule."""
    def reach(r):
        v = r.verdict()
        return v.value / v.bar
    return max(rs, key=reach)


def _at(r) -> str:
    return f"{r.slew_c:g}" if r.timing_type == "min_pulse_width" else f"{r.slew_c:g} / {r.slew_r:g}"


def run(args) -> int:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from ..characterise import characterise
    from ..compare import checks as K
    from ..compare.direct import GRID_GAP
    from ..header import header_for
    from ..liberty.lef import cell_area
    from ..liberty.writer import build_fragment, merge_fragments
    from ..results import load, result_path
    from ..spice import RunStats, atomic_write, n_workers, project_dir

    kit, cs, cells, corners = resolve(args)
    n_points = args.points or K.POINTS_PER_CHECK
    C, F = args.coarse, args.fine
    if C == F:
        raise SystemExit("check-grid-study: --coarse and --fine must differ")
    grids = {C: header_for(kit, checks=C), F: header_for(kit, checks=F)}
    h4, h6 = grids[C], grids[F]
    default_pair = (C, F) == ("shipped", "refined")
    stem = "check_grid_study" if default_pair else f"check_grid_study_{C}_{F}"
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    lc, lf = ("4x4" if C == "shipped" else C), F
    if default_pair:
        what = (f"`{h6.constraint.name}` / `{h6.mpw.name}` (slews {list(h6.constraint_slews)} ns: the 4x4 with its "
                "first slew interval cut into 3 geometric steps on every axis)")
    else:
        what = (f"`{h6.constraint.name}` / `{h6.mpw.name}` (slews {list(h6.constraint_slews)} ns: the product's "
                "refined grid with every later interval halved geometrically, a study grid)")
    L = [f"# Check grid study: {h4.constraint.name} vs {h6.constraint.name}" if not default_pair
         else "# Check grid study: 4x4 / 4 vs refined constraint grid", "",
         f"Made by `osprey-latch check-grid-study --cells {','.join(c.name for c in cells)} --corners "
         f"{','.join(c.name for c in corners)}"
         + ("" if default_pair else f" --coarse {C} --fine {F}")
         + f"`. Timing checks characterised twice, once on the header's "
         f"`{h4.constraint.name}` / `{h4.mpw.name}` grid (slews {list(h4.constraint_slews)} ns) and once on "
         f"{what}. Delay and capacitance once, on the "
         "product's refined delay grid. Each set is written as a library and OpenSTA's check value compared "
         f"with a direct root search at the same {n_points} seeded off-grid points per table "
         "(`compare.checks.measure_checks`, the `validate --parts constraints` rule: 5 % of the direct value, "
         f"or {K.NEAR_ZERO_ABS_PS:.1f} ps below {K.NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps). The points are drawn "
         f"on the {lc} grid (at least {GRID_GAP * 100:g} % from its lines) for both libraries; some may lie near a "
         f"{lf} grid line.",
         ""]
    plots = []
    for corner in corners:
        base = project_dir() / "check_grid_study" / corner.name
        s_dc = RunStats()
        t0 = time.perf_counter()
        characterise(cells, [corner], kit, what=("delay", "capacitance"), out_dir=base / "delay", h=h4, stats=s_dc)
        w_dc = time.perf_counter() - t0
        cost, libs, res = {}, {}, {}
        for tag, h in grids.items():
            st = RunStats()
            t0 = time.perf_counter()
            characterise(cells, [corner], kit, what=("constraints",), out_dir=base / tag / "results", h=h, stats=st)
            cost[tag] = (st, time.perf_counter() - t0)
            frags = []
            for cell in cells:
                r = load(result_path(corner.name, cell.name, base / tag / "results"))
                dc = load(result_path(corner.name, cell.name, base / "delay"))
                r["delay"], r["capacitance"] = dc["delay"], dc["capacitance"]
                res[(tag, cell.name)] = r
                f = base / tag / "lib" / f"{cell.name}.lib"
                atomic_write(f, build_fragment(cell, r, h, corner, cell_area(kit, cell.name)))
                frags.append(f)
            libs[tag] = merge_fragments(frags, base / tag / f"checks_{tag}_{corner.name}.lib")
        rows, vcost = {}, {}
        for tag in grids:
            st = RunStats()
            t0 = time.perf_counter()
            rows[tag] = K.measure_checks(cells, corner, kit, h4, libs[tag], n_points, stats=st)
            vcost[tag] = (st, time.perf_counter() - t0)
        groups: dict = {}
        for tag, rs in rows.items():
            for r in rs:
                groups.setdefault((r.cell, r.check, r.table), {}).setdefault(tag, []).append(r)
        ok = {t: all(r.ok for r in rows[t]) for t in grids}
        L += [f"## {corner.name}", "",
              "Worst value per table: the one furthest from its own limit; `%` for values not near zero, "
              "`ps` near zero.", "",
              f"| cell | check | table | worst {lc} | at slew (ns) | rule | worst {lf} | at slew (ns) | rule |",
              "|---|---|---|---:|---:|---|---:|---:|---|"]
        for (cell, check, table), d in sorted(groups.items()):
            cells_txt = []
            for tag in grids:
                w = _worst(d[tag])
                cells_txt += [_err(w), _at(w), "pass" if all(r.ok for r in d[tag]) else "**over**"]
            L.append(f"| {cell} | {check} | {table.split('_')[0]} | " + " | ".join(cells_txt) + " |")
        L += ["", "| grid | table size | ngspice runs (ran / cache hits) | cold ngspice CPU | wall, this run |",
              "|---|---:|---:|---:|---:|"]
        for tag, h in grids.items():
            st, w = cost[tag]
            L.append(f"| {tag} ({h.constraint.name} / {h.mpw.name}) | {len(h.constraint_slews)}x"
                     f"{len(h.constraint_slews)} / {len(h.mpw_slews)} | {st.total} ({st.ran} / {st.cached}) | "
                     f"{st.cold_cpu_seconds:.0f} s | {w:.0f} s |")
        L += ["", f"Delay + capacitance (shared, refined delay grid): {s_dc.total} runs ({s_dc.ran} ran), "
              f"{w_dc:.0f} s wall. Off-grid validation: {vcost[C][0].total} runs "
              f"({vcost[C][0].ran} ran), {vcost[C][1]:.0f} s for the {lc} library; the {lf} library's "
              f"{vcost[F][0].total} runs were {vcost[F][0].cached} cache hits, "
              f"{vcost[F][1]:.0f} s. \"Cold ngspice CPU\" is the summed ngspice time of every distinct deck "
              "the grid asked for, cache hits included (the cost on an empty cache); wall time is this run's, with "
              f"the cache hits shown and {n_workers()} parallel ngspice jobs.", ""]
        over = [r for r in rows[F] if not r.ok]
        verdict = ("meets the rule at every point" if ok[F]
                   else f"{len(over)} of {len(rows[F])} values over the rule")
        L += [f"**{lf.capitalize()} grid: {verdict}** ({lc}: {sum(not r.ok for r in rows[C])} of "
              f"{len(rows[C])} over).", ""]
        if over:
            L += [f"Values over the rule on the {lf} grid, with the {lf} table around them "
                  "(direct = this point's own search; floor = the search ended at the full-ramp floor of the "
                  "pulse, measure/constraint.py):", "",
                  f"| cell | check | table | at slew (ns) | direct (ns) | Liberty {lf} (ns) | error {lf} | "
                  f"error {lc} | direct at floor | {lf} grid neighbours: slew (ns) = value (ns) | measured reason |",
                  "|---|---|---|---:|---:|---:|---:|---:|---|---|---|"]
            same = {(r.cell, r.check, r.table, r.slew_c, r.slew_r): r for r in rows[C]}
            for r in sorted(over, key=lambda r: (r.cell, r.check, r.table, r.slew_c)):
                r4 = same[(r.cell, r.check, r.table, r.slew_c, r.slew_r)]
                nb, why = _neighbours(res[(F, r.cell)], r, h6)
                L.append(f"| {r.cell} | {r.check} | {r.table.split('_')[0]} | {_at(r)} | {r.spice:.4f} | "
                         f"{r.liberty:.4f} | {_err(r)} | {_err(r4)} | {'yes' if r.floor else 'no'} | {nb} | {why} |")
            L.append("")
        L += ["<details><summary>every value, both grids</summary>", "",
              f"| cell | check | table | constrained / related slew (ns) | direct (ns) | {lc} (ns) | error {lc} | "
              f"{lf} (ns) | error {lf} | direct at floor |", "|---|---|---|---:|---:|---:|---:|---:|---:|---|"]
        for r, r6 in zip(rows[C], rows[F]):
            assert (r.cell, r.check, r.table, r.slew_c, r.slew_r) == (r6.cell, r6.check, r6.table, r6.slew_c, r6.slew_r)
            L.append(f"| {r.cell} | {r.check} | {r.table.split('_')[0]} | {_at(r)} | {r.spice:.4f} | {r.liberty:.4f} | "
                     f"{_err(r)}{'' if r.ok else ' over'} | {r6.liberty:.4f} | {_err(r6)}{'' if r6.ok else ' over'} | "
                     f"{'yes' if r.floor else ''} |")
        L += ["", "</details>", ""]
        # plot: every pulse-width table, both grids' tables and the direct points
        for (cell, check, table), d in sorted(groups.items()):
            if d[C][0].timing_type == "min_pulse_width":
                plots.append((h4, cell, check, table, d,
                              {t: _mpw_table(res[(t, cell)], check.split()[0], table) for t in grids},
                              {t: grids[t].mpw_slews for t in grids}))
    if plots:
        n = len(plots)
        fig, axes = plt.subplots(1, n, figsize=(3.2 * n, 3.0), squeeze=False)
        for ax, (h, cell, check, table, d, tabs, sl) in zip(axes[0], plots):
            xmax = h.mpw_slews[1] * 1.05
            xs = np.linspace(h.mpw_slews[0], xmax, 50)
            ax.plot(xs, [h.ramp_time(x) / h.time_unit for x in xs], ":", color="0.5", lw=1, label="full-ramp floor")
            for tag, style in ((C, "C0o-"), (F, "C1s--")):
                ax.plot(sl[tag], tabs[tag], style, ms=3, lw=1, label=f"{tag} table")
            pts = sorted((r for r in d[C] if r.slew_c <= xmax), key=lambda r: r.slew_c)
            ax.plot([r.slew_c for r in pts], [r.spice for r in pts], "k^", ms=5, label="direct (off-grid)")
            ax.set_xlim(0, xmax)
            ax.set_ylim(0, 1.1 * max([r.spice for r in pts] + [v for v, s in zip(tabs[C], sl[C]) if s <= xmax]))
            ax.set_title(f"{cell.replace('sg13g2_', '')} {check.split()[0]} {'high' if table.startswith('rise') else 'low'}",
                         fontsize=8)
            ax.set_xlabel("pin slew (ns)", fontsize=7)
            ax.tick_params(labelsize=6)
        axes[0][0].set_ylabel("min pulse width (ns)", fontsize=7)
        axes[0][0].legend(fontsize=6)
        fig.tight_layout()
        png = out / f"{stem}_mpw.png"
        fig.savefig(png, dpi=90)
        plt.close(fig)
        L += [f"![min_pulse_width tables, first slew interval]({png.name})", "",
              "Pulse-width tables of both grids over the 4x4 grid's first slew interval (linear axes, as OpenSTA "
              "interpolates), the full-ramp floor, and the direct values at the off-grid points there.", ""]
    atomic_write(out / f"{stem}.md", "\n".join(L) + "\n")
    print(out / f"{stem}.md")
    return 0


def _mpw_table(res: dict, pin: str, table: str) -> list:
    for m in res.get("mpw") or []:
        if m["pin"] == pin and m.get(table) is not None:
            return m[table]
    raise ValueError(f"{res.get('cell')}: no min_pulse_width {table} on {pin} in the results")


def _neighbours(res: dict, r, h) -> tuple[str, str]:
    """The refined table's values at the grid points around ``r``, and what
    they show (pulse width: a floor kink inside the interval; check: the
    spread of the interval's corner values against the near-zero bound)."""
    from ..compare.checks import NEAR_ZERO_ABS_PS
    from ..header import REFINE_CHECK
    import numpy as np
    sl = list(h.mpw_slews if r.timing_type == "min_pulse_width" else h.constraint_slews)
    i = int(np.searchsorted(sl, r.slew_c)) - 1
    if r.timing_type == "min_pulse_width":
        m = next(m for m in res["mpw"] if m["pin"] == r.check.split()[0] and m.get(r.table) is not None)
        fl = m["search"][r.table]["floor"]
        nb = ", ".join(f"{sl[k]:g} = {m[r.table][k]:.4f}{' (floor)' if fl[k] else ''}" for k in (i, i + 1))
        if fl[i] != fl[i + 1]:
            why = (f"kink: a real limit at {sl[i if not fl[i] else i + 1]:g} ns, the full-ramp floor at "
                   f"{sl[i + 1 if not fl[i] else i]:g} ns; the limit meets the floor inside the interval, "
                   "so the straight line between them lies above the measured curve")
        else:
            why = "no floor change between the neighbours"
        return nb, why
    pin, rp = r.check.split()[0], r.check.split()[2]
    c = next(c for c in res["constraints"] if c["pin"] == pin and c["related_pin"] == rp
             and c["timing_type"] == r.timing_type and c.get(r.table) is not None
             and (c["when"] is None or f"when {c['when']}" in r.check))
    j = int(np.searchsorted(sl, r.slew_r)) - 1
    t = c[r.table]
    vals = [t[a][b] for a in (i, i + 1) for b in (j, j + 1)]
    nb = ", ".join(f"({sl[a]:g}, {sl[b]:g}) = {t[a][b]:.4f}" for a in (i, i + 1) for b in (j, j + 1))
    refined = "refined" if sl[i + 1] <= h.constraint_slews[REFINE_CHECK] and sl[j + 1] <= h.constraint_slews[REFINE_CHECK] else \
        "not refined on " + " and ".join(ax for ax, k in (("the constrained axis", i), ("the related axis", j))
                                         if sl[k + 1] > h.constraint_slews[REFINE_CHECK])
    span = (max(vals) - min(vals)) * 1e3
    if r.near_zero:
        why = (f"near zero inside a cell whose corner values span {span:.0f} ps "
               f"(interval {refined}); the bound is {NEAR_ZERO_ABS_PS:.1f} ps absolute")
    else:
        why = (f"{r.err_pct:+.1f} % of a {r.spice * 1e3:.0f} ps value inside a cell whose corner values span "
               f"{span:.0f} ps (interval {refined}): the value bends between the grid lines")
    return nb, why
