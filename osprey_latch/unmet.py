"""The one list of figures not yet met: ``UNMET.toml`` at the top of the repository.

One ``[[figure]]`` table per figure the project reports (or the osprey-latch
specification asks for) and does not meet yet, and per item of the
specification not yet built: what it is, its bar, the value measured now, the
report that shows it and the command that re-measures it.  CI prints the list
at the start and at the end of every run (``.ci/run``), also when it is empty;
``make release`` refuses while it holds a row (:mod:`osprey_latch.release`).

Kept apart from everything else so the list can be printed before anything is
installed (``python3 -m osprey_latch.unmet``: standard library only).

Two kinds of rows:

* a figure read from a committed report (``report`` names it): the test
  ``tests/test_unmet.py`` reads the report again (``osprey_latch.figures``)
  and fails when the figure is met (the row must go) or when its ``values``
  differ from the report's;
* a figure a CI test asserts (``test`` names it): that test carries the
  row's mark (``tests/unmet.py``), fails the run the moment it passes, and
  compares the row's ``values`` with what it measures.

A figure nothing measures yet says so (``measured = "none yet"``) and names
the issue that will measure it.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tomlfile

FILE_NAME = "UNMET.toml"
KEYS = {"id", "what", "bar", "measured", "values", "report", "command", "test", "issue"}
REQUIRED = ("id", "what", "bar", "measured", "command")


class UnmetListError(ValueError):
    """A malformed list of unmet figures; the message names the file and the row."""


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    bar: str
    measured: str
    command: str
    report: str = ""          # committed report that shows the figure ("" when none yet)
    test: str = ""            # CI test that asserts the bar and carries this row's mark
    issue: int | None = None  # the issue that will meet it
    values: dict = field(default_factory=dict)   # the report's figure, compared by tests/test_unmet.py


def default_path() -> Path:
    return Path(__file__).resolve().parents[1] / FILE_NAME


def load(path: Path | str | None = None) -> list[Row]:
    path = Path(path) if path else default_path()
    data = tomlfile.read(path, UnmetListError, "the list of unmet figures is missing")
    unknown_top = set(data) - {"figure"}
    if unknown_top:
        raise UnmetListError(f"{path}: unknown key {sorted(unknown_top)[0]!r} (only [[figure]] tables)")
    rows, seen = [], set()
    for n, entry in enumerate(data.get("figure", []), 1):
        where = f"{path}: figure {n}" + (f" ({entry.get('id')})" if isinstance(entry.get("id"), str) else "")
        unknown = set(entry) - KEYS
        if unknown:
            raise UnmetListError(f"{where}: unknown key {sorted(unknown)[0]!r}")
        for k in REQUIRED:
            if not isinstance(entry.get(k), str) or not entry[k].strip():
                raise UnmetListError(f"{where}: {k!r} missing or empty")
        if not (entry.get("report") or entry.get("test") or entry.get("measured") == "none yet"):
            raise UnmetListError(f"{where}: needs a 'report', a 'test', or measured = \"none yet\"")
        if entry["id"] in seen:
            raise UnmetListError(f"{where}: id {entry['id']!r} listed twice")
        seen.add(entry["id"])
        values = entry.get("values", {})
        if not isinstance(values, dict):
            raise UnmetListError(f"{where}: 'values' must be a table")
        rows.append(Row(entry["id"], entry["what"], entry["bar"], entry["measured"], entry["command"],
                        entry.get("report", ""), entry.get("test", ""), entry.get("issue"), dict(values)))
    return rows


def by_id(rows: list[Row] | None = None) -> dict[str, Row]:
    return {r.id: r for r in (rows if rows is not None else load())}


def render(rows: list[Row] | None = None, path: Path | None = None) -> str:
    """The list as CI prints it (Markdown, readable in a terminal)."""
    rows = rows if rows is not None else load(path)
    head = f"== Figures not yet met ({FILE_NAME}): {len(rows)} =="
    if not rows:
        return head + "\n(none: every reported figure meets its bar)\n"
    out = [head, "",
           "| id | figure | bar | measured now | shown in | re-measure with | issue |",
           "|---|---|---|---|---|---|---|"]
    for r in rows:
        cells = [r.id, r.what, r.bar, r.measured, r.report or r.test or "-", f"`{r.command}`",
                 str(r.issue) if r.issue is not None else "-"]
        out.append("| " + " | ".join(c.replace("|", "\\|") for c in cells) + " |")
    return "\n".join(out) + "\n"


def main() -> int:
    """``python3 -m osprey_latch.unmet``: print the list."""
    try:
        rows = load()
    except UnmetListError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(render(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
