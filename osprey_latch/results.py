"""Measured tables of one cell at one corner, as JSON (Liberty units: ns, pF).

``build/results/<corner>/<cell>.json``::

    {"cell": ..., "corner": {...}, "grid": {"slews": [...], "loads": [...],
     "constraint_slews": [...], "mpw_slews": [...]},
     "delay": [{"key", "related_pin", "timing_type", "when", "sdf_cond", "hold",
                "outputs": [{"output", "timing_type", "timing_sense",
                             "tables": {"cell_rise": [[...]], "rise_transition": ...}}]}],
     "capacitance": {pin: {"rise_capacitance", "fall_capacitance", "capacitance", ...}},
     "constraints": [{"pin", "related_pin", "timing_type", "when", "sdf_cond",
                      "rise_constraint": [[4x4]] | null, "fall_constraint": [[4x4]] | null}],
     "mpw": [{"pin", "related_pin", "timing_type": "min_pulse_width",
              "rise_constraint": [4] | null, "fall_constraint": [4] | null}],
     "runs": {...}}

Constraint tables follow the shipped ``CONSTRAINT_4x4`` template: rows
(index_1) are the constrained pin's transition, columns (index_2) the related
pin's transition.  ``rise_constraint`` is for the constrained pin rising.
For ``min_pulse_width``, ``rise_constraint`` is the shortest high pulse and
``fall_constraint`` the shortest low pulse, indexed by the pin's transition
(``mpw_CONSTRAINT_4x4``).
"""
from __future__ import annotations

import json
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .corners import Corner
from .spice import atomic_write, project_dir


def results_dir() -> Path:
    return project_dir() / "results"


def result_path(corner: str, cell: str, base: Path | None = None) -> Path:
    return (base or results_dir()) / corner / f"{cell}.json"


def pin_capacitance(corner: str, cell: str, pin: str, base: Path | None = None) -> dict[bool, float]:
    """A measured input pin's capacitance (Liberty units) by edge: {True: rise, False: fall}."""
    c = load(result_path(corner, cell, base))["capacitance"][pin]
    return {True: c["rise_capacitance"], False: c["fall_capacitance"]}


def charge_capacitance(corner: str, cell: str, pin: str, base: Path | None = None) -> dict[bool, float]:
    """An input pin's charge over a whole edge (Liberty units; the capacitance
    written before the load model, kept for comparison) by edge."""
    c = load(result_path(corner, cell, base))["charge_capacitance"][pin]
    return {True: c["rise_capacitance"], False: c["fall_capacitance"]}


def _plain(x):
    if isinstance(x, np.ndarray):
        return [_plain(v) for v in x.tolist()]
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if isinstance(x, dict):
        return {str(k): _plain(v) for k, v in x.items()}
    if isinstance(x, (np.floating,)):
        return float(x)
    if isinstance(x, float) and x != x:
        raise ValueError("NaN in a result table: a point was not measured")
    return x


def corner_dict(c: Corner) -> dict:
    d = asdict(c)
    d["extrapolated"] = c.extrapolated
    return d


def dumps(data: dict) -> str:
    """The JSON text of a results record (ValueError on a point not measured)."""
    return json.dumps(_plain(data), indent=1)


def save(data: dict, path: Path) -> None:
    atomic_write(path, dumps(data))


def load(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no measured results (run `osprey-latch characterise` first)") from None
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not a results file: {e}") from None
