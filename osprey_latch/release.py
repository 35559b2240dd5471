"""``make release``: a release is tagged only when three checks pass, and a
refusal says which check refused and why.

* **the list of unmet figures** (``UNMET.toml``) is empty;
* **the figures check**: every figure the committed reports (and the README's
  CI time) state against a bar agrees with the list -- no miss unlisted, no
  listed figure met, every listed value equal to its report and written in
  its row's text, no report marking a miss the list does not name
  (:mod:`osprey_latch.figures`);
* **the catalogue check**: every item of the specification has its proof or
  its rows, every named proof exists, and the items are the specification's
  (:mod:`osprey_latch.catalogue`).

An emptied list alone does not make a release: the reports would still mark
their misses, and the catalogue would name rows that are gone.

Standard library only (``python3 -m osprey_latch.release``), like the list.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import catalogue, figures, unmet


def checks(base: Path | None = None) -> list[tuple[str, list[str]]]:
    """(check name, problems) for each of the three checks on the checkout
    ``base`` (default: this one); a check passes when its problems are empty."""
    base = Path(base) if base else catalogue.root()
    try:
        rows = unmet.load(base / unmet.FILE_NAME)
    except unmet.UnmetListError as e:
        return [("list of unmet figures", [str(e)]), ("figures check", ["the list could not be read"]),
                ("catalogue check", ["the list could not be read"])]
    listed = [f"{len(rows)} figure(s) not yet met ({unmet.FILE_NAME}): " + ", ".join(r.id for r in rows)] if rows else []
    try:
        reports = base / "reports"
        fig = figures.check_list(figures.all_figures(reports), rows) + figures.unexplained_misses(reports, rows)
    except figures.FigureError as e:
        fig = [str(e)]
    return [("list of unmet figures", listed), ("figures check", fig), ("catalogue check", catalogue.check_all(base))]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m osprey_latch.release",
                                 description="refuse a release unless the list of unmet figures is empty and the "
                                             "figures and catalogue checks pass")
    ap.add_argument("--root", default=None, help="the checkout to check (default: this one)")
    args = ap.parse_args(argv)
    base = Path(args.root) if args.root else None
    try:
        print(unmet.render(path=(base / unmet.FILE_NAME) if base else None), end="")
    except unmet.UnmetListError:
        pass                                  # said by the list check below
    refused = [(name, problems) for name, problems in checks(base) if problems]
    for name, problems in refused:
        print(f"release refused by the {name}: {len(problems)} problem(s)", file=sys.stderr)
        for p in problems:
            print(f"  - {p}", file=sys.stderr)
    if not refused:
        print("release: the list is empty, the figures and the catalogue checks pass")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
