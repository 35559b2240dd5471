"""Validate a written Liberty against direct ngspice runs off the grid.

Points are drawn from a seeded RNG (the seed is derived from corner, cell, arc
and output names, so every run draws the same points), log-uniform inside the
grid's range and at least ``GRID_GAP`` (relative) away from every grid line in
both dimensions; they are never used for any table.  Each point is one
ngspice deck (the same set-up as the tables: :class:`measure.delay.DelayStep`
with a single slew and load, re-run with longer phases if not settled), and OpenSTA is asked for the same arc at the
same input transition and load (:mod:`compare.sta_query`).
"""
from __future__ import annotations

import tempfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import Cell, DelayArc
from ..corners import Corner
from ..header import HeaderFacts
from ..kit import Kit
from ..measure.delay import DelayStep
from ..steps import run_steps
from .sta_query import Query, library_units, run_queries, single_arc_library, unit_name

POINTS_PER_ARC = 8
GRID_GAP = 0.03          # 3 % away from any grid value, in both dimensions


def seed_for(*names: str) -> int:
    return zlib.crc32("/".join(names).encode())


def offgrid_points(rng: np.random.Generator, slews, loads, n: int) -> list[tuple[float, float]]:
    """``n`` (slew, load) points, log-uniform inside the grid, off every grid line."""
    out = []
    lo_s, hi_s, lo_l, hi_l = min(slews), max(slews), min(loads), max(loads)

    def off(v, grid):
        return all(abs(v - g) / g > GRID_GAP for g in grid)

    while len(out) < n:
        s = float(np.exp(rng.uniform(np.log(lo_s), np.log(hi_s))))
        l = float(np.exp(rng.uniform(np.log(lo_l), np.log(hi_l))))
        if off(s, slews) and off(l, loads):
            out.append((round(s, 5), round(l, 6)))
    return out


@dataclass
class Row:
    corner: str
    cell: str
    arc: str
    output: str
    table: str            # cell_rise / cell_fall / rise_transition / fall_transition
    slew: float
    load: float
    spice: float
    liberty: float

    @property
    def err_pct(self) -> float:
        return (self.liberty - self.spice) / self.spice * 100.0


def validate_delays(cells: list[Cell], corner: Corner, kit: Kit, h: HeaderFacts, lib_path: Path,
                    n_points: int = POINTS_PER_ARC, label: str = "validate", select=None,
                    points: list | None = None, stats=None) -> list[Row]:
    """``select(cell, arc)`` limits the arcs (default: all); ``points`` replaces
    the seeded off-grid draw with these (slew, load) pairs for every arc.

    Slews and loads are given to OpenSTA in the header's units (set_cmd_units)
    and its answers are read in the units the library declares, so a library
    whose unit declaration does not match its numbers is compared at the
    physical point and shows the factor."""
    from ..liberty.writer import read_library
    lib_group = read_library(lib_path)
    lib_time, _lib_cap = library_units(lib_group)
    to_header = lib_time / h.time_unit       # report_dcalc prints in the library's declared time unit
    cmd_units = {"time": unit_name(h.time_unit, "time"), "capacitance": unit_name(h.cap_unit, "cap")}
    min_load = min(h.delay_loads)
    plan = []     # (cell, arc, point, deck)
    for cell in cells:
        for arc in cell.delay_arcs:
            if select is not None and not select(cell, arc):
                continue
            rng = np.random.default_rng(seed_for(corner.name, cell.name, arc.key))
            pts = points if points is not None else offgrid_points(rng, h.delay_slews, h.delay_loads, n_points)
            for k, (s, l) in enumerate(pts):
                # the tables' own step: a deck whose output has not settled is
                # re-run with longer phases (measure.delay.DelayStep)
                plan.append((cell, arc, k, s, l, DelayStep(cell, arc, h, corner, kit, [s], [l], 0, {})))
    run_steps([p[-1] for p in plan], kit, label=f"{label} {corner.name}", stats=stats,
              quiet=stats is not None)
    spice_vals = {(cell.name, arc.key, k): {key: [float(v[0, 0])] for key, v in step.sink.items()}
                  for (cell, arc, k, s, l, step) in plan}

    rows: list[Row] = []
    with tempfile.TemporaryDirectory(prefix="osprey-validate-") as tmp:
        for cell in cells:
            for arc in cell.delay_arcs:
                if select is not None and not select(cell, arc):
                    continue
                for o in arc.outputs:
                    def keep(t, arc=arc, o=o):
                        w = t["when"]
                        tt = str(t["timing_type"] or "combinational").strip('"')
                        return (None if w is None else str(w).strip('"')) == arc.when and tt == o.timing_type
                    one = Path(tmp) / f"{cell.name}_{arc.key}_{o.output}.lib"
                    one.write_text(single_arc_library(lib_group, cell.name, o.output, arc.related_pin, keep))
                    queries, meta = [], {}
                    for (cc, aa, kk, s, l, dd) in (p for p in plan if p[0] is cell and p[1] is arc):
                        tag = f"{arc.key}|{o.output}|{kk}"
                        loads = {p: (l if p == o.output else min_load) for p in cell.outputs}
                        queries.append(Query(tag, arc.related_pin, o.output, {arc.related_pin: s}, loads))
                        meta[tag] = (kk, s, l)
                    answers = run_queries(cell, one, queries, cmd_units)
                    for tag, (kk, s, l) in meta.items():
                        blocks = answers[tag]
                        if len(blocks) != 1:
                            raise ValueError(f"{lib_path}: {cell.name} {arc.related_pin}->{o.output} "
                                             f"{o.timing_type} when={arc.when}: OpenSTA shows {len(blocks)} arc sets "
                                             "in the one-arc view (expected 1)")
                        edges = blocks[0]["edges"]
                        sv = spice_vals[(cell.name, arc.key, kk)]
                        for table in o.tables:
                            rise = table == "cell_rise"
                            trans = "rise_transition" if rise else "fall_transition"
                            e = next((v for (fr, tr), v in edges.items() if tr == rise), None)
                            if e is None or "Delay" not in e:
                                raise ValueError(f"OpenSTA gave no {'rise' if rise else 'fall'} delay for "
                                                 f"{cell.name} {tag}")
                            rows.append(Row(corner.name, cell.name, arc.key, o.output, table, s, l,
                                            sv[(o.output, table)][0], e["Delay"] * to_header))
                            rows.append(Row(corner.name, cell.name, arc.key, o.output, trans, s, l,
                                            sv[(o.output, trans)][0], e["Slew"] * to_header))
    return rows
