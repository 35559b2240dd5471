"""Characterise the timing checks (setup/hold, recovery/removal, minimum
pulse width) at a corner, compare them with the kit's shipped tables, and
write reports/constraints_<corner>.md with histograms, the pushout study,
runs per point, the search resolution, the near-zero bound and the speed of
one cell on a cold cache."""
from __future__ import annotations

import os
import tempfile
import time
from pathlib import Path

from . import add_cells_corners, resolve

NAME = "compare-constraints"
HELP = "characterise timing checks by root search and compare with the kit's shipped tables"

from ..spec import MEDIAN_PLAIN_PCT as BAR_MEDIAN_PCT   # median |relative error| per check type (values not near zero)
STUDY_CELL = "sg13g2_dfrbp_2"               # pushout and step studies: D vs CLK of this flop
STUDY_XS = (0.05, 0.10, 0.20)
BENCH_WORKERS = 4                           # the speed bar: all checks of one cell x one corner on 4 cores
GATE_STUDY_CELL = "sg13g2_lgcp_1"           # ... and GATE vs CLK of this clock gate
STEP_REF_TMAX = 2e-12                       # reference maximum step for the transient-step bound
STEP_STUDY_RES = 0.25e-12                   # both step-study searches this fine, so the difference is the step's


def add_arguments(p):
    add_cells_corners(p, cells_default="sequential", corners_default="typ_1p20V_25C")
    p.add_argument("--reports", default="reports", help="folder for the report and its PNGs")
    p.add_argument("--bench-cell", default="sg13g2_sdfbbp_1",
                   help="cell whose checks are re-run on an empty cache to measure speed ('' to skip)")
    p.add_argument("--no-studies", action="store_true", help="skip the pushout and transient-step studies")
    p.add_argument("--bench-workers", type=int, default=BENCH_WORKERS,
                   help="worker processes for the speed measurement (the speed bar's 4 cores)")


def run(args) -> int:
    from ..characterise import characterise
    from ..header import header_for
    from ..compare.constraints import compare_cell, gate_values, summarise
    from ..gates import median_check_types
    from ..results import load, result_path
    from ..spice import RunStats, atomic_write, n_workers

    kit, cs, cells, corners = resolve(args)
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in corners:
        shipped = kit.shipped_lib(corner.name)
        if not shipped.is_file():
            raise FileNotFoundError(f"{shipped}: corner {corner.name} has no shipped library to compare with")
        stats = RunStats()
        t0 = time.perf_counter()
        # on the shipped 4x4 / 4 check grid: compared point by point with the kit's tables
        characterise(cells, [corner], kit, what=("delay", "capacitance", "constraints"), stats=stats,
                     h=header_for(kit, checks="shipped"))
        t_all = time.perf_counter() - t0
        points, unmatched, results = [], [], {}
        for cell in cells:
            res = load(result_path(corner.name, cell.name))
            results[cell.name] = res
            p, u = compare_cell(res, cell.spice_pins, shipped)
            points += p
            unmatched += u
        studies = None if args.no_studies else _studies(corner, kit)
        bench = _bench(args.bench_cell, corner, kit, args.bench_workers) if args.bench_cell else None
        rows = summarise(points)
        md = _report(corner, cells, points, rows, unmatched, results, studies, bench, out, n_workers(),
                     stats, t_all)
        path = out / f"constraints_{corner.name}.md"
        atomic_write(path, md)
        print(path)
        if not median_check_types(gate_values(points), BAR_MEDIAN_PCT).ok:
            status = 1
    return status


# --------------------------------------------------------------------------- studies
def _search(cell, corner, kit, h, x=None, tmax=None, only=None, points=None, stats=None, label="study",
            outputs=None, res=None, n_jobs=None):
    from ..measure import constraint as C
    from ..steps import run_steps
    sink: dict = {}
    kw = {}
    if x is not None:
        kw["x"] = x
    if tmax is not None:
        kw["tmax"] = tmax
    if res is not None:
        kw["res"] = res
    steps = C.constraint_steps(cell, h, corner, kit, sink, only=only, points=points, outputs=outputs, **kw)
    run_steps(steps, kit, label=label, stats=stats, quiet=True, n_jobs=n_jobs)
    return {k: v for k, v in sink.items() if k != "_meta"}


def _studies(corner, kit) -> dict:
    """Pushout X = 5/10/20 % on the D setup/hold corners of the study flop, and
    the same searches with a 2 ps maximum step (the transient-step bound)."""
    from ..cells import load_cell
    from ..header import header_for
    from ..measure import constraint as C
    h = header_for(kit, checks="shipped")
    cell = load_cell(STUDY_CELL, kit)
    keys = sorted({rk for rk, cc in C.check_cases(cell) if cc.check["pin"] == "D"})
    pushout = {x: _search(cell, corner, kit, h, x=x, only=set(keys), points=list(C.CORNERS),
                          label=f"pushout {x:g}") for x in STUDY_XS}
    q_only = _search(cell, corner, kit, h, only=set(keys), points=list(C.CORNERS), outputs=("Q",),
                     label="Q only")
    rec_keys = sorted({rk for rk, cc in C.check_cases(cell) if cc.kind in ("recovery", "removal")})
    step_pts = [(0, 0), (3, 3)]
    base = _search(cell, corner, kit, h, only=set(keys + rec_keys), points=step_pts, label="step base",
                   res=STEP_STUDY_RES)
    ref = _search(cell, corner, kit, h, tmax=STEP_REF_TMAX, only=set(keys + rec_keys), points=step_pts,
                  label="step reference", res=STEP_STUDY_RES)
    shipped = _shipped_corners(kit, corner, cell, keys)
    gate = load_cell(GATE_STUDY_CELL, kit)
    gkeys = sorted({rk for rk, cc in C.check_cases(gate) if cc.check["pin"] == "GATE"})
    gate_pushout = {x: _search(gate, corner, kit, h, x=x, only=set(gkeys), points=list(C.CORNERS),
                               label=f"gate pushout {x:g}") for x in STUDY_XS}
    return dict(cell=STUDY_CELL, keys=keys, pushout=pushout, q_only=q_only, base=base, ref=ref, shipped=shipped,
                gate_cell=GATE_STUDY_CELL, gate_pushout=gate_pushout,
                gate_shipped=_shipped_corners(kit, corner, gate, gkeys))


def _shipped_corners(kit, corner, cell, keys) -> dict:
    """Shipped values at the study points (to compare only)."""
    from ..compare.shipped import find_shipped, shipped_library, shipped_timings
    out = {}
    path = kit.shipped_lib(corner.name)
    if not path.is_file():
        return out
    timings, _ = shipped_timings(shipped_library(path), cell.name)
    for k in keys:
        pin, rp, tt, _ = k.split(".")
        sh, _ = find_shipped(timings, pin, rp, tt, None, cell.spice_pins)
        if sh:
            out[k] = sh["tables"]
    return out


def _bench(cell_name: str, corner, kit, workers: int = 4) -> dict:
    """All checks of one cell at one corner on an empty cache: wall time and runs."""
    from ..cells import load_cell
    from ..header import header_for
    from ..spice import RunStats, n_workers
    import resource
    from ..measure import constraint as C
    from ..measure.delay import forget_states
    cell = load_cell(cell_name, kit)
    st = RunStats()
    C.forget_states()
    forget_states()
    old = os.environ.get("OSPREY_CACHE")
    _stop_workers()
    load0 = os.getloadavg()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory(prefix="osprey-bench-") as tmp:
        os.environ["OSPREY_CACHE"] = tmp
        try:
            t0 = time.perf_counter()
            sink = _search(cell, corner, kit, header_for(kit, checks="shipped"), stats=st, label="bench",
                           n_jobs=workers)
            wall = time.perf_counter() - t0
        finally:
            if old is None:
                os.environ.pop("OSPREY_CACHE", None)
            else:
                os.environ["OSPREY_CACHE"] = old
    load1 = os.getloadavg()
    _stop_workers()                 # reaped workers hand over their ngspice children's CPU time
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime - ru0.ru_utime) + (ru1.ru_stime - ru0.ru_stime)
    return dict(cell=cell_name, wall=wall, runs=st.ran, shared=st.shared, run_wall=st.cpu_seconds, cpu=cpu,
                workers=workers,
                points=len(sink), load_before=load0, load_after=load1)


def _stop_workers() -> None:
    """Shut the reusable joblib (loky) worker pool down and wait for it."""
    try:
        from joblib.externals.loky import get_reusable_executor
        get_reusable_executor().shutdown(wait=True)
    except Exception:  # pragma: no cover - no pool was started
        pass


# --------------------------------------------------------------------------- report
def _hist(points, cat, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    far = np.array([p.err_pct for p in points if p.category == cat and not p.floor and not p.near_zero])
    near = np.array([p.err_ps for p in points if p.category == cat and not p.floor and p.near_zero])
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=80)
    axes[0].hist(far, bins=30, color="#4477aa")
    axes[0].axvline(0, color="k", lw=0.8)
    axes[0].set_xlabel("(ours - shipped)/shipped [%]", fontsize=8)
    axes[0].set_title(f"{cat}: |shipped| >= 50 ps (n={len(far)})", fontsize=9)
    axes[1].hist(near, bins=20, color="#cc6677")
    axes[1].axvline(0, color="k", lw=0.8)
    axes[1].set_xlabel("ours - shipped [ps]", fontsize=8)
    axes[1].set_title(f"near zero (n={len(near)})", fontsize=9)
    for a in axes:
        a.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _fmt(v, f="{:.1f}"):
    return "-" if v is None else f.format(v)


def _report(corner, cells, points, rows, unmatched, results, studies, bench, out: Path, workers: int,
            stats, t_all) -> str:
    import numpy as np
    from ..compare.constraints import NEAR_ZERO_NS, gate_values
    from ..gates import median_check_types, runs_per_point, speed
    from ..measure import constraint as C
    from ..spec import CHECK_RUNS_MEDIAN, CHECK_SPEED_S

    values = gate_values(points)
    runs = [p.runs for p in points if p.runs]
    all_runs, all_probes = [], []
    for res in results.values():
        for rec in list(res.get("constraints", [])) + list(res.get("mpw", [])):
            for tab in (rec.get("search") or {}).values():
                all_runs += list(np.asarray(tab["runs"]).ravel())
                all_probes += list(np.asarray(tab.get("probes", tab["runs"])).ravel())
    all_runs, all_probes = np.array(all_runs), np.array(all_probes)
    n_tables = sum(len(r.get("constraints", [])) + len(r.get("mpw", [])) for r in results.values())
    L = [f"# Timing checks at `{corner.name}` against the kit's shipped tables", "",
         f"Made by `osprey-latch compare-constraints --corners {corner.name}`. Corner: {corner.describe()}.",
         f"Cells: {', '.join(c.name for c in cells)}. Every value is a root search over this project's own",
         "ngspice runs (osprey_latch/measure/constraint.py, osprey_latch/measure/search.py); the shipped",
         "library is read only to compare. Error = (ours - shipped) / shipped.", "",
         "## Method", "",
         f"- **Pushout criterion, X = {C.PUSHOUT * 100:g} %.** Where the output must switch, a separation passes "
         f"when the output starts and ends at the right rails (within {C.SETTLE_TOL * 100:g} % of VDD) and its "
         f"delay is at most (1 + X) times the delay at the relaxed end of the search, measured in the same deck. "
         "The delay runs from the event the output follows (the related edge for flops and clock gates; the "
         "constrained pin for transparent latches, D -> Q and RESET_B -> Q) to the output's *last* 50 % crossing, "
         "so a late recovery counts in full. Where the output must hold (clock gate kept off, latch closed before "
         f"new data, reset still holding the state), its largest excursion must stay within X = {C.PUSHOUT * 100:g} % "
         "of VDD. Why 10 %: it is the common library-characterisation pushout; 5 % moves setup/hold into the "
         "flat, noise-limited part of the pushout curve, 20 % is already close to metastability (see the study "
         "below). The excursion limit equals the project's settle tolerance for an output at its rail.",
         "- **Sign convention.** setup/recovery: constrained pin's 50 % crossing before the related edge's 50 % "
         "crossing; hold/removal: after it. Larger is always safer; hold is searched from the other side with "
         "the same criterion. Pulse width: between the pulse's two 50 % crossings, both ramps at the table "
         "slew; never shorter than one full ramp (slew / 0.6), so at large slews the shortest full-swing pulse "
         "already passes and the value is that floor (counted apart below).",
         "- **Search.** Bracketing root search on the continuous criterion (secant on 1/pushout or on "
         "log(excursion), bisection as the safeguard, a last pair of probes straddling the estimate); the "
         f"bracket ends when it is at most **{C.RESOLUTION * 1e12:g} ps** wide and the passing end is reported. "
         "Table corners are searched first; the other edge points start from a prediction linear in "
         "sqrt(slew) between corners, interior points from a Coons patch over the measured edges. Each round of "
         "all points runs as one joblib pool (osprey_latch.steps.run_steps). A curve whose relaxed end does not "
         "pass, or whose far end passes, stops with an error naming the deck.",
         f"- **Transient.** `.tran 1p <stop> 0 {C.TMAX * 1e12:g}p`, reltol {C.RELTOL:g}, trtol {C.TRTOL:g} "
         "(constraint.sp.j2, set in the module, not inherited). Output load: the delay grid's smallest load.",
         "- **Starting state.** A flop's probe starts from the state a clock pulse at the fastest slew loads "
         "(a latch's or clock gate's pulse-width probe: a closing edge). That prefix runs once per curve in a "
         "state deck, which settles and reads every node of the cell; each probe starts at the prefix's end "
         "with every node given as `.ic` (kept through the operating point, so charge on undriven nodes stays "
         "as the transient left it). Against probes that run the prefix themselves: all 344 checks of "
         "sg13g2_sdfbbp_1 at typ_1p20V_25C within 1.1 ps, median 0.01 ps; the prefix was about 40 % of a "
         "probe's ngspice time. State decks are not counted in the runs per point below (the speed "
         "measurement counts them).",
         "- **Near zero.** Points whose shipped value is within "
         f"{NEAR_ZERO_NS * 1e3:g} ps of zero are compared in ps, not %.",
         "- **Scan pins.** D with SCE = 0 (`when !SCE`), SCD with SCE = 1 (`when SCE`); SCE with D != SCD, both "
         "ways (D=0/SCD=1 and D=1/SCD=0), keeping the larger value per point. Shipped checks have no `when`; "
         "they are matched as unconditional.", "",
         "## Per check type", "",
         f"Bar: median |error| <= {BAR_MEDIAN_PCT:g} % where |shipped| >= {NEAR_ZERO_NS * 1e3:g} ps.", "",
         "| check | points (not near zero) | median abs % | p90 abs % | worst % | median signed % | near-zero points | "
         "near-zero median abs ps | p90 ps | worst ps | mpw at floor | bar |",
         "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for r in rows:
        g = median_check_types({r["category"]: values.get(r["category"], [])}, BAR_MEDIAN_PCT)
        ok = "pass" if g.ok else ("**miss**" if "median_abs" in r else "**miss** (no value off zero)")
        L.append(f"| {r['category']} | {r['n_far']} | {_fmt(r.get('median_abs'))} | {_fmt(r.get('p90_abs'))} | "
                 f"{_fmt(r.get('worst'), '{:+.1f}')} | {_fmt(r.get('median_signed'), '{:+.1f}')} | {r['n_near']} | "
                 f"{_fmt(r.get('near_median_ps'))} | {_fmt(r.get('near_p90_ps'))} | "
                 f"{_fmt(r.get('near_worst_ps'), '{:+.1f}')} | {r['n_floor']} | {ok} |")
    L.append("")
    for r in rows:
        png = out / f"constraints_{corner.name}_{r['category']}.png"
        _hist(points, r["category"], png)
        L.append(f"![{r['category']}]({png.name})")
    L += ["", "## Per cell and check", "",
          "| cell | check | table | points | median abs % | worst % | near-zero | median abs ps |",
          "|---|---|---|---:|---:|---:|---:|---:|"]
    for key in sorted({(p.cell, p.arc, p.table) for p in points}):
        ps = [p for p in points if (p.cell, p.arc, p.table) == key and not p.floor]
        far = np.array([p.err_pct for p in ps if not p.near_zero])
        near = np.array([p.err_ps for p in ps if p.near_zero])
        L.append(f"| {key[0]} | {key[1]} | {key[2].split('_')[0]} | {len(ps)} | "
                 f"{_fmt(np.median(np.abs(far)) if len(far) else None)} | "
                 f"{_fmt(far[np.argmax(np.abs(far))] if len(far) else None, '{:+.1f}')} | {len(near)} | "
                 f"{_fmt(np.median(np.abs(near)) if len(near) else None)} |")
    by_match = {}
    for p in points:
        by_match[p.matched_by] = by_match.get(p.matched_by, 0) + 1
    L += ["", "Matching: " + ", ".join(f"{v} points by {k}" for k, v in sorted(by_match.items())) + ".", ""]
    if unmatched:
        L += ["Measured but not compared (no shipped twin):", ""] + [f"- {u}" for u in unmatched] + [""]
    L += ["Shipped checks not measured here: `non_seq_setup_rising` / `non_seq_hold_rising` of SET_B against "
          "RESET_B on sg13g2_sdfbbp_1 (not among the specification's checks, 4.1-4.3).", ""]

    L += _differences(points)
    L += ["## Runs per point and resolution", "",
          f"{len(all_runs)} table points in {n_tables} tables (each searched side-input case counts its own "
          f"runs). ngspice runs per point: **median {np.median(all_runs):g}**, mean {np.mean(all_runs):.1f}, "
          f"p90 {np.percentile(all_runs, 90):g}, max {int(np.max(all_runs))} (target: median <= "
          f"{CHECK_RUNS_MEDIAN:g}: {'met' if runs_per_point([int(x) for x in all_runs]).ok else '**missed**'}). "
          "A run is one "
          "deck. The first deck of a point holds two probes around its guess, plus the relaxed end when the "
          "point measures its own reference delay, each probe a separate cell instance; later decks hold one "
          f"probe, or two to close the bracket. Probes (cell instances simulated) per point: median "
          f"{np.median(all_probes):g}, mean {np.mean(all_probes):.1f}. "
          f"Search resolution: {C.RESOLUTION * 1e12:g} ps (final bracket width; the reported value is its "
          "passing end).",
          f"Characterising all {len(cells)} cells (delay, capacitance and checks) took {t_all:.0f} s wall here: "
          f"{stats.ran} ngspice runs, {stats.cached} cache hits.", ""]

    if studies:
        L += _study_sections(studies, C)
    if bench:
        from ..spice import machine
        lb, la = bench["load_before"], bench["load_after"]
        L += ["## Speed", "",
              f"All checks of `{bench['cell']}` ({bench['points']} searched points, the largest of the seven cells) "
              f"at `{corner.name}` on an empty cache (a temporary OSPREY_CACHE): **{bench['wall']:.0f} s wall** on "
              f"{bench['workers']} worker processes on {machine()}, {bench['runs']} ngspice runs. "
              "Each worker runs ngspice as a shared library and parses each probe circuit once "
              f"(osprey_latch/ngshared.py; {bench.get('shared', 0)} of the {bench['runs']} runs went that way, "
              "the rest as ngspice -b). CPU time of the workers (user + system, getrusage of the reaped "
              f"worker processes): **{bench['cpu']:.0f} s**, i.e. "
              f"**{bench['cpu'] / bench['workers']:.0f} s** of wall time on {bench['workers']} otherwise idle "
              f"cores. Target: <= {CHECK_SPEED_S:g} s on 4 cores"
              f"{' (met)' if speed(bench['wall'], CHECK_SPEED_S).ok else ' (**missed** on this machine)'}. "
              "Load average (1 min) "
              f"{lb[0]:.1f} before and {la[0]:.1f} at the end of the run (its own {bench['workers']} workers "
              "included).", ""]
    return "\n".join(L) + "\n"


def _study_sections(st, C) -> list[str]:
    import numpy as np
    L = ["## Pushout study", "",
         f"`{st['cell']}` D vs CLK, the four table corners (rows: constrained slew index, related slew "
         "index), searched with X = 5, 10 and 20 % (values in ps):", "",
         "| check | table | point | " + " | ".join(f"X = {x * 100:g} %" for x in STUDY_XS) +
         " | 5 % - 10 % | 20 % - 10 % | X = 10 %, Q only | shipped |",
         "|---|---|---|" + "---:|" * (len(STUDY_XS) + 4)]
    ref = st["pushout"][0.10]
    shifts = {x: [] for x in STUDY_XS}
    for key in sorted(ref):
        vals = [st["pushout"][x][key]["value"] * 1e12 for x in STUDY_XS]
        for x, v in zip(STUDY_XS, vals):
            shifts[x].append(v - ref[key]["value"] * 1e12)
        q = st["q_only"].get(key)
        tab = st["shipped"].get(key[0], {}).get(f"{key[1]}_constraint")
        shp = f"{float(tab[key[2]][key[3]]) * 1e3:.1f}" if tab is not None else "-"
        L.append(f"| {key[0].split('.')[2]} | {key[1]} | ({key[2]},{key[3]}) | " +
                 " | ".join(f"{v:.1f}" for v in vals) + f" | {vals[0] - vals[1]:+.1f} | {vals[2] - vals[1]:+.1f} | "
                 f"{q['value'] * 1e12 if q else float('nan'):.1f} | {shp} |")
    L += ["", f"`{st['gate_cell']}` GATE vs CLK, the four corners, values in ps (setup_rising fall and "
          "hold_rising rise are quiet checks: GCLK must stay low, with an excursion limit of X % of VDD):", "",
          "| check | table | point | " + " | ".join(f"X = {x * 100:g} %" for x in STUDY_XS) + " | shipped |",
          "|---|---|---|" + "---:|" * (len(STUDY_XS) + 1)]
    gref = st["gate_pushout"][0.10]
    for key in sorted(gref):
        vals = [st["gate_pushout"][x][key]["value"] * 1e12 for x in STUDY_XS]
        tab = st["gate_shipped"].get(key[0], {}).get(f"{key[1]}_constraint")
        shp = f"{float(tab[key[2]][key[3]]) * 1e3:.1f}" if tab is not None else "-"
        L.append(f"| {key[0].split('.')[2]} | {key[1]} | ({key[2]},{key[3]}) | " +
                 " | ".join(f"{v:.1f}" for v in vals) + f" | {shp} |")
    m5, m20 = np.median(shifts[0.05]), np.median(shifts[0.20])
    L += ["", f"Median shift from X = 10 % ({st['cell']}): X = 5 % {m5:+.1f} ps, X = 20 % {m20:+.1f} ps." +
          (" Halving X costs more separation than doubling it saves: the pushout curve flattens away from the "
           "metastable point, so a small X reads its flat part and a large X sits next to the cliff."
           if abs(m5) > abs(m20) else ""), "",
          _q_only_sentence(st, ref), "",
          "## Transient step and the near-zero bound", "",
          f"The same searches (`{st['cell']}`, D setup/hold and RESET_B recovery/removal, points (0,0) and "
          f"(3,3)), both run to a {STEP_STUDY_RES * 1e12:g} ps resolution so that their difference is the "
          f"transient step's, with the table settings and with a {STEP_REF_TMAX * 1e12:g} ps maximum step as "
          "the reference:", "",
          "| check | table | point | value ps | 2 ps-step ref ps | difference ps |", "|---|---|---|---:|---:|---:|"]
    diffs = []
    for key in sorted(st["base"]):
        if key not in st["ref"]:
            continue
        a, b = st["base"][key]["value"] * 1e12, st["ref"][key]["value"] * 1e12
        diffs.append(a - b)
        L.append(f"| {key[0].split('.')[2]} | {key[1]} | ({key[2]},{key[3]}) | {a:.1f} | {b:.1f} | {a - b:+.2f} |")
    worst = max(abs(d) for d in diffs) if diffs else float("nan")
    bound = C.RESOLUTION * 1e12 + worst + STEP_STUDY_RES * 1e12
    L += ["", f"Largest step difference: {worst:.2f} ps. **Absolute bound on a value near zero: {bound:.1f} ps** "
          f"(search resolution {C.RESOLUTION * 1e12:g} ps + largest measured step difference + the study's own "
          f"{STEP_STUDY_RES * 1e12:g} ps resolution); this is the bound on our own value, not on the difference "
          "to the shipped table.", ""]
    st["bound_ps"] = bound
    return L


def _q_only_sentence(st, ref) -> str:
    import numpy as np
    d_q, e_all, e_q = [], [], []
    for key, r in ref.items():
        q = st["q_only"].get(key)
        tab = st["shipped"].get(key[0], {}).get(f"{key[1]}_constraint")
        if q is None or tab is None:
            continue
        shp = float(tab[key[2]][key[3]]) * 1e3
        a, b = r["value"] * 1e12, q["value"] * 1e12
        d_q.append(b - a)
        e_all.append(abs(a - shp))
        e_q.append(abs(b - shp))
    if not d_q:
        return ""
    return (f"The criterion judges every output (Q and Q_N). Judging Q alone moves these values by a median "
            f"{np.median(d_q):+.1f} ps (range {min(d_q):+.1f} .. {max(d_q):+.1f}); median |ours - shipped| is "
            f"{np.median(e_all):.1f} ps judging both outputs and {np.median(e_q):.1f} ps judging Q only. Both "
            "outputs are kept: a check that lets one output arrive late is not met.")


def _differences(points) -> list[str]:
    """The largest differences per (cell, check, table), and what was measured about them."""
    import numpy as np
    from ..gates import within
    groups: dict = {}
    for p in points:
        if not p.floor:
            groups.setdefault((p.cell, p.arc, p.table), []).append(p)
    rows = []
    for key, ps in groups.items():
        far = [p.err_pct for p in ps if not p.near_zero]
        if far:
            rows.append((float(np.median(np.abs(far))), key, float(np.median([p.err_ps for p in ps]))))
    rows.sort(reverse=True)
    L = ["## Largest differences and what was measured about them", "",
         "| cell | check | table | median abs % | median (ours - shipped) ps |", "|---|---|---|---:|---:|"]
    for med, key, ps in rows[:8]:
        L.append(f"| {key[0]} | {key[1]} | {key[2].split('_')[0]} | {med:.1f} | {ps:+.1f} |")
    L += ["", "- Flops: the criterion judges Q and Q_N; Q_N, with the shorter delay, reaches 10 % pushout first. "
          "The pushout study below gives the size of that choice on sg13g2_dfrbp_2 (column 'Q only')."]
    for cell in sorted({p.cell for p in points}):
        st = [p for p in points if p.cell == cell and p.category == "setup" and p.table == "rise_constraint"
              and "GATE vs CLK" in p.arc]
        ho = [p for p in points if p.cell == cell and p.category == "hold" and p.table == "rise_constraint"
              and "GATE vs CLK" in p.arc]
        if st and ho:
            hmap = {(p.i, p.j): p for p in ho}
            win = [(s.ours + hmap[(s.i, s.j)].ours - s.shipped - hmap[(s.i, s.j)].shipped) * 1e3
                   for s in st if (s.i, s.j) in hmap]
            ds, dh, dw = (np.median([p.err_ps for p in st]), np.median([p.err_ps for p in ho]), np.median(win))
            line = (f"- {cell} GATE vs CLK, GATE rising: setup differs from shipped by a median {ds:+.1f} ps, hold "
                    f"by {dh:+.1f} ps, the capture window (setup + hold) by {dw:+.1f} ps.")
            if abs(dw) < 0.5 * min(abs(ds), abs(dh)):
                line += (" The window where GATE must not move is about as wide as the shipped one but sits "
                         "earlier against the CLK pin: the enable latch closes earlier after CLK's 50 % crossing "
                         "here than in the shipped characterisation (a possible cause, not measured here: the "
                         "kit netlists carry no wiring parasitics).")
            line += " The hold side is a quiet check and does not move with X (its excursion is a cliff)."
            L.append(line)
    mp = [p for p in points if p.category == "mpw" and not p.floor and p.table == "rise_constraint"
          and p.cell.endswith("gcp_1")]
    for p in mp:
        L.append(f"- {p.cell} CLK high pulse: {p.ours * 1e3:.0f} ps against {p.shipped * 1e3:.0f} ps shipped. The "
                 "test holds GATE = 1 and asks GCLK to rise with <= 10 % pushout and reach within 10 % of VDD; "
                 "nothing inside the cell needs a longer high phase for that, so the shipped value is not "
                 "reproduced by this criterion.")
    for p in points:
        if p.category != "mpw" or p.floor or p.near_zero or within(abs(p.err_pct), BAR_MEDIAN_PCT) or p in mp:
            continue
        pin = p.arc.split(" ")[0]
        high = p.table == "rise_constraint"
        if pin in ("RESET_B", "SET_B"):
            how = ("the state holds the value the pin overrides, clock or gate idle; the output must switch "
                   "with <= 10 % pushout (from the pin's edge) and keep the new value after the release")
        elif high:
            how = "the high pulse must pass new data to the output with <= 10 % pushout and keep it"
        else:
            how = ("data change while the clock is high; the edge that ends the low pulse must capture them "
                   "with <= 10 % pushout")
        L.append(f"- {p.cell} {pin} {'high' if high else 'low'} pulse: {p.ours * 1e3:.0f} ps against "
                 f"{p.shipped * 1e3:.0f} ps shipped. Test: {how}.")
    L.append("")
    return L
