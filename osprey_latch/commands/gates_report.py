"""reports/gates.md: every gate (osprey_latch/gates.py), its bar, where CI
asserts it, its just-inside and just-past cases (gates.CASES, the very inputs
tests/test_gates.py runs), per check over several items its one-item cases
(those of gates.CASES and the tests marked ``one_item``), and the list of
figures not yet met as CI prints it."""
from __future__ import annotations

import ast
import sys
from pathlib import Path

NAME = "gates-report"
HELP = "write reports/gates.md: every gate, its bar, where CI asserts it, its cases just inside and just past"


def add_arguments(p):
    p.add_argument("--reports", default="reports")


def _root() -> Path:
    return Path(__file__).resolve().parents[2]


def _num(x) -> str:
    if isinstance(x, bool) or x is None:
        return str(x)
    if isinstance(x, (int, float)):
        return f"{x:.6g}"
    return str(x)


def show(x) -> str:
    """A case's input, compact, as Markdown cell text."""
    if isinstance(x, dict):
        return "{" + "; ".join(f"{k}: {show(v)}" for k, v in x.items()) + "}"
    if isinstance(x, (list, tuple)):
        return "[" + ", ".join(show(v) for v in x) + "]" if isinstance(x, list) else \
            "(" + ", ".join(show(v) for v in x) + ")"
    return _num(x)


def cell(text: str) -> str:
    """Text for one Markdown table cell."""
    return str(text).replace("|", "\\|")


def marked_one_item(tests: Path) -> list[tuple[str, str, str]]:
    """(check, what is planted, test) of every test under ``tests`` marked
    ``@pytest.mark.one_item(check, planted)``, in file and line order."""
    out = []
    for path in sorted(tests.glob("test_*.py")):
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                continue
            for d in node.decorator_list:
                if (isinstance(d, ast.Call) and isinstance(d.func, ast.Attribute) and d.func.attr == "one_item"
                        and len(d.args) == 2 and all(isinstance(a, ast.Constant) for a in d.args)):
                    out.append((d.args[0].value, d.args[1].value,
                                f"{path.parent.name}/{path.name}::{node.name}", node.lineno))
    out.sort(key=lambda x: (x[0].lower(), x[2].split("::")[0], x[3]))
    return [x[:3] for x in out]


def report() -> tuple[str, list]:
    from .. import gates, unmet
    from ..catalogue import defined
    root = _root()
    problems = []
    L = ["# Gates", "",
         "Made by `osprey-latch gates-report`. Every pass/fail decision CI and the report commands make on a "
         "measured figure is one small pure function of `osprey_latch/gates.py` (plain numbers in; a verdict "
         "out: pass or fail, the value, the bar, one line naming the worst item). Bars come from "
         "`osprey_latch/spec.py`, the near-zero check bound with its measured reason there. A limit is "
         "inclusive: a value equal to its bar passes.", "",
         "Each gate runs below on synthetic inputs just inside its limit (must pass) and just past it (must "
         "fail), on each side and for each kind: the table `gates.CASES`, which `tests/test_gates.py` runs "
         "case by case (no ngspice; the verdicts shown are computed by this command).", "",
         "## The gates", "",
         "| gate | function | bar | where CI asserts it (real data) | decided by it in the product | cases |",
         "|---|---|---|---|---|---:|"]
    for g in gates.gates():
        for rel, name in tuple(g.ci) + tuple(g.via):
            path = root / rel
            if not path.is_file() or name not in defined(path):
                problems.append(f"{g.function}: {rel} has no {name}")
        ci = "<br>".join(f"`{rel}::{name}`" for rel, name in g.ci) or \
            "none on measured data (synthetic cases only; see below)"
        via = "<br>".join(f"`{rel}` `{name}`" for rel, name in g.via) or "-"
        n = sum(1 for c in gates.CASES if c.gate == g.function)
        L.append(f"| {cell(g.title)} | `{g.function}` | {cell(g.bar)} | {ci} | {via} | {n} |")
    L += ["", "Every gate's cases also run in CI: `tests/test_gates.py::test_case` (one test per case below); "
          "`tests/test_gates.py::test_where_ci_asserts_each_gate_is_true` checks that each place named above "
          "exists and decides by its gate.", "",
          "The off-grid timing-check rule (`check_value`, `offgrid_checks`) decides `osprey-latch validate` and "
          "`osprey-latch check-grid-study`; the CI gate's sample does not search its checks off the grid, and "
          "the measured figures miss the rule at every new corner: they are rows of the list of unmet figures "
          "at the end.", ""]
    for g in gates.gates():
        cases = [c for c in gates.CASES if c.gate == g.function]
        L += [f"## `{g.function}`: {g.title}", "", f"Bar: {g.bar}. Input: {g.inputs}.", "",
              "| kind | case | input | expected | verdict | detail |", "|---|---|---|---|---|---|"]
        for c in cases:
            v = c.run()
            if v.ok is not c.expect:
                problems.append(f"{g.function} [{c.kind}: {c.label}]: expected "
                                f"{'pass' if c.expect else 'fail'}, got {v}")
            got = "pass" if v.ok else "fail"
            mark = "" if v.ok is c.expect else " **WRONG**"
            args = ", ".join(show(a) for a in c.args)
            L.append(f"| {cell(c.kind)} | {cell(c.label)} | {cell(args)} | "
                     f"{'must pass' if c.expect else 'must fail'} | {got}{mark} | "
                     f"{cell(v.detail)} |")
        L.append("")
    L += ["## One-item cases per check over several items", "",
          "A check over several items (corners, pins, arcs, kinds, ...) must fail when a single item is just past "
          "its limit while the rest pass, for each side of the limit and each term of the verdict, and pass when "
          "that item is just inside. For the gates above these are the cases that move one item (the rest "
          "inside); for the checks that live in tests (comparisons with the specification, the tools' readings, "
          "the list of unmet figures), the tests marked `one_item` (`@pytest.mark.one_item(check, planted)`), "
          "each run by CI.", ""]
    for g in gates.gates():
        if not g.items:
            continue
        cases = [c for c in gates.CASES if c.gate == g.function and c.item]
        if not cases:
            problems.append(f"{g.function}: a check over {g.items} with no one-item case")
        L += [f"### `{g.function}` (over {g.items})", "",
              "| term / side | one item | case | expected | verdict |", "|---|---|---|---|---|"]
        for c in cases:
            v = c.run()
            L.append(f"| {cell(c.kind)} | {cell(c.item)} | {cell(c.label)} | "
                     f"{'must pass' if c.expect else 'must fail'} | {'pass' if v.ok else 'fail'} |")
        L.append("")
    marked = marked_one_item(root / "tests")
    checks = list(dict.fromkeys(m[0] for m in marked))
    for chk in checks:
        L += [f"### {chk}", "", "| planted | test |", "|---|---|"]
        L += [f"| {cell(what)} | `{test}` |" for c, what, test in marked if c == chk]
        L.append("")
    L += ["## Figures not yet met", "",
          "The list as CI prints it (`osprey_latch.unmet.render()`, from `UNMET.toml`):", ""]
    L.append(unmet.render().rstrip("\n"))
    if problems:
        L += ["", "## FAILURES", ""] + [f"- {p}" for p in problems]
    return "\n".join(L) + "\n", problems


def run(args) -> int:
    from ..spice import atomic_write
    md, problems = report()
    out = Path(args.reports) / "gates.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    atomic_write(out, md)
    print(out)
    if problems:
        print("osprey-latch gates-report: FAILED\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0
