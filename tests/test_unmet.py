"""The one list of figures not yet met (UNMET.toml) agrees with the committed
reports and with the CI tests, both ways: a listed figure that is met, an
unlisted miss, a listed value other than its report's or its test's, a
measured text that does not write its values, each fails."""
from __future__ import annotations

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from osprey_latch import figures, unmet
from unmet import ValuesDiffer, agree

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


def test_rows_for_ci_tests_mark_that_test_and_are_compared_with_it():
    for r in unmet.load():
        if not r.test:
            continue
        path, _, name = r.test.partition("::")
        text = (ROOT / path).read_text()
        body = re.search(rf"^def {re.escape(name)}\(.*?(?=^\S)", text + "\n.", re.M | re.S)
        assert body, r.test
        assert f'marks("{r.id}")' in text, f"{r.test} does not carry the mark of {r.id}"
        assert "agree(" in body.group(0), f"{r.test} does not compare {r.id}'s values with what it measures"


def test_a_test_backed_value_that_differs_from_the_test_fails():
    rows = unmet.load()
    row = next(r for r in rows if r.test)
    agree(row.id, rows, **row.values)                              # as listed: passes
    agree("not-listed", rows, anything=1.0)                        # not listed: the test asserts its bar
    k = sorted(row.values)[0]
    with pytest.raises(ValuesDiffer, match=row.id):                # 0.3 -> 0.2: not swallowed by the mark
        agree(row.id, rows, **{**row.values, k: float(row.values[k]) * 2 / 3})
    with pytest.raises(ValuesDiffer):
        agree(row.id, rows, **{k: row.values[k]})                  # a value left out
    assert not issubclass(ValuesDiffer, AssertionError)


def test_a_measured_text_that_does_not_write_its_values_fails():
    rows = unmet.load()
    assert figures.measured_text(rows) == []
    r = next(r for r in rows if r.id == "checks-offgrid-ff_0p99V_125C")
    planted = [dataclasses.replace(r, measured=r.measured.replace("19.09 %", "19.10 %")) if r is x else x for x in rows]
    problems = figures.measured_text(planted)
    assert problems == [f"checks-offgrid-ff_0p99V_125C: UNMET.toml values worst_pct = 19.09 is not in its measured "
                        f"text {planted[rows.index(r)].measured!r}"]
    # a sign the text adds is no difference
    r = next(r for r in rows if r.id == "chains-slow-optimistic-ss_0p81V_m40C")
    assert "-1.17" in r.measured and r.values == {"early_pct": 1.17}


def test_rows_without_a_report_or_test_are_not_measured_yet():
    for r in unmet.load():
        if not (r.report or r.test):
            assert r.measured == "none yet" and r.issue, r


# --- the comparison can say no -------------------------------------------------------
@pytest.fixture
def reports_copy(tmp_path):
    dst = tmp_path / "reports"
    shutil.copytree(figures.REPORTS, dst, ignore=shutil.ignore_patterns("*.png"))
    shutil.copy(ROOT / figures.README, tmp_path / figures.README)     # the CI time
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


def test_ci_time_is_a_figure(reports_copy):
    """The README's measured CI time against the specification's 60 minutes
    on 2 cores: just inside passes, just past (or on other cores) fails.  The
    planted cases are judged against the list without its ci-time row."""
    f = next(f for f in figures.all_figures() if f.id == "ci-time")
    assert f.values["cores"] == 2 and f.met == (f.values["minutes"] <= 60), f
    readme = reports_copy.parent / figures.README
    pattern = r"^CI time on 2 cores from a fresh clone, `HOME` empty: \*\*[\d.]+ min\*\*"
    # the same README line is also the project's 20-minute target (ci-time-target): its row
    # is planted with the planted minutes, so only the specification's figure decides here
    for text, met in (("60.0", True), ("60.1", False)):
        line = re.search(pattern, readme.read_text(), re.M).group(0)
        readme.write_text(readme.read_text().replace(line, line.split("**")[0] + f"**{text} min**"))
        rows = [r for r in unmet.load() if r.id not in ("ci-time", "ci-time-target")]
        rows.append(unmet.Row("ci-time-target", "CI time", "<= 20 min", f"{text} min on 2 cores", "-",
                              report=figures.README, values={"cores": 2, "minutes": float(text)}))
        problems = figures.check_list(figures.all_figures(reports_copy), rows)
        assert (problems == []) == met, problems
        if not met:
            assert problems == [p for p in problems if "ci-time misses its bar" in p] != [], problems
    _edit(readme, "CI time on 2 cores", "CI time on 4 cores")
    assert not next(f for f in figures.all_figures(reports_copy) if f.id == "ci-time").met
    _edit(readme, "CI time on 4 cores", "CI took")
    with pytest.raises(figures.FigureError, match="README.md: no line with the measured CI time"):
        figures.all_figures(reports_copy)


def test_ci_time_target_is_a_figure(reports_copy):
    """The same README line against the project's 20 minutes (issue 32): just
    inside passes, just past fails, each judged against the list without its
    ci-time-target row (and with the specification's figure met)."""
    readme = reports_copy.parent / figures.README
    pattern = r"^CI time on 2 cores from a fresh clone, `HOME` empty: \*\*[\d.]+ min\*\*"
    rows = [r for r in unmet.load() if r.id not in ("ci-time", "ci-time-target")]
    for text, met in (("20.0", True), ("20.1", False)):
        line = re.search(pattern, readme.read_text(), re.M).group(0)
        readme.write_text(readme.read_text().replace(line, line.split("**")[0] + f"**{text} min**"))
        problems = figures.check_list(figures.all_figures(reports_copy), rows)
        assert (problems == []) == met, problems
        if not met:
            assert problems == [p for p in problems if "ci-time-target misses its bar" in p] != [], problems


@pytest.mark.parametrize("report,old,new,complaint", [
    # the corner file's slow corner not at the temperature measured slowest
    ("corners.md", "is -40 C — **confirmed**", "is 25 C — **refuted**", "corner-temperature-slow misses its bar"),
    # the product's chain model just inside the bar at the slow corner: its rows must go
    ("chain_models.md", "| ramp-written | fall | 2.3473 | -3.07 |", "| ramp-written | fall | 2.3473 | -0.99 |",
     "chain-model-ss_0p81V_m40C is met"),
    # and at the fast corner just past it, unlisted
    ("chain_models.md", "| ramp-written | rise | 0.5971 | -1.67 |", "| ramp-written | rise | 0.5971 | -3.01 |",
     "chain-model-ff_0p99V_125C misses its bar"),
])
def test_corners_and_chain_model_figures_are_read(reports_copy, report, old, new, complaint):
    assert figures.check_list(figures.all_figures(reports_copy), unmet.load()) == []
    _edit(reports_copy / report, old, new)
    problems = figures.check_list(figures.all_figures(reports_copy), unmet.load())
    assert any(complaint in p for p in problems), problems


# --- check_list, one item at a time --------------------------------------------------
# The figures every reader gives from the committed reports, each made to meet
# its bar, against an empty list: the rest fine.  Then one item changed.  The
# figures and rows are built here, so no report is regenerated or edited.
SIDES = (+1, -1)


def _reader_name(read) -> str:
    return "validation" if read.__name__ == "<lambda>" else read.__name__


READERS = {_reader_name(r): r for r in figures.READERS}


def _all_met() -> list:
    figs = [dataclasses.replace(f, met=True) for f in figures.all_figures()]
    assert figs and figures.check_list(figs, []) == []
    return figs


def _one_missed(figs: list, f) -> list:
    return [dataclasses.replace(x, met=False) if x is f else x for x in figs]


def _row(f, **change) -> unmet.Row:
    """The row listing figure ``f`` as read: its id, report and values, a measured text writing them."""
    values = change.pop("values", f.values)
    measured = ", ".join(f"{k} {float(v):.12f}" for k, v in values.items())
    return dataclasses.replace(unmet.Row(f.id, f.what, f.bar, measured, "make reports", report=f.report,
                                         values=dict(values)), **change)


def _misses(f) -> str:
    return f"{f.id} misses its bar ({f.report}: {f.values}; bar: {f.bar}) and is not in UNMET.toml: add a row"


def test_every_reader_is_planted():
    assert len(READERS) == len(figures.READERS) >= 14
    assert set(READERS) >= {"validation", "paths", "chain_models", "corners", "shipped", "constraints", "liberty",
                            "ci_time"}


@pytest.mark.one_item('list of unmet figures against the reports (check_list)',
                      'each figure of each reader missing its bar while unlisted (named alone); listed (clean)')
@pytest.mark.parametrize("reader", sorted(READERS))
def test_an_unlisted_miss_of_every_figure_is_named_alone_and_its_listed_twin_is_clean(reader):
    """Every figure the reader gives, in turn, missing its bar and not
    listed: that figure alone is reported; listed as read, nothing is."""
    figs = _all_met()
    own = [f.id for f in READERS[reader](figures.REPORTS)]
    assert own, reader
    for fid in own:
        (f,) = [x for x in figs if x.id == fid]
        missed = _one_missed(figs, f)
        (m,) = [x for x in missed if x.id == fid]
        assert figures.check_list(missed, []) == [_misses(m)], fid
        assert figures.check_list(missed, [_row(m)]) == [], fid

@pytest.mark.one_item('list of unmet figures against the reports (check_list)', 'each figure met but still listed')
def test_a_met_figure_still_listed_is_named_alone():
    figs = _all_met()
    for f in figs:
        assert figures.check_list(figs, [_row(f)]) == [
            f"{f.id} is met ({f.report}: {f.values}; bar: {f.bar}): remove its row from UNMET.toml"], f.id

@pytest.mark.one_item('list of unmet figures against the reports (check_list)',
                      "each figure's row naming another report")
def test_a_listed_row_naming_another_report_is_named_alone():
    figs = _all_met()
    reports = sorted({f.report for f in figs})
    for f in figs:
        missed = _one_missed(figs, f)
        other = next(r for r in reports if r != f.report)
        assert figures.check_list(missed, [_row(f, report=other)]) == [
            f"{f.id}: UNMET.toml names report {other!r}, the figure is in {f.report}"], f.id


@pytest.mark.one_item('list of unmet figures against the reports (check_list)',
                      'each value of each figure +-2e-9 off (named), +-0.5e-9 (clean)')
@pytest.mark.parametrize("side", SIDES)
def test_a_listed_value_just_past_1e_9_is_named_alone_and_just_inside_is_clean(side):
    """Every value of every figure in turn, listed 2e-9 off (past the 1e-9
    check_list allows) either way: that figure alone is reported; 0.5e-9 off, nothing is."""
    figs = _all_met()
    n = 0
    for f in figs:
        missed = _one_missed(figs, f)
        for k, v in f.values.items():
            past = {**f.values, k: float(v) + side * 2e-9}
            assert figures.check_list(missed, [_row(f, values=past)]) == [
                f"{f.id}: UNMET.toml values {past} differ from {f.report}: {f.values}"], (f.id, k)
            inside = {**f.values, k: float(v) + side * 0.5e-9}
            assert figures.check_list(missed, [_row(f, values=inside)]) == [], (f.id, k)
            n += 1
    assert n >= len(figs)

@pytest.mark.one_item('list of unmet figures against the reports (check_list)',
                      'one value of a figure left out of its row')
def test_a_listed_value_left_out_is_named_alone():
    figs = _all_met()
    for f in figs:
        k = sorted(f.values)[0]
        fewer = {x: v for x, v in f.values.items() if x != k}
        assert figures.check_list(_one_missed(figs, f), [_row(f, values=fewer)]) == [
            f"{f.id}: UNMET.toml values {fewer} differ from {f.report}: {f.values}"], f.id

@pytest.mark.one_item('list of unmet figures against the reports (check_list)', 'one row whose figure no reader gives')
def test_a_row_naming_a_report_no_reader_gives_is_named_alone():
    figs = _all_met()
    for report in ("reports/validation_tt_0p90V_25C.md", "reports/gates.md"):
        ghost = unmet.Row("ghost-figure", "a figure no reader gives", "bar", "3.5 %", "make reports", report=report,
                          values={"worst_pct": 3.5})
        assert figures.check_list(figs, [ghost]) == [
            f"UNMET.toml row ghost-figure names report {report}, but no reader of osprey_latch/figures.py "
            "gives that figure"]
        # its twin: a row a CI test asserts, not read from a report
        assert figures.check_list(figs, [dataclasses.replace(ghost, report="", test="tests/x.py::test_x")]) == []

@pytest.mark.one_item('list of unmet figures against the reports (check_list)', 'one figure read twice')
def test_a_figure_read_twice_is_named_alone():
    figs = _all_met()
    for f in figs:
        again = dataclasses.replace(f, report="reports/elsewhere.md")
        assert figures.check_list(figs + [again], []) == [
            f"reports/elsewhere.md: figure {f.id} is read twice ({f.report})"], f.id

@pytest.mark.one_item('list of unmet figures against the reports (check_list)',
                      "one value missing from its row's measured text")
def test_a_measured_text_missing_one_listed_value_is_named_alone():
    """Every figure in turn, listed with a measured text that leaves out one
    of its values (one written by no other value of the row): that figure
    alone is reported; the value written with a sign, nothing is."""
    figs = _all_met()
    n = 0
    for f in figs:
        row = _row(f)
        alone = [k for k, v in sorted(f.values.items())
                 if sum(abs(float(x)) == abs(float(v)) for x in f.values.values()) == 1]
        if not alone:
            continue
        k = alone[0]
        n += 1
        said = f"{k} {float(f.values[k]):.12f}"
        assert said in row.measured
        missed = _one_missed(figs, f)
        without = dataclasses.replace(row, measured=row.measured.replace(said, f"{k} left out"))
        assert figures.check_list(missed, [without]) == [
            f"{f.id}: UNMET.toml values {k} = {f.values[k]} is not in its measured text {without.measured!r}"], f.id
        signed = dataclasses.replace(row, measured=row.measured.replace(said, f"{k} -{abs(float(f.values[k])):.12f}"))
        assert figures.check_list(missed, [signed]) == [], f.id
    assert n >= len(figs) * 3 // 4
