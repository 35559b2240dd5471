"""Compare measured timing-check tables (setup, hold, recovery, removal,
min_pulse_width) with the kit's shipped tables of the same cell, pins,
timing type and index (the shipped tables are read only for this).

Relative error is meaningless near zero, so a point whose shipped value is
within ``NEAR_ZERO_NS`` of zero is compared by its absolute difference (ps)
instead.  Pulse-width points where the search stopped at the full-ramp floor
(the shortest pulse of that slew already passes) are counted apart: their
value is the ramp time, not a measured limit.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .shipped import find_shipped, shipped_library, shipped_timings

from ..gates import shipped_near_zero
from ..spec import SHIPPED_NEAR_ZERO_NS as NEAR_ZERO_NS   # |shipped| below 50 ps: compare in ps, not in %
CATEGORIES = ("setup", "hold", "recovery", "removal", "mpw")


def category(timing_type: str) -> str:
    if timing_type == "min_pulse_width":
        return "mpw"
    return timing_type.split("_")[0]


@dataclass
class CPoint:
    cell: str
    category: str
    arc: str
    table: str
    i: int
    j: int
    ours: float            # ns
    shipped: float         # ns
    matched_by: str
    floor: bool = False    # mpw at the full-ramp floor
    runs: int = 0

    @property
    def near_zero(self) -> bool:
        return shipped_near_zero(self.shipped)

    @property
    def err_pct(self) -> float:
        return (self.ours - self.shipped) / self.shipped * 100.0

    @property
    def err_ps(self) -> float:
        return (self.ours - self.shipped) * 1e3


def compare_cell(result: dict, pins: list[str], shipped_lib_path: Path) -> tuple[list[CPoint], list[str]]:
    lib = shipped_library(Path(shipped_lib_path))
    timings, _ = shipped_timings(lib, result["cell"])
    cell = result["cell"]
    points, unmatched = [], []
    for rec in list(result.get("constraints", [])) + list(result.get("mpw", [])):
        label = f"{rec['pin']} vs {rec['related_pin']} {rec['timing_type']}" + \
            (f" when {rec['when']}" if rec.get("when") else "")
        sh, how = find_shipped(timings, rec["pin"], rec["related_pin"], rec["timing_type"], rec.get("when"), pins)
        for table in ("rise_constraint", "fall_constraint"):
            vals = rec.get(table)
            if vals is None:
                continue
            if sh is None or table not in sh["tables"]:
                unmatched.append(f"{cell} {label} {table}: no shipped table")
                continue
            ours = np.atleast_2d(np.asarray(vals, float))
            ship = np.atleast_2d(np.asarray(sh["tables"][table], float))
            if ours.shape != ship.shape:
                unmatched.append(f"{cell} {label} {table}: shape {ours.shape} vs shipped {ship.shape}")
                continue
            search = (rec.get("search") or {}).get(table, {})
            runs = np.atleast_2d(np.asarray(search.get("runs", np.zeros(ours.shape)), int))
            floor = np.atleast_2d(np.asarray(search.get("floor", np.zeros(ours.shape, bool)), bool))
            for i, j in itertools.product(range(ours.shape[0]), range(ours.shape[1])):
                points.append(CPoint(cell, category(rec["timing_type"]), label, table, i, j,
                                     float(ours[i, j]), float(ship[i, j]), how,
                                     bool(floor[i, j]), int(runs[i, j])))
    return points, unmatched


def gate_values(points: list[CPoint]) -> dict:
    """check type -> (measured ns, shipped ns) of every point not at the
    full-ramp floor: the input of :func:`osprey_latch.gates.median_check_types`."""
    out: dict = {}
    for p in points:
        if not p.floor:
            out.setdefault(p.category, []).append((p.ours, p.shipped))
    return out


def summarise(points: list[CPoint]) -> list[dict]:
    rows = []
    for cat in CATEGORIES:
        ps = [p for p in points if p.category == cat and not p.floor]
        if not ps and not any(p.category == cat for p in points):
            continue
        far = np.array([p.err_pct for p in ps if not p.near_zero])
        near = np.array([p.err_ps for p in ps if p.near_zero])
        row = dict(category=cat, count=len(ps), n_far=len(far), n_near=len(near),
                   n_floor=sum(1 for p in points if p.category == cat and p.floor))
        if len(far):
            a = np.abs(far)
            row.update(median_abs=float(np.median(a)), p90_abs=float(np.percentile(a, 90)),
                       worst=float(far[np.argmax(a)]), median_signed=float(np.median(far)))
        if len(near):
            a = np.abs(near)
            row.update(near_median_ps=float(np.median(a)), near_p90_ps=float(np.percentile(a, 90)),
                       near_worst_ps=float(near[np.argmax(a)]))
        rows.append(row)
    return rows
