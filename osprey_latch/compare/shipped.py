"""Compare measured tables with the kit's shipped Liberty tables of the same
cell / arc / index (the shipped tables are read only for this comparison).

Arcs are matched on output pin, ``related_pin``, ``timing_type`` and the
``when`` condition compared as a boolean function (so ``A1&!A2`` matches
``(A1 * !A2)``).  A measured conditional arc with no shipped twin is compared
with the shipped unconditional arc of the same pins and type; the report says
how many points were matched that way.
"""
from __future__ import annotations

import functools
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import select_cell

from .. import boolean

DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# the charge capacitance (results' charge_capacitance): what the library wrote
# before the pin capacitance became a load, compared for the record, never judged
CHARGE = "charge capacitance (not written)"


@functools.lru_cache(maxsize=4)
def shipped_library(path: Path):
    return parse_liberty(Path(path).read_text())


def _cond_key(when: str | None, pins: list[str]) -> tuple | None:
    if not when:
        return None
    e = boolean.parse(when)
    vs = sorted(set(e.variables()) | set(pins))
    return tuple(vs), tuple(e.eval(dict(zip(vs, bits))) for bits in itertools.product((0, 1), repeat=len(vs)))


def _s(x) -> str | None:
    return None if x is None else str(x).strip('"')


@dataclass
class Point:
    cell: str
    category: str          # combinational/transparent, edge, clear/preset, clock-gate, transition, capacitance
    arc: str               # human label
    table: str
    i: int
    j: int
    ours: float
    shipped: float
    matched_by: str        # "when" | "unconditional" | "exact"

    @property
    def err_pct(self) -> float:
        return (self.ours - self.shipped) / self.shipped * 100.0


def _category(cell_kind: str, timing_type: str) -> str:
    if cell_kind == "clock_gate" and timing_type == "combinational":
        return "clock-gate"
    if timing_type in ("rising_edge", "falling_edge"):
        return "edge"
    if timing_type in ("clear", "preset"):
        return "clear/preset"
    return "combinational/transparent"


def shipped_timings(lib, cell_name: str):
    cell = select_cell(lib, cell_name)
    out = []
    for pin in cell.get_groups("pin"):
        pname = _s(pin.args[0])
        for t in pin.get_groups("timing"):
            tt = _s(t["timing_type"]) or "combinational"
            tabs, index = {}, {}
            for g in t.groups:
                if g.group_name in DELAY_TABLES + TRANSITION_TABLES + ("rise_constraint", "fall_constraint"):
                    tabs[g.group_name] = g.get_array("values")
                    index[g.group_name] = tuple(
                        None if g[f"index_{k}"] is None else tuple(float(x) for x in g.get_array(f"index_{k}").flatten())
                        for k in (1, 2))
            out.append(dict(pin=pname, related_pin=_s(t["related_pin"]), timing_type=tt,
                            when=_s(t["when"]), tables=tabs, index=index))
    caps = {}
    for pin in cell.get_groups("pin"):
        pname = _s(pin.args[0])
        if pin["rise_capacitance"] is not None:
            caps[pname] = {"rise_capacitance": float(pin["rise_capacitance"]),
                           "fall_capacitance": float(pin["fall_capacitance"])}
    return out, caps


def find_shipped(timings: list[dict], pin: str, related: str, timing_type: str, when: str | None,
                 pins: list[str]):
    """The shipped timing group matching an arc, and how it was matched."""
    cands = [t for t in timings if t["pin"] == pin and t["related_pin"] == related and t["timing_type"] == timing_type]
    key = _cond_key(when, pins)
    for t in cands:
        if _cond_key(t["when"], pins) == key:
            return t, ("exact" if when is None else "when")
    for t in cands:
        if t["when"] is None:
            return t, "unconditional"
    return None, None


def shipped_grid(sh: dict, table: str, slews, loads) -> tuple[tuple, tuple]:
    """The (slew, load) index of one shipped table: its own index_1/index_2
    where it overrides the template (e.g. dfrbp_2 CLK->Q uses loads up to
    0.6 pF), else the template grid."""
    i1, i2 = sh["index"].get(table, (None, None))
    return (tuple(i1) if i1 else tuple(slews)), (tuple(i2) if i2 else tuple(loads))


def compare_cell(result: dict, cell_kind: str, pins: list[str], shipped_lib_path: Path,
                 measure_at=None) -> tuple[list[Point], list[str]]:
    """Points of one cell's measured tables against the shipped tables.

    Where a shipped table has its own index (not the header template's), the
    comparison needs our values at that index: ``measure_at(arc_key, slews,
    loads)`` returns ``{(output, table): ndarray}`` measured there (the same
    measurement code, extra grid points).  Without it such tables are listed
    as not compared.
    """
    lib = shipped_library(Path(shipped_lib_path))
    timings, caps = shipped_timings(lib, result["cell"])
    points: list[Point] = []
    unmatched: list[str] = []
    cell = result["cell"]
    grid = (tuple(result["grid"]["slews"]), tuple(result["grid"]["loads"]))
    for arc in result.get("delay", []):
        for o in arc["outputs"]:
            label = f"{arc['related_pin']}->{o['output']} {o['timing_type']}" + (f" when {arc['when']}" if arc["when"] else "")
            sh, how = find_shipped(timings, o["output"], arc["related_pin"], o["timing_type"], arc["when"], pins)
            if sh is None:
                unmatched.append(f"{cell} {label}: no shipped arc")
                continue
            for table, vals in o["tables"].items():
                if table not in sh["tables"]:
                    unmatched.append(f"{cell} {label} {table}: not in the shipped arc")
                    continue
                ship = np.asarray(sh["tables"][table], float)
                sg = shipped_grid(sh, table, *grid)
                ours = np.asarray(vals, float)
                note = ""
                if sg != grid:
                    if measure_at is None:
                        unmatched.append(f"{cell} {label} {table}: shipped table has its own index {sg}")
                        continue
                    ours = np.asarray(measure_at(arc["key"], sg[0], sg[1])[(o["output"], table)], float)
                    note = " (at the shipped table's own index)"
                if ours.shape != ship.shape:
                    unmatched.append(f"{cell} {label} {table}: shape {ours.shape} vs shipped {ship.shape}")
                    continue
                cat = "transition" if table in TRANSITION_TABLES else _category(cell_kind, arc["timing_type"])
                for i, j in itertools.product(range(ours.shape[0]), range(ours.shape[1])):
                    points.append(Point(cell, cat, label + note, table, i, j, float(ours[i, j]),
                                        float(ship[i, j]), how))
    for pin, c in result.get("capacitance", {}).items():
        if pin not in caps:
            unmatched.append(f"{cell} pin {pin}: no shipped capacitance")
            continue
        for k in ("rise_capacitance", "fall_capacitance"):
            points.append(Point(cell, "capacitance", pin, k, 0, 0, c[k], caps[pin][k], "exact"))
    # the charge over a whole edge, the capacitance written before the load model:
    # shown beside the written one, not judged (the library does not hold it)
    for pin, c in result.get("charge_capacitance", {}).items():
        if pin in caps:
            for k in ("rise_capacitance", "fall_capacitance"):
                points.append(Point(cell, CHARGE, pin, k, 0, 0, c[k], caps[pin][k], "exact"))
    return points, unmatched


def gate_errors(points: list[Point]) -> dict:
    """arc type -> signed errors (%): the input of :func:`osprey_latch.gates.median_arc_types`
    (every type the library writes; not the charge capacitance)."""
    out: dict = {}
    for p in points:
        if p.category != CHARGE:
            out.setdefault(p.category, []).append(p.err_pct)
    return out


def summarise(points: list[Point]) -> list[dict]:
    cats: dict[str, list[float]] = {}
    for p in points:
        cats.setdefault(p.category, []).append(p.err_pct)
    rows = []
    for cat in ("combinational/transparent", "edge", "clear/preset", "clock-gate", "transition", "capacitance",
                CHARGE):
        if cat not in cats:
            continue
        e = np.array(cats[cat])
        a = np.abs(e)
        rows.append(dict(category=cat, count=len(e), median_abs=float(np.median(a)),
                         p90_abs=float(np.percentile(a, 90)), worst=float(e[np.argmax(a)]),
                         median_signed=float(np.median(e))))
    return rows
