"""Characterise cells at corners: delay/transition tables, pin capacitance and
(when asked) timing checks; one results file per cell x corner."""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

from . import results
from .cells import Cell, load_cells
from .corners import Corner
from .header import HeaderFacts, header_for
from .kit import Kit
from .measure.capacitance import CapStep
from .measure.pincap import PinCapStep
from .measure.delay import delay_steps
from .spice import RunStats, atomic_write, check_work_folders, writable_folder
from .steps import run_steps

# "charge-capacitance": the charge capacitance alone (the SDF test cases' small
# libraries, osprey_latch.gate_counter); "capacitance" measures it too
WHAT = ("delay", "capacitance", "constraints", "charge-capacitance")


def _unknown_what(what) -> str | None:
    """What is wrong with the measurement names ``what`` (words not in WHAT),
    with the allowed ones; None when all are known."""
    bad = [w for w in what if w not in WHAT]
    return f"unknown measurement {', '.join(repr(w) for w in bad)} (allowed: {', '.join(WHAT)})" if bad else None


def parse_what(text: str) -> tuple[str, ...]:
    """The measurements a comma-separated ``--what`` names; one ValueError
    naming the unknown words and the allowed ones."""
    what = tuple(w.strip() for w in text.split(",") if w.strip())
    why = _unknown_what(what) or (None if what else f"names no measurement (allowed: {', '.join(WHAT)})")
    if why:
        raise ValueError(f"--what {text!r}: {why}")
    return what


def _log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def characterise(cells: list[Cell], corners: list[Corner], kit: Kit, what=WHAT,
                 out_dir: Path | None = None, h: HeaderFacts | None = None, netlist=None,
                 stats: RunStats | None = None, quiet: bool = False) -> list[Path]:
    why = _unknown_what(what)
    if why:
        raise ValueError(why)
    check_work_folders()        # the run folders and cache, and where the results go, before any run
    for corner in corners:
        writable_folder(results.result_path(corner.name, "-", out_dir).parent, "results folder")
    h = h or header_for(kit)
    stats = stats if stats is not None else RunStats()
    work = []
    steps = []
    n_arcs = n_points = 0
    for corner in corners:
        if corner.extrapolated:
            _log(f"[characterise] corner {corner.describe()}")
        for cell in cells:
            rec = {"cell": cell.name, "corner": results.corner_dict(corner),
                   "header": str(h.source),
                   "grid": {"slews": list(h.delay_slews), "loads": list(h.delay_loads),
                            "constraint_slews": list(h.constraint_slews), "mpw_slews": list(h.mpw_slews)},
                   "delay_tables": {}, "capacitance": {}, "charge_capacitance": {}}
            if "delay" in what:
                steps += delay_steps(cell, cell.delay_arcs, h, corner, kit, rec["delay_tables"], netlist=netlist)
                n_arcs += sum(len(a.outputs) for a in cell.delay_arcs)
                n_points += sum(len(a.outputs) for a in cell.delay_arcs) * len(h.delay_slews) * len(h.delay_loads)
            if "capacitance" in what:
                # the Liberty value (a load that reproduces real delays) and, for
                # comparison, the charge over a whole edge (written before the load model)
                steps.append(PinCapStep(cell, h, corner, kit, rec["capacitance"], netlist))
                steps.append(CapStep(cell, h, corner, kit, rec["charge_capacitance"], netlist))
            elif "charge-capacitance" in what:
                steps.append(CapStep(cell, h, corner, kit, rec["charge_capacitance"], netlist))
            if "constraints" in what:
                from .measure.constraint import constraint_steps
                rec["constraint_results"] = {}
                steps += constraint_steps(cell, h, corner, kit, rec["constraint_results"], netlist=netlist)
            work.append((cell, corner, rec))
    if not quiet:
        _log(f"[characterise] {len(cells)} cell(s) x {len(corners)} corner(s): {n_arcs} delay arcs, "
             f"{n_points} delay points, {len(steps)} measurement steps")
    t0 = time.perf_counter()
    from .cost import cache_is_empty
    from .spice import cache_dir
    cold = cache_is_empty(cache_dir())
    label = "characterise"
    if len(cells) * len(corners) <= 2:     # a make build of one cell: name it in the progress lines
        label += " " + " ".join(f"{c.name.removeprefix('sg13g2_')}@{k.name}" for k in corners for c in cells)
    run_steps(steps, kit, label=label, stats=stats, quiet=quiet)
    texts = []          # every record complete before any results file is replaced
    for cell, corner, rec in work:
        rec["delay"] = _delay_records(cell, rec.pop("delay_tables"))
        if "constraint_results" in rec:
            from .measure.constraint import constraint_records
            rec["constraints"], rec["mpw"] = constraint_records(cell, rec.pop("constraint_results"))
        rec["runs"] = {"total": stats.total, "cached": stats.cached, "ran": stats.ran}
        p = results.result_path(corner.name, cell.name, out_dir)
        try:
            texts.append((p, results.dumps(rec)))
        except ValueError as e:
            raise ValueError(f"{p}: {e} (no results file written)") from None
    paths = []
    for p, text in texts:
        atomic_write(p, text)
        paths.append(p)
    if os.environ.get("OSPREY_COST"):        # the cost accounting (osprey_latch.cost; cost-report)
        from .cost import summary, write_summary
        from .spice import n_workers
        write_summary(Path(os.environ["OSPREY_COST"]),
                      summary(stats, n_workers(), time.perf_counter() - t0, cold))
    if not quiet:
        _log(f"[characterise] done: {stats.ran} ngspice runs, {stats.cached} cache hits, "
             f"{time.perf_counter() - t0:.1f} s")
    return paths


def _delay_records(cell: Cell, tables: dict) -> list[dict]:
    out = []
    for arc in cell.delay_arcs:
        t = tables.get(arc.key)
        if t is None:
            continue
        outs = []
        for o in arc.outputs:
            tabs = {}
            for table in o.tables:
                trans = "rise_transition" if table == "cell_rise" else "fall_transition"
                tabs[table] = t[(o.output, table)]
                tabs[trans] = t[(o.output, trans)]
            outs.append({"output": o.output, "timing_type": o.timing_type,
                         "timing_sense": o.timing_sense, "tables": tabs})
        out.append({"key": arc.key, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                    "when": arc.when, "sdf_cond": arc.sdf_cond, "hold": arc.hold, "outputs": outs})
    return out
