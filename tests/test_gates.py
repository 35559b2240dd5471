"""Every gate (osprey_latch/gates.py) just inside its limit (must
pass) and just past it (must fail), on each side and for each kind, on the
synthetic inputs of ``gates.CASES`` -- the very table reports/gates.md shows.
Fast: no ngspice, no external tool."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from osprey_latch import gates
from osprey_latch.spec import NEAR_ZERO_ABS_PS, NEAR_ZERO_LIMIT_NS
from osprey_latch.spec import (CHAIN_SLOW_OPTIMISTIC_PCT, CHAIN_WORST_PCT, MEDIAN_PLAIN_PCT, OFFGRID_WORST_PCT,
                               PATH_WORST_PCT)

ROOT = Path(__file__).resolve().parents[1]


def _id(c: gates.Case) -> str:
    return f"{c.gate}[{c.kind}: {c.label}]"


@pytest.mark.parametrize("case", gates.CASES, ids=_id)
def test_case(case):
    v = case.run()
    assert v.gate == case.gate
    assert v.ok is case.expect, v.detail
    if case.names:
        assert case.names in v.detail, v.detail
    for k, n in case.counts:
        assert v.counts[k] == n, v.counts
    if case.unit:
        assert v.unit == case.unit, (v.unit, v.detail)


def _kinds(gate: str) -> dict:
    """label -> expect of every case of one gate, by kind."""
    out: dict = {}
    for c in gates.CASES:
        if c.gate == gate:
            out.setdefault(c.kind, {})[c.label] = c.expect
    return out


def test_every_gate_has_cases_inside_and_past():
    names = {g.function for g in gates.gates()}
    assert names == {c.gate for c in gates.CASES}
    for name in names:
        assert {c.expect for c in gates.CASES if c.gate == name} == {True, False}, name


def test_the_cases_cover_each_side_and_kind():
    med = _kinds("median_arc_types")["arc type"]
    assert med == {"median +24.9 %": True, "median -24.9 %": True, "median +25.1 %": False, "median -25.1 %": False}
    chk = _kinds("median_check_types")["check type"]
    assert sorted(chk.values()) == [False, False, True, True]
    for kind in ("delay", "transition"):
        assert _kinds("offgrid_worst")[kind] == {"+4.9 %": True, "-4.9 %": True, "+5.1 %": False, "-5.1 %": False}
    assert _kinds("paths_worst")["path"] == {"+9.9 %": True, "-9.9 %": True, "+10.1 %": False, "-10.1 %": False}
    assert _kinds("chains_worst")["chain"] == {"+2.99 %": True, "-2.99 %": True, "+3.01 %": False,
                                               "-3.01 %": False}
    opt = _kinds("chains_slow_optimistic")
    assert opt["optimistic"] == {"-0.99 %": True, "-1.01 %": False} and opt["pessimistic"] == {"+2.9 %": True}
    near = _kinds("check_value")["near zero (ps)"]
    assert {k: v for k, v in near.items() if k in ("+3.8 ps", "-3.8 ps", "+4.0 ps", "-4.0 ps")} == {
        "+3.8 ps": True, "-3.8 ps": True, "+4.0 ps": False, "-4.0 ps": False}
    far = _kinds("check_value")["off zero (%)"]
    assert {far[k] for k in ("+4.9 %", "-4.9 %")} == {True} and {far[k] for k in ("+5.1 %", "-5.1 %")} == {False}
    assert _kinds("sdf_iopath")["half the resolution"] == {"+0.49 ps": True, "-0.49 ps": True,
                                                            "+0.51 ps": False, "-0.51 ps": False}
    ann = _kinds("annotation_counts")
    for k in gates.ANNOTATION_KINDS:
        assert ann[k] == {f"{k} one more": False, f"{k} one fewer": False,
                          f"{k} found only (+1)": False, f"{k} expected only (-1)": False,
                          f"{k} one on both sides": True}
    assert _kinds("sdf_check_value")["half a step + OpenSTA's rounding"] == {
        "+0.500 ps": True, "-0.500 ps": True, "+0.502 ps": False, "-0.502 ps": False}
    split = _kinds("median_check_types")["near-zero split"]
    assert sorted(split.items()) == [("+100 % at shipped +49.9 ps (left out)", True),
                                     ("+100 % at shipped +50.0 ps (counted)", False),
                                     ("+100 % at shipped -49.9 ps (left out)", True),
                                     ("+100 % at shipped -50.0 ps (counted)", False)]
    # either side of the switch between the ps rule and the % rule, each sign of the value
    sw = [c for c in gates.CASES if c.gate == "check_value" and c.kind == "the switch at 78 ps"]
    assert sorted((c.args[0] > 0, c.unit, c.expect) for c in sw) == sorted(
        (pos, u, e) for pos in (True, False) for u in ("ps", "%") for e in (True, False))
    assert {round(abs(c.args[0]), 7) for c in sw if c.unit == "ps"} == {0.0779} and \
        {round(abs(c.args[0]), 7) for c in sw if c.unit == "%"} == {0.0781}
    # off-grid checks: each side (pessimistic / optimistic) x each term (ps / %), one item just inside
    # and just past while the rest pass
    oc = _kinds("offgrid_checks")
    for side in ("pessimistic", "optimistic"):
        for term in ("ps rule", "% rule"):
            assert sorted(oc[f"{side}, {term}"].values()) == [False, False, True, True], (side, term)
    fs = [c for c in gates.CASES if c.gate == "fault_suite" and c.item]
    for arc in {c.item for c in fs}:
        kinds = {(c.kind, c.expect) for c in fs if c.item == arc}
        side = "caught" if ("caught", True) in kinds else "left alone"
        assert kinds == {(side, True), (side, False), ("correct input", True), ("correct input", False)}, arc
    assert _kinds("planted_fault")["left alone"]["faulted 4.9 %, correct 5.1 % (correct outside)"] is False
    for tname in ("TIMESCALE 1ns, 3 decimals", "TIMESCALE 1ps, 0 decimals"):
        u = _kinds("timescale_unit")[f"unit, {tname}"]
        p = _kinds("timescale_precision")[f"precision, {tname}"]
        assert [v for k, v in sorted(u.items())] == [True, False, False]          # equal, coarser, finer
        assert [v for k, v in sorted(p.items())] == [True, False, True]


def test_the_cases_sit_just_beside_the_bars_of_spec():
    """The synthetic inputs are 0.1 % (of the value) from the bars spec.py and
    compare.checks hold now: if a bar moves, these cases must move with it."""
    assert (MEDIAN_PLAIN_PCT, OFFGRID_WORST_PCT, PATH_WORST_PCT) == (25.0, 5.0, 10.0)
    assert (CHAIN_WORST_PCT, CHAIN_SLOW_OPTIMISTIC_PCT) == (3.0, 1.0)
    assert NEAR_ZERO_ABS_PS == pytest.approx(3.9) and NEAR_ZERO_LIMIT_NS == pytest.approx(0.078)
    for c in gates.CASES:
        if c.kind == "near-zero split":
            # the pair moved across SHIPPED_NEAR_ZERO_NS: 0.1 ps on either side of it, or on it
            sh = abs(c.args[0]["setup"][-1][1])
            assert sh == pytest.approx(gates.NEAR_ZERO_NS - 1e-4) or sh == gates.NEAR_ZERO_NS, sh
            continue
        if c.gate in ("median_arc_types", "median_check_types", "offgrid_worst", "paths_worst"):
            v = c.run()
            assert abs(v.value - v.bar) == pytest.approx(0.1, abs=1e-9), (c.label, v.value, v.bar)
        if c.gate == "chains_worst" or (c.gate == "chains_slow_optimistic" and c.kind == "optimistic"):
            v = c.run()
            assert abs(v.value - v.bar) == pytest.approx(0.01, abs=1e-9), (c.label, v.value, v.bar)


def test_checks_over_several_items_have_one_item_cases_either_way():
    """Each gate over several items has cases moving one item to just inside (pass) and
    just past (fail) while the rest stay inside; a failing one names that item."""
    multi = [g for g in gates.gates() if g.items]
    assert {g.function for g in multi} >= {"median_arc_types", "median_check_types", "offgrid_worst",
                                           "offgrid_checks", "paths_worst", "chains_worst",
                                           "chains_slow_optimistic", "annotation_counts", "fault_suite",
                                           "step_worst", "corner_temperatures"}
    for g in multi:
        cases = [c for c in gates.CASES if c.gate == g.function and c.item]
        assert {c.expect for c in cases} == {True, False}, g.function
        for c in cases:
            if not c.expect:
                assert c.item in c.run().detail, (g.function, c.label)


def test_the_tests_marked_one_item_are_listed():
    from osprey_latch.commands.gates_report import marked_one_item
    marked = marked_one_item(ROOT / "tests")
    # at least this file's own and the validation section's
    tests = {t for _, _, t in marked}
    assert "tests/test_validate_checks.py::test_section_one_value_past_the_rule_while_the_rest_pass" in tests
    for check, planted, test in marked:
        assert check and planted, test


def test_gates_report_is_current():
    """reports/gates.md is what `osprey-latch gates-report` writes now."""
    from osprey_latch.commands.gates_report import report
    md, problems = report()
    assert not problems, problems
    assert (ROOT / "reports" / "gates.md").read_text() == md, "run `osprey-latch gates-report`"


def test_check_value_counts_by_sign_and_names_the_rule():
    v = gates.check_value(0.010, 0.0140)
    assert not v.ok and v.unit == "ps" and v.bar == NEAR_ZERO_ABS_PS and v.counts == {"pessimistic": 1}
    v = gates.check_value(0.2, 0.1898)
    assert not v.ok and v.unit == "%" and v.bar == OFFGRID_WORST_PCT and v.counts == {"optimistic": 1}
    assert gates.check_value(0.2, 0.2).counts == {}
    # the limit between the two rules: |direct| below NEAR_ZERO_LIMIT_NS is near zero
    assert gates.check_near_zero(NEAR_ZERO_LIMIT_NS * 0.999) and not gates.check_near_zero(NEAR_ZERO_LIMIT_NS)


def test_gates_refuse_empty_or_unknown_input():
    assert not gates.median_arc_types({}).ok
    assert not gates.median_arc_types({"edge": []}).ok
    # a check type whose every value is near zero has nothing to take a median of
    v = gates.median_check_types({"hold": [(0.03, 0.01)]})
    assert not v.ok and "hold" in v.detail and "near zero" in v.detail
    assert not gates.offgrid_worst("delay", []).ok
    assert not gates.paths_worst([]).ok
    assert not gates.chains_worst([]).ok and not gates.chains_slow_optimistic([]).ok
    assert not gates.offgrid_checks([]).ok
    assert not gates.annotation_counts({}, {}).ok
    with pytest.raises(ValueError):
        gates.offgrid_worst("capacitance", [("x", 1.0)])


def test_annotation_counts_a_kind_on_one_side_only():
    v = gates.annotation_counts({"IOPATH": 3}, {"IOPATH": 3, "WIDTH": 1})
    assert not v.ok and "WIDTH: 1 for 0 expected (+1)" in v.detail


def test_a_limit_is_inclusive():
    assert gates.within(5.0, 5.0) and not gates.within(5.0 + 1e-12, 5.0)
    assert gates.paths_worst([("p", PATH_WORST_PCT)]).ok
    assert gates.offgrid_worst("delay", [("d", -OFFGRID_WORST_PCT)]).ok


def _functions(path: Path) -> dict:
    """name -> source of every function and method (Class.method) in a file."""
    text = path.read_text()
    tree = ast.parse(text)
    out = {}
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out[node.name] = ast.get_source_segment(text, node)
        elif isinstance(node, ast.ClassDef):
            for f in node.body:
                if isinstance(f, (ast.FunctionDef, ast.AsyncFunctionDef)):
                    out[f"{node.name}.{f.name}"] = ast.get_source_segment(text, f)
    return out


def _decides_by(src: str, fn: str, path: Path, funcs: dict, seen=frozenset()) -> bool:
    """``src`` calls gates.<fn> (or <fn> imported from gates), directly or through
    a function / method of the same file it calls."""
    if f"gates.{fn}(" in src or (f"{fn}(" in src and "gates import" in path.read_text()):
        return True
    for name, body in funcs.items():
        short = name.split(".")[-1]
        if name not in seen and (f"{short}(" in src or f".{short}" in src) and body != src:
            if _decides_by(body, fn, path, funcs, seen | {name}):
                return True
    return False


@pytest.mark.parametrize("g", gates.gates(), ids=lambda g: g.function)
def test_where_ci_asserts_each_gate_is_true(g):
    """Every test and product function reports/gates.md names exists and
    decides by that gate (calls it, or a method of its file that does)."""
    assert g.ci or g.via, g.function
    for rel, name in tuple(g.ci) + tuple(g.via):
        path = ROOT / rel
        funcs = _functions(path)
        assert name in funcs, f"{rel} has no {name}"
        assert _decides_by(funcs[name], g.function, path, funcs), f"{rel}::{name} does not call gates.{g.function}"
