"""reports/specification.md: every item of the specification, its status,
its proof or the rows of the list of figures not yet met that stand for it."""
from __future__ import annotations

import sys
from pathlib import Path

NAME = "spec-report"
HELP = "write reports/specification.md: every item of the specification with its proof or its rows of UNMET.toml"


def add_arguments(p):
    p.add_argument("--reports", default="reports")


def run(args) -> int:
    from .. import catalogue, unmet
    from ..spice import atomic_write
    items, rows = catalogue.load(), unmet.load()
    path = Path(args.reports) / "specification.md"
    atomic_write(path, catalogue.render(items, rows))
    print(path)
    problems = catalogue.check_all()
    for p in problems:
        print(f"osprey-latch spec-report: {p}", file=sys.stderr)
    return 1 if problems else 0
