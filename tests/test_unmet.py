"""Issue 14: the one list of figures not yet met (UNMET.toml) agrees with the
committed reports, both ways; a release is refused while it holds a row."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from osprey_latch import figures, unmet

ROOT = Path(__file__).resolve().parents[1]


def test_the_list_loads_and_prints():
    rows = unmet.load()
    text = unmet.render(rows)
    assert text.startswith(f"== Figures not yet met (UNMET.toml): {len(rows)} ==")
    for r in rows:
        assert r.id in text
    assert "(none: every reported figure meets its bar)" in unmet.render([])


def test_reported_figures_agree_with_the_list():
    """A listed figure that is met fails (the row must go); a reported figure
    that misses its bar and is not listed fails; listed values equal the report's."""
    problems = figures.check_list(figures.all_figures(), unmet.load())
    assert problems == [], "\n".join(problems)


def test_no_report_marks_a_miss_the_list_does_not_name():
    problems = figures.unexplained_misses(rows=unmet.load())
    assert problems == [], "\n".join(problems)


def test_rows_for_ci_tests_mark_that_test():
    for r in unmet.load():
        if not r.test:
            continue
        path, _, name = r.test.partition("::")
        text = (ROOT / path).read_text()
        assert re.search(rf"def {re.escape(name)}\(", text), r.test
        assert f'marks("{r.id}")' in text, f"{r.test} does not carry the mark of {r.id}"


def test_rows_without_a_report_or_test_are_not_measured_yet():
    for r in unmet.load():
        if not (r.report or r.test):
            assert r.measured == "none yet" and r.issue, r


# --- the comparison can say no -------------------------------------------------------
@pytest.fixture
def reports_copy(tmp_path):
    dst = tmp_path / "reports"
    shutil.copytree(figures.REPORTS, dst, ignore=shutil.ignore_patterns("*.png"))
    return dst


def _edit(path: Path, old: str, new: str):
    text = path.read_text()
    assert old in text, (path, old)
    path.write_text(text.replace(old, new, 1))


def test_a_listed_figure_that_is_met_fails(reports_copy):
    _edit(reports_copy / "validation_tt_0p90V_25C.md", "Over the rule: **17** pessimistic and **12** optimistic",
          "Over the rule: **0** pessimistic and **0** optimistic")
    problems = figures.check_list(figures.all_figures(reports_copy), unmet.load())
    assert any("checks-offgrid-tt_0p90V_25C is met" in p for p in problems), problems


def test_an_unlisted_figure_that_misses_fails(reports_copy):
    # the delay worst just past the 5 % bar: not in the list, so the check must object
    _edit(reports_copy / "validation_ss_0p81V_m40C.md", "transitions **3.04 %**", "transitions **5.01 %**")
    problems = figures.check_list(figures.all_figures(reports_copy), unmet.load())
    assert any("delays-offgrid-ss_0p81V_m40C misses its bar" in p for p in problems), problems
    # just inside: no objection
    _edit(reports_copy / "validation_ss_0p81V_m40C.md", "transitions **5.01 %**", "transitions **4.99 %**")
    assert figures.check_list(figures.all_figures(reports_copy), unmet.load()) == []


def test_a_listed_value_that_differs_from_its_report_fails(reports_copy):
    _edit(reports_copy / "validation_ff_0p99V_125C.md", "worst |error| **19.09 %**", "worst |error| **19.10 %**")
    problems = figures.check_list(figures.all_figures(reports_copy), unmet.load())
    assert any("checks-offgrid-ff_0p99V_125C: UNMET.toml values" in p for p in problems), problems


def test_a_report_that_lost_its_figure_line_is_an_error(reports_copy):
    _edit(reports_copy / "validation_ff_0p99V_125C.md", "Worst |error| over whole paths", "Worst error on paths")
    with pytest.raises(figures.FigureError, match="validation_ff_0p99V_125C.md"):
        figures.all_figures(reports_copy)


def test_a_miss_marker_in_an_unnamed_report_fails(reports_copy):
    _edit(reports_copy / "sdf_audit.md", "| ok |", "| **miss** |")
    problems = figures.unexplained_misses(reports_copy, unmet.load())
    assert problems == ["reports/sdf_audit.md marks a value **miss** but no row of UNMET.toml names it"]


def test_malformed_list_names_file_and_row(tmp_path):
    bad = tmp_path / "UNMET.toml"
    bad.write_text('[[figure]]\nid = "x"\nwhat = "w"\nbar = "b"\nmeasured = "3"\ncommand = "c"\n')
    with pytest.raises(unmet.UnmetListError, match=r"UNMET.toml: figure 1 \(x\).*report"):
        unmet.load(bad)
    bad.write_text('[[figure]]\nid = "x"\nwhat = "w"\nbar = "b"\nmeasured = "none yet"\ncommand = "c"\ncolour = 1\n')
    with pytest.raises(unmet.UnmetListError, match="unknown key 'colour'"):
        unmet.load(bad)


def test_release_is_refused_while_the_list_holds_a_row():
    rows = unmet.load()
    r = subprocess.run(["make", "-s", "release", "TAG=true"], cwd=ROOT, capture_output=True, text=True)
    if rows:
        assert r.returncode != 0
        assert f"release refused: {len(rows)} figure(s) not yet met" in r.stderr
    else:
        assert r.returncode == 0, r.stderr
    assert r.stdout.startswith("== Figures not yet met (UNMET.toml)")
