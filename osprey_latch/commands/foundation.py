"""reports/foundation.md: the kit, corners, header facts, cells, and measured
facts about the run machinery (cache, concurrency, ramp slews)."""
from __future__ import annotations

import os
import tempfile
import time
from pathlib import Path

NAME = "foundation-report"
HELP = "check the kit, corner file, header facts and run machinery; write reports/foundation.md"


def _rel(path) -> str:
    from pathlib import Path
    try:
        return str(Path(path).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def add_arguments(p):
    p.add_argument("--reports", default="reports")
    p.add_argument("--corner-file", default=None)


def run(args) -> int:
    from ..cells import DEFAULT_CELLS, SEQUENTIAL, load_cells
    from ..corners import load_corners
    from ..header import header_for
    from ..kit import Kit
    from ..measure import stimulus as st
    from ..measure.delay import make_deck
    from ..circuit import tran_spec
    from ..spice import (POINTS_BASE, POINTS_PER_SPAN, Job, RunStats, atomic_write, machine, n_workers,
                         ngspice_version, point_limit, run_jobs)

    kit = Kit.from_env()
    cs = load_corners(args.corner_file)
    h = header_for(kit)
    cells = load_cells(list(DEFAULT_CELLS), kit)
    L = ["# Foundation", "", "Made by `osprey-latch foundation-report`.", "",
         "## Kit and simulator", "",
         f"- kit: `{kit.shown(kit.pdk_dir)}`; corner library `{kit.corner_lib.name}`, cell netlist `{kit.cell_netlist.name}`",
         f"- ngspice: `{ngspice_version().splitlines()[1] if len(ngspice_version().splitlines()) > 1 else ngspice_version()}`",
         f"- files in every cache key ({len(kit.model_closure())}): " +
         ", ".join(f"`{p.name}`" for p in kit.model_closure()),
         f"- worker processes: {n_workers()} (each ngspice run single-threaded: `set num_threads=1`)", "",
         "## Corners", "", f"From `{_rel(cs.path)}`; default set: {', '.join(cs.default)}.", "",
         "| corner | process | VDD (V) | T (C) | role | flag |", "|---|---|---:|---:|---|---|"]
    for c in cs.corners.values():
        L.append(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temperature:g} | {c.role} | {c.flag} |")
    L += ["", "## Liberty header facts", "", f"Read with liberty-parser from `{kit.shown(h.source)}` (the kit's shipped library; header only).", "",
          f"- units: time {h.unit_text['time_unit']}, capacitance {h.unit_text['capacitive_load_unit'][0]:g} "
          f"{h.unit_text['capacitive_load_unit'][1]}, voltage {h.unit_text['voltage_unit']}, current {h.unit_text['current_unit']}",
          f"- delay thresholds: input {h.input_threshold_pct_rise:g}/{h.input_threshold_pct_fall:g} %, "
          f"output {h.output_threshold_pct_rise:g}/{h.output_threshold_pct_fall:g} % (rise/fall)",
          f"- slew thresholds: {h.slew_lower_threshold_pct_rise:g}-{h.slew_upper_threshold_pct_rise:g} % rise, "
          f"{h.slew_lower_threshold_pct_fall:g}-{h.slew_upper_threshold_pct_fall:g} % fall; "
          f"slew_derate_from_library {h.slew_derate_from_library:g}"]
    for t in h.templates.values():
        L.append(f"- `{t.name}`: " + "; ".join(f"{v} = {list(ix)}" for v, ix in zip(t.variables, t.index)))
    L += ["", "## Cells", "", "Each description confirmed against `sg13g2_stdcell.celllist` and the `.subckt` pin order.", "",
          "| cell | kind | pins (.subckt order) | delay arcs |", "|---|---|---|---:|"]
    for c in cells:
        L.append(f"| {c.name}{' (target)' if c.name in SEQUENTIAL else ''} | {c.kind} | {' '.join(c.spice_pins)} | "
                 f"{sum(len(a.outputs) for a in c.delay_arcs)} |")

    # --- measured facts about the machinery, on a private cache -----------------
    corner = cs["typ_1p20V_25C"] if "typ_1p20V_25C" in cs.corners else next(iter(cs.corners.values()))
    old = os.environ.get("OSPREY_CACHE")
    with tempfile.TemporaryDirectory(prefix="osprey-foundation-") as tmp:
        os.environ["OSPREY_CACHE"] = tmp
        try:
            flop = next(c for c in cells if c.name == "sg13g2_dfrbp_2")
            arc = flop.delay_arcs[0]
            n = _cores()
            # distinct decks (none a cache hit); a flop deck long enough to dominate start-up
            jobs = [make_deck(flop, arc, h, corner, kit, h.delay_slews[1 + k // len(h.delay_loads)],
                              [h.delay_loads[k % len(h.delay_loads)]]).job for k in range(n + 1)]
            load_before = os.getloadavg()
            t0 = time.perf_counter()
            alone = run_jobs(jobs[:1], kit, quiet=True, n_jobs=1)[0]
            one = time.perf_counter() - t0
            t0 = time.perf_counter()
            side = run_jobs(jobs[1:], kit, quiet=True, n_jobs=n)
            many = time.perf_counter() - t0
            load_after = os.getloadavg()
            per_run = sorted(r["elapsed"] for r in side)
            t0 = time.perf_counter()
            r = run_jobs(jobs[1:], kit, quiet=True, n_jobs=n)
            warm = time.perf_counter() - t0
            hits = sum(x["cached"] for x in r)
            # time points of these decks against their bounds
            pstats = RunStats()
            pjobs = [make_deck(flop, arc, h, corner, kit, h.delay_slews[-1], [h.delay_loads[-1]]).job,
                     make_deck(flop, arc, h, corner, kit, h.delay_slews[0], [h.delay_loads[0]], tmax=1e-12).job]
            run_jobs(pjobs, kit, quiet=True, n_jobs=1, stats=pstats)
            counted = [(jobs[0].name, alone["points"], tran_spec(jobs[0].deck))]
            counted += [(name, pts, tran_spec(j.deck)) for j, (name, pts, _s, _m) in zip(pjobs, pstats.points)]
            side_points = sorted(x["points"] for x in side)
            # ramp slews measured on the input node
            inv = next(c for c in cells if c.name == "sg13g2_inv_1")
            rows = []
            for slew in h.delay_slews:
                tl = st.Timeline({"A": 0})
                tl.drive("A", 200e-12, 1, h.ramp_time(slew))
                lo, hi = st.slew_levels(h, corner.vdd, True)
                meas = [dict(kind="delay", name="ramp", trig="in_a", trig_val=lo, trig_dir="RISE",
                             targ="in_a", targ_val=hi, targ_dir="RISE", td=0.0)]
                plan = st.DeckPlan(tl, [{"Y": 1e-15}], meas, 300e-12 + h.ramp_time(slew))
                deck = st.build_deck(f"ramp {slew}", inv, corner, kit, plan)
                m = run_jobs([Job(f"ramp{slew}", deck.render(), ("ramp",))], kit, quiet=True)[0]["measures"]
                rows.append((slew, h.slew_from_threshold_time(m["ramp"])))
        finally:
            if old is None:
                os.environ.pop("OSPREY_CACHE", None)
            else:
                os.environ["OSPREY_CACHE"] = old
    L += ["", "## Run machinery (measured now, on an empty private cache)", "",
          f"Machine: {machine()}; {n} cores usable by this process; load average "
          f"{load_before[0]:.1f} before, {load_after[0]:.1f} after the runs (other work on the machine "
          "slows these figures).", "",
          f"- one `dfrbp_2` delay deck alone, in this process: {one:.2f} s wall ({alone['elapsed']:.2f} s ngspice)",
          f"- {n} such decks side by side on {n} workers (one per core, each run single-threaded): {many:.2f} s "
          f"wall, pool start included; ngspice time per run {per_run[0]:.2f}-{per_run[-1]:.2f} s "
          f"(median {per_run[len(per_run) // 2]:.2f} s, {per_run[len(per_run) // 2] / alone['elapsed']:.2f} x "
          "the run alone; two spinning threads per run livelocked four such runs on four cores for minutes)",
          f"- the same {n} decks again: {hits}/{n} cache hits, {warm:.2f} s",
          f"- time points of the {n} side-by-side decks: {side_points[0]}-{side_points[-1]}",
          "", "Time points each transient accepted against its bound (`osprey_latch/spice.py` "
          f"`point_limit`: {POINTS_PER_SPAN} x (stop / max step) + {POINTS_BASE}; a run past it stops "
          "with an error naming the deck):", "",
          "| deck | stop (ns) | max step (ps) | time points | bound | points / bound |",
          "|---|---:|---:|---:|---:|---:|"]
    for name, pts, spec in counted:
        lim = point_limit(spec)
        L.append(f"| `{name}` | {spec.stop * 1e9:.4g} | {spec.max_step * 1e12:g} | {pts} | {lim} | "
                 f"{pts / lim:.3f} |")
    L += [
          "", "Input ramps: 20-80 % time measured by ngspice on the input node vs the grid slew:", "",
          "| grid slew (ns) | measured (ns) | error % |", "|---:|---:|---:|"]
    for slew, meas in rows:
        L.append(f"| {slew:g} | {meas:.5g} | {(meas - slew) / slew * 100:+.3f} |")
    out = Path(args.reports)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "foundation.md"
    atomic_write(path, "\n".join(L) + "\n")
    print(path)
    return 0
