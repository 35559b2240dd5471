"""Shared inputs of the Liberty tests: results in tests/cases/results (measured
by this project's ngspice runs, rounded to 7 digits), optionally with the
hand-made constraint records of tests/cases/constraints_handmade.json."""
from __future__ import annotations

import json
from pathlib import Path

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"
RESULTS = CASES / "results" / CORNER
HANDMADE = CASES / "constraints_handmade.json"


def case_cells() -> list[str]:
    return sorted(p.stem for p in RESULTS.glob("*.json"))


def results_copy(dest: Path, constraints: bool = False, corner: str = CORNER) -> Path:
    """Copy the case results into ``dest/<corner>/``; with ``constraints`` add
    the hand-made constraint and mpw records."""
    over = json.loads(HANDMADE.read_text()) if constraints else {}
    out = dest / corner
    out.mkdir(parents=True, exist_ok=True)
    for f in RESULTS.glob("*.json"):
        d = json.loads(f.read_text())
        d.update(over.get(f.stem, {}))
        (out / f.name).write_text(json.dumps(d))
    return out


def load_case(cell: str) -> dict:
    return json.loads((RESULTS / f"{cell}.json").read_text())
