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
    from ..spice import Job, atomic_write, n_workers, ngspice_version, run_jobs

    kit = Kit.from_env()
    cs = load_corners(args.corner_file)
    h = header_for(kit)
    cells = load_cells(list(DEFAULT_CELLS), kit)
    L = ["# Foundation", "", "Made by `osprey-latch foundation-report`.", "",
         "## Kit and simulator", "",
         f"- kit: `{kit.pdk_dir}`; corner library `{kit.corner_lib.name}`, cell netlist `{kit.cell_netlist.name}`",
         f"- ngspice: `{ngspice_version().splitlines()[1] if len(ngspice_version().splitlines()) > 1 else ngspice_version()}`",
         f"- files in every cache key ({len(kit.model_closure())}): " +
         ", ".join(f"`{p.name}`" for p in kit.model_closure()),
         f"- worker processes: {n_workers()} (each ngspice run single-threaded: `set num_threads=1`)", "",
         "## Corners", "", f"From `{_rel(cs.path)}`; default set: {', '.join(cs.default)}.", "",
         "| corner | process | VDD (V) | T (C) | role | flag |", "|---|---|---:|---:|---|---|"]
    for c in cs.corners.values():
        L.append(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temperature:g} | {c.role} | {c.flag} |")
    L += ["", "## Liberty header facts", "", f"Read with liberty-parser from `{h.source}` (the kit's shipped library; header only).", "",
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
            n = n_workers()
            jobs = [make_deck(flop, arc, h, corner, kit, h.delay_slews[1], [h.delay_loads[k]]).job for k in range(n)]
            t0 = time.perf_counter()
            run_jobs(jobs[:1], kit, quiet=True)
            one = time.perf_counter() - t0
            t0 = time.perf_counter()
            run_jobs(jobs[1:] + [make_deck(flop, arc, h, corner, kit, h.delay_slews[2], [h.delay_loads[0]]).job],
                     kit, quiet=True)
            many = time.perf_counter() - t0
            t0 = time.perf_counter()
            r = run_jobs(jobs, kit, quiet=True)
            warm = time.perf_counter() - t0
            hits = sum(x["cached"] for x in r)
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
          f"- one flop deck alone: {one:.2f} s; {n} such decks side by side on {n} workers: {many:.2f} s "
          f"(no livelock: ratio {many / one:.2f})",
          f"- the same {n} decks again: {hits}/{n} cache hits, {warm:.2f} s",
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
