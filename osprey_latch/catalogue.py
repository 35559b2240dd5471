"""The catalogue of the specification: ``CATALOGUE.toml`` at the top of the
repository, one ``[[item]]`` per numbered item of the osprey-latch
specification, in the project's own words, with its proof or the rows of the
list of figures not yet met (``UNMET.toml``) that stand for it.

An item's proof is a CI test (``tests = ["tests/test_x.py::test_name"]``)
and / or a committed file and the line in it that shows the item
(``shown = [{ file = "reports/x.md", line = "..." }]``, the line matched as
written).  An item not yet built, or built with a figure still missed, names
its rows (``rows = ["row-id", ...]``); each row of ``UNMET.toml`` is named by
exactly one item, so the rows CI prints are the items not yet met.

:func:`check` says what is wrong: an item with neither proof nor row, a
named test or line that does not exist, a row that is not in the list or a
row no item names, and, where the specification itself is at hand
(:func:`specification_path`), item numbers that differ from its own.
``osprey-latch spec-report`` writes ``reports/specification.md``;
``make release`` refuses while :func:`check` finds anything.

Standard library only, like :mod:`osprey_latch.unmet`: ``make release``
runs it before anything is installed.
"""
from __future__ import annotations

import ast
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import tomlfile, unmet

FILE_NAME = "CATALOGUE.toml"
KEYS = {"number", "says", "tests", "shown", "rows"}
# Where the specification lies beside a checkout of the project; OSPREY_SPECIFICATION names another.
SPEC_ENV = "OSPREY_SPECIFICATION"
SPEC_BESIDE = Path("shared") / "specification.md"


class CatalogueError(ValueError):
    """A malformed catalogue; the message names the file and the item."""


@dataclass(frozen=True)
class Item:
    number: str                 # "8.2"
    says: str                   # the item in the project's words
    tests: tuple = ()           # "tests/test_x.py::test_name" or "tests/test_x.py::Class::test_name"
    shown: tuple = ()           # (file, line) pairs: a committed file and a line of it that shows the item
    rows: tuple = ()            # ids of UNMET.toml rows that stand for what is not yet met

    @property
    def status(self) -> str:
        if not self.rows:
            return "met"
        return "partly met" if (self.tests or self.shown) else "not built"


def root() -> Path:
    return Path(__file__).resolve().parents[1]


def default_path() -> Path:
    return root() / FILE_NAME


def _key(number: str) -> tuple:
    return tuple(int(p) for p in number.split("."))


def load(path: Path | str | None = None) -> list[Item]:
    path = Path(path) if path else default_path()
    data = tomlfile.read(path, CatalogueError, "the catalogue of the specification is missing")
    if set(data) - {"item"}:
        raise CatalogueError(f"{path}: unknown key {sorted(set(data) - {'item'})[0]!r} (only [[item]] tables)")
    items = []
    for n, e in enumerate(data.get("item", []), 1):
        where = f"{path}: item {n}" + (f" ({e.get('number')})" if isinstance(e.get("number"), str) else "")
        if set(e) - KEYS:
            raise CatalogueError(f"{where}: unknown key {sorted(set(e) - KEYS)[0]!r}")
        if not isinstance(e.get("number"), str) or not re.fullmatch(r"\d+\.\d+", e["number"]):
            raise CatalogueError(f"{where}: 'number' missing or not <section>.<item>")
        if not isinstance(e.get("says"), str) or not e["says"].strip():
            raise CatalogueError(f"{where}: 'says' missing or empty")
        for k in ("tests", "rows"):
            if not all(isinstance(x, str) and x for x in e.get(k, [])):
                raise CatalogueError(f"{where}: {k!r} must be a list of non-empty strings")
        shown = []
        for s in e.get("shown", []):
            if not (isinstance(s, dict) and set(s) == {"file", "line"} and all(isinstance(v, str) and v for v in s.values())):
                raise CatalogueError(f"{where}: each 'shown' entry is {{ file = ..., line = ... }}")
            shown.append((s["file"], s["line"]))
        items.append(Item(e["number"], " ".join(e["says"].split()), tuple(e.get("tests", [])), tuple(shown),
                          tuple(e.get("rows", []))))
    return items


def defined(path: Path) -> set:
    """Functions and methods (``Class.method``) defined at the top of a Python file."""
    out = set()
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out.add(node.name)
        elif isinstance(node, ast.ClassDef):
            out |= {f"{node.name}.{f.name}" for f in node.body if isinstance(f, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return out


def specification_path(base: Path | None = None) -> Path | None:
    """The osprey-latch specification where it is at hand: ``$OSPREY_SPECIFICATION``,
    else ``shared/specification.md`` beside the checkout; None where neither exists."""
    env = os.environ.get(SPEC_ENV)
    if env:
        return Path(env)
    p = (base or root()).resolve().parent / SPEC_BESIDE
    return p if p.is_file() else None


def specification_numbers(path: Path) -> list[str]:
    """The item numbers of the specification, in its order (lines ``- 8.2 ...``)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise CatalogueError(f"{path}: cannot read the specification: {e.strerror}") from None
    return re.findall(r"^- (\d+\.\d+) ", text, re.M)


def check(items: list[Item], rows: list, base: Path | None = None, spec: Path | None = None) -> list[str]:
    """What is wrong with the catalogue (empty when nothing): every item has a
    proof or a row, every named test, line and row exists, every row of the
    list is named by exactly one item, and the numbers are the specification's
    (``spec``: its path; None: not compared)."""
    base = base or root()
    problems = []
    numbers = [i.number for i in items]
    if len(set(numbers)) != len(numbers):
        dup = sorted({n for n in numbers if numbers.count(n) > 1}, key=_key)
        problems.append(f"{FILE_NAME}: item {dup[0]} is listed twice")
    if numbers != sorted(numbers, key=_key):
        problems.append(f"{FILE_NAME}: items are not in the specification's order")
    if spec is not None:
        want = specification_numbers(spec)
        missing = [n for n in want if n not in numbers]
        extra = [n for n in numbers if n not in want]
        if missing:
            problems.append(f"{FILE_NAME}: the specification ({spec}) has item(s) {', '.join(missing)} "
                            "the catalogue does not")
        if extra:
            problems.append(f"{FILE_NAME}: item(s) {', '.join(extra)} are not in the specification ({spec})")
    listed = {r.id for r in rows}
    named: dict = {}
    tests_seen: dict = {}
    for it in items:
        where = f"{FILE_NAME} item {it.number}"
        if not (it.tests or it.shown or it.rows):
            problems.append(f"{where}: neither a proof (tests, shown) nor a row of UNMET.toml")
        for t in it.tests:
            path, _, name = t.partition("::")
            p = base / path
            if not path.startswith("tests/") or not name:
                problems.append(f"{where}: test {t!r} is not tests/<file>.py::<name>")
            elif not p.is_file():
                problems.append(f"{where}: test {t}: {path} does not exist")
            else:
                if path not in tests_seen:
                    tests_seen[path] = defined(p)
                if name.replace("::", ".") not in tests_seen[path]:
                    problems.append(f"{where}: test {t}: no {name} in {path}")
        for f, line in it.shown:
            p = base / f
            if not p.is_file():
                problems.append(f"{where}: {f} does not exist")
            elif line not in p.read_text():
                problems.append(f"{where}: {f} has no line with {line!r}")
        for r in it.rows:
            if r not in listed:
                problems.append(f"{where}: row {r} is not in UNMET.toml")
            named.setdefault(r, []).append(it.number)
    for r in rows:
        if r.id not in named:
            problems.append(f"UNMET.toml row {r.id}: no item of {FILE_NAME} names it")
        elif len(named[r.id]) > 1:
            problems.append(f"UNMET.toml row {r.id}: named by more than one item ({', '.join(named[r.id])})")
    return problems


def check_all(base: Path | None = None) -> list[str]:
    """:func:`check` on the catalogue and list of ``base`` (default: this
    checkout), against the specification where it is at hand."""
    base = base or root()
    try:
        return check(load(base / FILE_NAME), unmet.load(base / unmet.FILE_NAME), base, specification_path(base))
    except (CatalogueError, unmet.UnmetListError) as e:
        return [str(e)]


def _cell(text: str) -> str:
    return str(text).replace("|", "\\|")


def render(items: list[Item], rows: list) -> str:
    """reports/specification.md: every item, its status, its proof or rows."""
    by_id = {r.id: r for r in rows}
    open_items = [i for i in items if i.status != "met"]
    n_rows = sum(len(i.rows) for i in open_items)
    counts = {s: sum(1 for i in items if i.status == s) for s in ("met", "partly met", "not built")}
    L = ["# The osprey-latch specification, item by item", "",
         f"Made by `osprey-latch spec-report` from `{FILE_NAME}` (each item in the project's words, its proof) "
         f"and `{unmet.FILE_NAME}` (the list of figures not yet met, which CI prints at the start and end of "
         "every run).", "",
         f"{len(items)} items: **{counts['met']} met** (proved by the tests and lines named), "
         f"**{counts['partly met']} partly met** (built, with figures or parts not yet met) and "
         f"**{counts['not built']} not built**.  The {len(open_items)} items not yet met stand as "
         f"**{n_rows} rows** of `{unmet.FILE_NAME}`; the list holds {len(rows)} rows, each named by one item.", "",
         "| item | what it asks, in the project's words | status | proof | rows of the list (issue) |",
         "|---|---|---|---|---|"]
    for i in items:
        proof = [f"`{t}`" for t in i.tests] + [f"`{f}`: {_cell(line)}" for f, line in i.shown]
        rws = [f"`{r}`" + (f" ({by_id[r].issue})" if r in by_id and by_id[r].issue is not None else "") for r in i.rows]
        L.append(f"| {i.number} | {_cell(i.says)} | {i.status} | {'<br>'.join(proof) or '-'} | "
                 f"{'<br>'.join(rws) or '-'} |")
    return "\n".join(L) + "\n"
