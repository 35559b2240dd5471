"""The catalogue of the specification (CATALOGUE.toml): every item has its
proof or its rows of UNMET.toml, every named proof exists, every row is named
by exactly one item, and the items are the specification's; the release
refuses unless the list, the figures and the catalogue all agree.  Also the
file rules of the specification's section 10 that a test can hold."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from osprey_latch import catalogue, release, unmet

ROOT = Path(__file__).resolve().parents[1]


def test_the_catalogue_passes_its_check():
    assert catalogue.check_all() == []


def test_item_numbers_are_the_specifications():
    """Against the specification where it is at hand (a checkout beside it, or
    OSPREY_SPECIFICATION); every section's items numbered 1, 2, ... either way."""
    numbers = [i.number for i in catalogue.load()]
    spec = catalogue.specification_path()
    if spec is not None:
        assert numbers == catalogue.specification_numbers(spec)
    by_section: dict = {}
    for n in numbers:
        s, i = n.split(".")
        by_section.setdefault(int(s), []).append(int(i))
    assert sorted(by_section) == list(range(1, 11))
    assert all(v == list(range(1, len(v) + 1)) for v in by_section.values()), by_section


def test_every_row_stands_for_one_item_and_the_counts_agree():
    items, rows = catalogue.load(), unmet.load()
    named = [r for i in items for r in i.rows]
    assert sorted(named) == sorted(r.id for r in rows)
    open_items = [i for i in items if i.status != "met"]
    assert sum(len(i.rows) for i in open_items) == len(rows)
    # what the specification asks for and is not built stands in the list
    for number, n_rows in (("1.2", 1), ("1.3", 9), ("2.2", 1), ("2.3", 3), ("7.1", 2), ("9.4", 1)):
        it = next(i for i in items if i.number == number)
        assert len(it.rows) == n_rows, number
    assert "shipped-median-extracted" in next(i for i in items if i.number == "8.1").rows


# --- the check can say no: one item wrong at a time -------------------------------
def _items(**change) -> list:
    items = catalogue.load()
    return [dataclasses.replace(i, **change) if i.number == "5.2" else i for i in items]


def test_an_item_with_neither_proof_nor_row_fails():
    problems = catalogue.check(_items(tests=(), shown=(), rows=()), unmet.load(), ROOT)
    assert problems == [f"{catalogue.FILE_NAME} item 5.2: neither a proof (tests, shown) nor a row of UNMET.toml"]


@pytest.mark.parametrize("test,why", [
    ("tests/test_nothing_here.py::test_clock_gate", "tests/test_nothing_here.py does not exist"),
    ("tests/test_liberty_writer.py::test_clock_gates", "no test_clock_gates in tests/test_liberty_writer.py"),
    ("test_liberty_writer.py::test_clock_gate", "is not tests/<file>.py::<name>"),
])
def test_a_named_test_that_does_not_exist_fails(test, why):
    problems = catalogue.check(_items(tests=(test,)), unmet.load(), ROOT)
    assert len(problems) == 1 and why in problems[0] and "item 5.2" in problems[0], problems
    # its twin that exists passes
    assert catalogue.check(_items(tests=("tests/test_liberty_writer.py::test_clock_gate",)), unmet.load(), ROOT) == []


def test_a_named_line_that_is_not_in_its_file_fails():
    good = ("reports/sdf_audit.md", "Missing: 0; extra: 0; other problems: 0.")
    assert catalogue.check(_items(shown=(good,)), unmet.load(), ROOT) == []
    problems = catalogue.check(_items(shown=(("reports/sdf_audit.md", "Missing: 1; extra: 0"),)), unmet.load(), ROOT)
    assert problems == [f"{catalogue.FILE_NAME} item 5.2: reports/sdf_audit.md has no line with 'Missing: 1; extra: 0'"]
    problems = catalogue.check(_items(shown=(("reports/nothing.md", "x"),)), unmet.load(), ROOT)
    assert problems == [f"{catalogue.FILE_NAME} item 5.2: reports/nothing.md does not exist"]


def test_rows_must_be_listed_and_named_once():
    rows = unmet.load()
    problems = catalogue.check(_items(rows=("no-such-row",)), rows, ROOT)
    assert problems == [f"{catalogue.FILE_NAME} item 5.2: row no-such-row is not in UNMET.toml"]
    problems = catalogue.check(_items(rows=("verilog-playback",)), rows, ROOT)
    assert problems == ["UNMET.toml row verilog-playback: named by more than one item (5.2, 9.4)"]
    extra = unmet.Row("planted-row", "w", "b", "none yet", "c", issue=1)
    problems = catalogue.check(catalogue.load(), rows + [extra], ROOT)
    assert problems == [f"UNMET.toml row planted-row: no item of {catalogue.FILE_NAME} names it"]


def _spec_file(tmp_path: Path, numbers) -> Path:
    p = tmp_path / "specification.md"
    p.write_text("# spec\n\n## 1 Cells\n" + "".join(f"- {n} text of item {n}.\n" for n in numbers))
    return p


def test_item_numbers_that_differ_from_the_specification_fail(tmp_path):
    items = catalogue.load()
    numbers = [i.number for i in items]
    assert catalogue.check(items, unmet.load(), ROOT, _spec_file(tmp_path, numbers)) == []
    problems = catalogue.check(items, unmet.load(), ROOT, _spec_file(tmp_path, numbers + ["10.4"]))
    assert len(problems) == 1 and "has item(s) 10.4 the catalogue does not" in problems[0], problems
    problems = catalogue.check(items, unmet.load(), ROOT, _spec_file(tmp_path, [n for n in numbers if n != "7.1"]))
    assert len(problems) == 1 and "item(s) 7.1 are not in the specification" in problems[0], problems


def test_a_malformed_catalogue_names_file_and_item(tmp_path):
    bad = tmp_path / "CATALOGUE.toml"
    bad.write_text('[[item]]\nnumber = "1.1"\nsays = "x"\ncolour = 1\n')
    with pytest.raises(catalogue.CatalogueError, match=r"CATALOGUE.toml: item 1 \(1.1\): unknown key 'colour'"):
        catalogue.load(bad)
    bad.write_text('[[item]]\nnumber = "1.1"\nsays = "x"\nshown = [{ file = "a" }]\n')
    with pytest.raises(catalogue.CatalogueError, match=r"item 1 \(1.1\): each 'shown' entry"):
        catalogue.load(bad)
    bad.write_text('[[item]]\nnumber = "one"\nsays = "x"\n')
    with pytest.raises(catalogue.CatalogueError, match="'number' missing or not <section>.<item>"):
        catalogue.load(bad)


# --- the release: which check refused ------------------------------------------------
def _checkout_copy(tmp_path: Path) -> Path:
    base = tmp_path / "checkout"
    for name in ("reports", "tests", "samples"):
        shutil.copytree(ROOT / name, base / name, ignore=shutil.ignore_patterns("*.png", "__pycache__"))
    for name in ("README.md", "UNMET.toml", "CATALOGUE.toml"):
        shutil.copy(ROOT / name, base / name)
    return base


def _refused(base: Path) -> dict:
    return {name: problems for name, problems in release.checks(base) if problems}


@pytest.mark.one_item("release", "the list emptied by hand: the figures and catalogue checks refuse, naming "
                      "one figure and one row; one named proof removed: the catalogue check refuses naming that "
                      "item alone")
def test_the_release_checks_each_refuse_on_their_own(tmp_path):
    base = _checkout_copy(tmp_path)
    rows = unmet.load()
    assert set(_refused(base)) == ({"list of unmet figures"} if rows else set())
    # the list emptied by hand: the reports still mark their misses, the catalogue names rows that are gone
    (base / "UNMET.toml").write_text("# emptied\n")
    refused = _refused(base)
    assert set(refused) == {"figures check", "catalogue check"}, refused
    assert any("checks-offgrid-tt_0p90V_25C misses its bar" in p for p in refused["figures check"])
    assert any("row verilog-playback is not in UNMET.toml" in p for p in refused["catalogue check"])
    # the list as it is, a named proof gone: the catalogue check alone refuses
    shutil.copy(ROOT / "UNMET.toml", base / "UNMET.toml")
    (base / "tests" / "test_sdf_doc_example.py").unlink()
    refused = _refused(base)
    assert set(refused) == {"list of unmet figures", "catalogue check"}, refused
    assert refused["catalogue check"] == [
        f"{catalogue.FILE_NAME} item 8.5: test tests/test_sdf_doc_example.py::"
        "test_min_typ_max_select_the_documented_values: tests/test_sdf_doc_example.py does not exist"]


def test_make_release_says_which_check_refused():
    rows = unmet.load()
    r = subprocess.run(["make", "-s", "release", "TAG=true"], cwd=ROOT, capture_output=True, text=True)
    assert r.stdout.startswith(f"== Figures not yet met (UNMET.toml): {len(rows)} ==")
    if rows:
        assert r.returncode != 0
        assert "release refused by the list of unmet figures: 1 problem(s)" in r.stderr
        assert f"{len(rows)} figure(s) not yet met" in r.stderr
    else:
        assert r.returncode == 0, r.stderr
    assert "release refused by the figures check" not in r.stderr, r.stderr
    assert "release refused by the catalogue check" not in r.stderr, r.stderr


# --- section 10: files and libraries -------------------------------------------------
def test_every_fixture_states_its_origin():
    readme = (ROOT / "tests" / "fixtures" / "README.md").read_text()
    table = {m.group(1): m.group(2).strip() for m in re.finditer(r"^\| `([^`]+)` \| ([^|]*) \|", readme, re.M)}
    files = sorted(str(p.relative_to(ROOT / "tests" / "fixtures")) for p in (ROOT / "tests" / "fixtures").rglob("*")
                   if p.is_file() and p.name != "README.md" and "__pycache__" not in p.parts)
    assert files and all(table.get(f) for f in files), [f for f in files if not table.get(f)]
    assert set(table) <= set(files), set(table) - set(files)


NAMED_LIBRARIES = {"numpy", "scipy", "pandas", "joblib", "jinja2", "liberty-parser", "matplotlib", "pytest"}


def test_dependencies_are_the_named_libraries():
    deps = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    names = {re.split(r"[<>=!~ \[;]", d, maxsplit=1)[0].lower() for d in deps}
    readme = (ROOT / "README.md").read_text()
    others = names - NAMED_LIBRARIES
    assert all(f"`{n}`" in readme.split("## Libraries", 1)[1] for n in others), others
    assert names >= {"numpy", "jinja2", "liberty-parser", "pytest"}


WAVEFORMS = re.compile(r"\.(raw|vcd|fst|fsdb|lis|log|csd|spef|def)$", re.I)


def test_no_waveform_or_bulk_result_is_committed():
    r = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    files = [f for f in r.stdout.split("\0") if f]
    assert len(files) > 100
    assert [f for f in files if WAVEFORMS.search(f) or f.startswith(("build/", ".venv/"))] == []
    big = [f for f in files if (ROOT / f).is_file() and (ROOT / f).stat().st_size > 512 * 1024]
    assert big == []


def test_the_committed_report_is_the_catalogues():
    """reports/specification.md is what `osprey-latch spec-report` writes now."""
    assert (ROOT / "reports" / "specification.md").read_text() == catalogue.render(catalogue.load(), unmet.load())
