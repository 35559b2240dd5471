"""OpenSTA and Yosys read the written Liberty; Yosys maps the test
designs onto it; make rebuilds only what changed.  A missing ``sta``,
``yosys`` or ``make`` fails the test that needs it, naming the tool
(tests/tools.py)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tools import missing, tool
from liberty_cases import CORNER, case_cells, results_copy
from osprey_latch.commands.liberty import build, fragment_path
from osprey_latch.corners import load_corners
from osprey_latch.liberty.check import COUNTER, LATCHES, check_library, run_sta, yosys_map, yosys_read

REPO = Path(__file__).resolve().parents[1]


def test_a_missing_tool_fails_the_test_naming_it(monkeypatch):
    """tests/tools.py: a tool not on PATH fails the test with its name."""
    monkeypatch.setenv("PATH", "/nonexistent")
    for name in ("ngspice", "sta", "yosys", "iverilog", "vvp", "make"):
        with pytest.raises(pytest.fail.Exception) as e:
            tool(name)
        assert str(e.value) == missing(name) and str(e.value).startswith(f"{name} not found on PATH")


@pytest.fixture(scope="module", params=[False, True], ids=["delay", "with-constraints"])
def lib(request, tmp_path_factory):
    tmp = tmp_path_factory.mktemp("tools")
    res = results_copy(tmp / "results", constraints=request.param)
    (path,) = build(case_cells(), [load_corners()[CORNER]], tmp / "results", tmp / "lib")
    return path, res, tmp / "lib"


def test_sta_reads_library_without_any_warning(lib):
    tool("sta")
    path, _, base = lib
    r = run_sta([path])
    assert r.rc == 0 and r.problems == [], r.output
    assert f"osprey: read {path}" in r.output
    for cell in case_cells():          # each fragment on its own, too
        f = fragment_path(CORNER, cell, base)
        r = run_sta([f])
        assert r.problems == [], (cell, r.output)


def test_sta_check_sees_a_warning(tmp_path, lib):
    """The check can fail: a table naming an undefined template draws a warning."""
    tool("sta")
    path, _, _ = lib
    bad = tmp_path / "bad.lib"
    bad.write_text(path.read_text().replace("cell_rise (TIMING_DELAY_7x7ds1)", "cell_rise (NO_SUCH_TEMPLATE)", 1))
    r = run_sta([bad])
    assert r.problems and any("NO_SUCH_TEMPLATE" in p or "Warning" in p for p in r.problems)


def test_yosys_reads_library(lib):
    tool("yosys")
    r = yosys_read(lib[0])
    assert r.rc == 0 and r.problems == []
    assert "Imported 10 cell types from liberty file." in r.output


# A constant in sg13g2_sdfbbp_1's next_state: legal Liberty (D*1 is D) that
# OpenSTA reads without a word, while Yosys's dfflibmap warns on it -- without
# the "Warning:" prefix, counted only in Yosys's closing line.
NEXT_STATE = 'next_state : "(SCE*SCD)+(!SCE*D)";'
NEXT_STATE_CONSTANT = 'next_state : "(SCE*SCD)+(!SCE*D*1)";'
YOSYS_WARNINGS = ["Warning: unrecognised character 1 while parsing Liberty expression (SCE*SCD)+(!SCE*D*1)",
                  "Warning: expected ')' instead of 1 while parsing Liberty expression '(SCE*SCD)+(!SCE*D*1)'"]


def _planted(path: Path, out: Path) -> Path:
    text = path.read_text()
    assert text.count(NEXT_STATE) == 1, path
    out.write_text(text.replace(NEXT_STATE, NEXT_STATE_CONSTANT))
    return out

@pytest.mark.one_item('Yosys reading a written library',
                      "one cell's next_state made to warn (counter and latch mappings name it); one unclosed "
                      'parenthesis (the count reported)')
def test_yosys_check_sees_a_warning(tmp_path, lib):
    """The check can fail on Yosys alone: the planted library reads clean in
    OpenSTA and maps as before, and each Yosys mapping names the warning."""
    tool("sta", "yosys")
    path, res, _ = lib
    bad = _planted(path, tmp_path / "bad.lib")
    assert run_sta([bad]).problems == []
    for design, top in ((COUNTER, "counter4"), (LATCHES, "latches")):
        assert yosys_map(bad, design, top).run.problems == YOSYS_WARNINGS, top
        assert yosys_map(path, design, top).run.problems == [], top
    chk = check_library(bad, res)
    assert chk.failures == [f"Yosys mapping {d.name}: {w}" for d in (COUNTER, LATCHES) for w in YOSYS_WARNINGS]
    assert chk.counter.cells == check_library(path, res).counter.cells
    # an unclosed parenthesis: Yosys cuts its warning's text short; its closing count still shows it
    cut = tmp_path / "cut.lib"
    cut.write_text(path.read_text().replace(NEXT_STATE, 'next_state : "(SCE*SCD)+(!SCE*D";'))
    (problem,) = yosys_map(cut, COUNTER, "counter4").run.problems
    assert re.fullmatch(r"Warning: yosys counted [1-9]\d* warnings, 0 of them printed as a 'Warning:' line", problem)


def _report_rows(text: str) -> dict[str, str]:
    """library -> status of the report's table."""
    return dict(re.findall(r"^\| `([^`]+)` \|.*\| ([^|]+) \|$", text, re.M))

@pytest.mark.one_item('Liberty check over several libraries',
                      'one planted library beside a clean one: only its row fails')
def test_the_check_over_two_libraries_fails_the_planted_one_alone(tmp_path, lib):
    """`osprey-latch liberty check` over two libraries: the planted one fails,
    named with its warning, and the other passes; with both clean, both pass."""
    tool("sta", "yosys")
    from osprey_latch import figures
    from osprey_latch.cli import main
    path, res, _ = lib
    good = tmp_path / "good.lib"
    shutil.copy(path, good)
    bad = _planted(path, tmp_path / "bad.lib")
    report = tmp_path / "reports" / "liberty.md"
    report.parent.mkdir()
    args = ["liberty", "check", "--libs", str(good), str(bad), "--results-dir", str(res.parent),
            "--report", str(report)]
    assert main(args) == 1
    text = report.read_text()
    assert _report_rows(text) == {"good.lib": "pass", "bad.lib": "**FAIL**"}
    good_part, bad_part = text.split("## `good.lib`")[1].split("## `bad.lib`")
    assert "Failures:" not in good_part
    assert [l for l in bad_part.splitlines() if l.startswith("- ")] == [
        f"- Yosys mapping {d.name}: {w}" for d in (COUNTER, LATCHES) for w in YOSYS_WARNINGS]
    (fig,) = figures.liberty(report.parent)
    assert not fig.met and fig.values == {"libraries": 2, "bad": 1}
    shutil.copy(path, bad)                   # the twin: both clean
    assert main(args) == 0
    assert _report_rows(report.read_text()) == {"good.lib": "pass", "bad.lib": "pass"}
    (fig,) = figures.liberty(report.parent)
    assert fig.met and fig.values == {"libraries": 2, "bad": 0}


def test_counter_maps_onto_dfrbp_2(lib):
    tool("yosys")
    m = yosys_map(lib[0], COUNTER, "counter4")
    assert m.run.problems == [] and m.unmapped == []
    flops = {c: n for c, n in m.cells.items() if "df" in c}
    assert flops == {"sg13g2_dfrbp_2": 4}
    assert set(m.cells) <= set(case_cells())
    assert sum(m.cells.values()) > 4          # the adder logic is there too


def test_latches_map_onto_dlhq_and_dllrq(lib):
    tool("yosys")
    m = yosys_map(lib[0], LATCHES, "latches")
    assert m.unmapped == []
    assert {c: n for c, n in m.cells.items() if "dl" in c} == {"sg13g2_dlhq_1": 2, "sg13g2_dllrq_1": 2}


def test_full_check_passes(lib):
    tool("sta", "yosys")
    path, res, _ = lib
    chk = check_library(path, res)
    assert chk.failures == []
    assert chk.sta_linked is not None and chk.sta_linked.problems == []
    assert "osprey: linked counter4" in chk.sta_linked.output and "(MET)" in chk.sta_linked.output
    assert chk.rt.mismatches == [] and chk.rt.tables >= 102


def _make(args, env):
    return subprocess.run([tool("make"), "--no-print-directory", *args], cwd=REPO, env=env,
                          capture_output=True, text=True)


def test_make_lib_rebuilds_only_changed_fragments(tmp_path):
    build_dir = tmp_path / "build"
    res = results_copy(build_dir / "results")
    runner = f"env PYTHONPATH={REPO} {sys.executable} -m osprey_latch.cli"
    cells = ["sg13g2_dlhq_1", "sg13g2_inv_1", "sg13g2_buf_1"]
    env = dict(os.environ)
    old = time.time() - 10
    cells_dir = tmp_path / "cells"          # mtimes of copies, not of the checkout's descriptions
    cells_dir.mkdir()
    for c in cells:
        shutil.copy(REPO / "osprey_latch" / "cells" / f"{c}.toml", cells_dir)
        os.utime(cells_dir / f"{c}.toml", (old - 10, old - 10))
    args = [f"BUILD={build_dir}", f"CELLS_DIR={cells_dir}", f"CORNER={CORNER}", f"OSPREY={runner}", "OSPREY_DEP=",
            f"LIB_CELLS={' '.join(cells)}"]
    for f in res.glob("*.json"):
        os.utime(f, (old, old))
    r = _make(["lib", *args], env)
    assert r.returncode == 0, r.stdout + r.stderr
    lib = build_dir / "lib" / f"osprey_latch_{CORNER}.lib"
    assert lib.is_file() and "characterise" not in r.stdout
    assert r.stdout.count("liberty fragment") == 3 and r.stdout.count("liberty merge") == 1
    r = _make(["-n", "lib", *args], env)
    assert r.stdout.strip() == "" or "Nothing to be done" in r.stdout
    os.utime(res / "sg13g2_inv_1.json", None)      # a re-characterised cell
    r = _make(["-n", "lib", *args], env)
    assert r.stdout.count("liberty fragment") == 1 and "--cell sg13g2_inv_1" in r.stdout
    assert r.stdout.count("liberty merge") == 1 and "characterise" not in r.stdout
    assert not any(l.startswith("rm ") for l in r.stdout.splitlines())   # results are precious
    os.utime(cells_dir / "sg13g2_buf_1.toml", None)  # a changed description: re-characterise that cell
    r = _make(["-n", "lib", *args], env)
    assert r.stdout.count("characterise --cells sg13g2_buf_1 ") == 1 and r.stdout.count("characterise") == 1
    assert r.stdout.count("liberty fragment") == 2
