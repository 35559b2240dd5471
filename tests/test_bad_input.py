"""Bad input is one clear line naming the file, entry or cell, given before
any run where it can be known before; nothing already written is lost.

No test here runs ngspice: a run is replaced by a tripwire (the command must
stop before it) or by a stand-in that returns fixed measurements.
"""
from __future__ import annotations

import json
import os
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from osprey_latch import characterise as characterise_mod
from osprey_latch import spice
from osprey_latch.cells import CellError, cells_dir, load_cell
from osprey_latch.cli import main
from osprey_latch.corners import KEYS, CornerFileError, default_corner_file, load_corners
from osprey_latch.spice import FolderError, Job

REPO = Path(__file__).resolve().parents[1]
CORNER = "tt_0p90V_25C"
OLD = b'{"cell": "an earlier, complete result"}\n'


def _snapshot(root: Path) -> dict[str, tuple[bytes, int]]:
    """Every file below ``root``: its bytes and modification time."""
    return {str(p.relative_to(root)): (p.read_bytes(), p.stat().st_mtime_ns)
            for p in sorted(root.rglob("*")) if p.is_file()}


@pytest.fixture
def no_run(monkeypatch):
    """A tripwire: any ngspice run the command starts fails the test."""
    def tripped(*a, **k):
        raise AssertionError("a run was started")
    monkeypatch.setattr("osprey_latch.steps.run_jobs", tripped)
    monkeypatch.setattr(spice, "run_jobs", tripped)
    monkeypatch.setattr(spice, "run_shared", tripped)
    monkeypatch.setattr(spice, "run_deck", tripped)


def _results(tmp_path: Path, *cells: str) -> Path:
    """A results folder already holding a results file per cell."""
    out = tmp_path / "results"
    for c in cells:
        f = out / CORNER / f"{c}.json"
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_bytes(OLD)
    return out


def _cli(capsys, *args: str) -> tuple[int, str]:
    rc = main(list(args))
    err = capsys.readouterr().err
    return rc, err


# --- 1. --what, and results files replaced whole --------------------------

def test_unknown_what_is_one_line_before_any_run(tmp_cache, tmp_path, capsys, no_run):
    out = _results(tmp_path, "sg13g2_inv_1")
    before = _snapshot(tmp_path)
    rc, err = _cli(capsys, "characterise", "--what", "delays", "--cells", "sg13g2_inv_1",
                   "--corners", CORNER, "--out", str(out))
    assert rc == 2
    assert err == ("osprey-latch characterise: error: --what 'delays': unknown measurement 'delays' "
                   "(allowed: delay, capacitance, constraints, charge-capacitance)\n")
    assert _snapshot(tmp_path) == before            # the results file is not replaced by an empty one
    rc, err = _cli(capsys, "characterise", "--what", " , ", "--cells", "sg13g2_inv_1", "--corners", CORNER,
                   "--out", str(out))
    assert rc == 2 and err.endswith("--what ' , ': names no measurement (allowed: delay, capacitance, constraints, "
                                   "charge-capacitance)\n")
    assert _snapshot(tmp_path) == before


def test_unknown_what_refused_by_characterise(kit, header, corners, tmp_cache, tmp_path, no_run):
    out = _results(tmp_path, "sg13g2_inv_1")
    before = _snapshot(tmp_path)
    with pytest.raises(ValueError, match=r"^unknown measurement 'delays' \(allowed: delay, capacitance, "
                                         r"constraints, charge-capacitance\)$"):
        characterise_mod.characterise([load_cell("sg13g2_inv_1", kit)], [corners[CORNER]], kit,
                                      what=("delays",), out_dir=out, h=header, quiet=True)
    assert _snapshot(tmp_path) == before


def _fake_delays(bad_cell: str):
    """A stand-in for the delay measurement: fills every table at once (no
    run); the tables of ``bad_cell`` hold a point that was not measured (NaN)."""
    def delay_steps(cell, arcs, h, corner, kit, tables, netlist=None):
        v = np.nan if cell.name == bad_cell else 0.25
        for arc in arcs:
            tables[arc.key] = {(o.output, t): np.full((len(h.delay_slews), len(h.delay_loads)), v)
                               for o in arc.outputs
                               for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        return []
    return delay_steps


def test_results_replaced_only_when_every_record_is_complete(kit, header, corners, tmp_cache, tmp_path,
                                                              monkeypatch, no_run):
    cells = [load_cell("sg13g2_inv_1", kit), load_cell("sg13g2_buf_1", kit)]
    out = _results(tmp_path, "sg13g2_inv_1", "sg13g2_buf_1")
    before = _snapshot(out)
    monkeypatch.setattr(characterise_mod, "delay_steps", _fake_delays("sg13g2_buf_1"))
    bad = out / CORNER / "sg13g2_buf_1.json"
    with pytest.raises(ValueError) as e:
        characterise_mod.characterise(cells, [corners[CORNER]], kit, what=("delay",), out_dir=out, h=header,
                                      quiet=True)
    assert str(e.value) == (f"{bad}: NaN in a result table: a point was not measured "
                            f"(no results file written)")
    assert _snapshot(out) == before                 # the complete inv_1 record did not replace its file either

    monkeypatch.setattr(characterise_mod, "delay_steps", _fake_delays("none"))
    paths = characterise_mod.characterise(cells, [corners[CORNER]], kit, what=("delay",), out_dir=out,
                                          h=header, quiet=True)
    assert paths == [out / CORNER / "sg13g2_inv_1.json", bad]
    for p in paths:
        rec = json.loads(p.read_text())
        assert rec["delay"][0]["outputs"][0]["tables"]["cell_rise"][0][0] == 0.25
    assert sorted(f.name for f in (out / CORNER).iterdir()) == ["sg13g2_buf_1.json", "sg13g2_inv_1.json"]


class _HalfWriter:
    """A file whose write stops half-way with a full disk."""
    def __init__(self, f):
        self.f = f

    def write(self, text):
        self.f.write(text[:len(text) // 2])
        self.f.flush()
        raise OSError(28, "No space left on device")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.f.close()


@pytest.mark.parametrize("where", ["write", "rename"])
def test_a_write_that_fails_leaves_the_old_file(tmp_path, monkeypatch, where):
    f = _results(tmp_path, "sg13g2_inv_1") / CORNER / "sg13g2_inv_1.json"
    before = _snapshot(tmp_path)
    if where == "write":
        real = os.fdopen
        monkeypatch.setattr(os, "fdopen", lambda fd, mode: _HalfWriter(real(fd, mode)))
    else:
        def no_rename(a, b):
            raise OSError(28, "No space left on device")
        monkeypatch.setattr(os, "replace", no_rename)
    with pytest.raises(OSError, match="No space left"):
        spice.atomic_write(f, json.dumps({"cell": "sg13g2_inv_1", "delay": list(range(1000))}))
    assert _snapshot(tmp_path) == before            # old bytes, and no half-written file beside them


# --- 2. the run cache ------------------------------------------------------

DECK = "* a deck\n.tran 1p 1n\n.end\n"
GOOD = {"measures": {"a": 1.5e-10, "b": 2.5e-10}, "elapsed": 0.1, "points": 120}


@pytest.fixture
def fake_ngspice(monkeypatch):
    """A stand-in for ngspice that counts its runs and returns GOOD."""
    ran = []
    monkeypatch.setattr(spice, "ngspice_version", lambda: "stand-in ngspice")
    monkeypatch.setattr(spice, "run_shared", lambda *a, **k: None)

    def run_deck(job, kit, keep_dir=None):
        ran.append(job.name)
        return dict(GOOD)
    monkeypatch.setattr(spice, "run_deck", run_deck)
    return ran


def _entry(kit, job: Job) -> Path:
    return spice._cache_path(spice.cache_key(job, kit.model_fingerprint(job.netlists), "stand-in ngspice"))


@pytest.mark.parametrize("content,why", [
    (b'{"measures": {"a": 1.0', "not readable as JSON (JSONDecodeError)"),
    (b"\xff\xfe\x00garbage", "not readable as JSON (UnicodeDecodeError)"),
    (b"[1, 2]", "not a JSON object"),
    (b"{}", "no measurements"),
    (b'{"name": "t/bad", "measures": {}}', "no measurements"),
    (b'{"name": "t/bad", "measures": {"a": 1.0}}', "no measurement b"),
    (b'{"name": "t/bad", "measures": {"a": 1.0, "b": "2e-10"}}', "measurement b = '2e-10' is not a number"),
    (b'{"name": "t/bad", "measures": {"a": 1.0, "b": NaN}}', "measurement b = nan is not a number"),
    (b'{"name": "t/bad", "measures": {"a": 1.0, "b": null}}', "measurement b = None is not a number"),
], ids=["truncated", "binary", "list", "empty", "empty-measures", "missing", "text", "nan", "null"])
def test_bad_cache_entry_is_a_miss_warned_once_and_replaced(kit, tmp_cache, fake_ngspice, capsys, content, why):
    bad_job = Job("t/bad", DECK, expect=("a", "B"))
    good_job = Job("t/good", DECK.replace("1n", "2n"), expect=("a", "b"))
    bad, good = _entry(kit, bad_job), _entry(kit, good_job)
    for p, text in ((bad, content), (good, json.dumps({"name": "t/good", **GOOD}).encode())):
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_bytes(text)
    good_before = _snapshot(good.parent)

    res = spice.run_jobs([bad_job, good_job, bad_job], kit, n_jobs=1, quiet=True)
    assert fake_ngspice == ["t/bad"]                    # run again, once; the complete entry is a hit
    assert [r["measures"] for r in res] == [GOOD["measures"]] * 3
    assert [r["cached"] for r in res] == [False, True, True]
    assert capsys.readouterr().err == f"[cache] {bad}: {why}; not used, its deck runs again\n"
    assert json.loads(bad.read_text()) == {"name": "t/bad", **GOOD}     # replaced by the good result
    assert _snapshot(good.parent) == good_before

    res = spice.run_jobs([bad_job], kit, n_jobs=1, quiet=True)          # now a hit, no warning
    assert fake_ngspice == ["t/bad"] and res[0]["cached"] and capsys.readouterr().err == ""


def test_warned_once_per_entry(kit, tmp_cache, capsys):
    job = Job("t/bad", DECK, expect=("a",))
    key = spice.cache_key(job, "fp", "v")
    p = spice._cache_path(key)
    p.parent.mkdir(parents=True)
    p.write_text("{}")
    assert spice.cache_get(key, job) is None and spice.cache_get(key, job) is None
    assert capsys.readouterr().err == f"[cache] {p}: no measurements; not used, its deck runs again\n"


def test_complete_entry_with_an_allowed_failure_is_a_hit(kit, tmp_cache, fake_ngspice, capsys):
    job = Job("t/allowed", DECK, expect=("a",), allow_failed=("C",))
    entry = {"name": "t/allowed", "measures": {"a": 1.0, "c": None}, "elapsed": 0.2}
    p = _entry(kit, job)
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(entry))
    res = spice.run_jobs([job], kit, n_jobs=1, quiet=True)
    assert fake_ngspice == [] and res[0]["measures"] == {"a": 1.0, "c": None} and res[0]["cached"]
    assert capsys.readouterr().err == ""
    assert spice.incomplete({"measures": {"a": 1.0}}, job) == "no measurement c"


# --- 3. output and work folders ------------------------------------------
# The tests run as root, which writes through any permission bits: a folder
# that cannot be made is tested as a path below a regular file.

def test_out_below_a_regular_file_is_one_line_before_any_run(tmp_cache, tmp_path, capsys, no_run):
    blocker = tmp_path / "notes.txt"
    blocker.write_bytes(b"a regular file\n")
    out = _results(tmp_path, "sg13g2_inv_1")
    before = _snapshot(tmp_path)
    rc, err = _cli(capsys, "characterise", "--cells", "sg13g2_inv_1", "--corners", CORNER,
                   "--out", str(blocker / "results"))
    assert rc == 2
    assert err == (f"osprey-latch characterise: error: results folder {blocker}/results/{CORNER}: "
                   f"{blocker} is a file, not a folder\n")
    assert _snapshot(tmp_path) == before
    assert out.exists()


@pytest.mark.parametrize("env,what", [("OSPREY_BUILD", "build folder"), ("OSPREY_CACHE", "run cache folder")])
def test_work_folder_naming_a_file_is_one_line_before_any_run(tmp_cache, tmp_path, capsys, monkeypatch, no_run,
                                                              env, what):
    blocker = tmp_path / "afile"
    blocker.write_bytes(b"not a folder\n")
    out = _results(tmp_path, "sg13g2_inv_1")
    monkeypatch.setenv(env, str(blocker))
    before = _snapshot(tmp_path)
    rc, err = _cli(capsys, "characterise", "--cells", "sg13g2_inv_1", "--corners", CORNER, "--out", str(out))
    assert rc == 2
    assert err == f"osprey-latch characterise: error: {what} ({env}) {blocker}: {blocker} is a file, not a folder\n"
    assert _snapshot(tmp_path) == before


def test_run_jobs_checks_the_build_folder_before_any_run(kit, tmp_cache, tmp_path, fake_ngspice, monkeypatch):
    blocker = tmp_path / "afile"
    blocker.write_bytes(b"not a folder\n")
    monkeypatch.setenv("OSPREY_BUILD", str(blocker / "build"))
    with pytest.raises(FolderError) as e:
        spice.run_jobs([Job("t/x", DECK, expect=("a",))], kit, n_jobs=1, quiet=True)
    assert str(e.value) == f"build folder (OSPREY_BUILD) {blocker}/build: {blocker} is a file, not a folder"
    assert fake_ngspice == [] and blocker.read_bytes() == b"not a folder\n"


# --- 4. a kit cell the project has no description of -----------------------

def test_kit_cell_without_description_says_so(kit, tmp_cache, tmp_path, capsys, no_run):
    assert "sg13g2_inv_2" in kit.celllist() and not (cells_dir() / "sg13g2_inv_2.toml").exists()
    out = _results(tmp_path, "sg13g2_inv_1")
    before = _snapshot(tmp_path)
    rc, err = _cli(capsys, "characterise", "--cells", "sg13g2_inv_1,sg13g2_inv_2", "--corners", CORNER,
                   "--out", str(out))
    assert rc == 2
    assert err == ("osprey-latch characterise: error: cell sg13g2_inv_2: the kit has sg13g2_inv_2 but the project "
                   f"has no description of it ({cells_dir() / 'sg13g2_inv_2.toml'})\n")
    assert _snapshot(tmp_path) == before


def test_name_the_kit_does_not_have_says_so(kit):
    assert "sg13g2_inv_9" not in kit.celllist()
    with pytest.raises(CellError) as e:
        load_cell("sg13g2_inv_9", kit)
    assert str(e.value) == (f"cell sg13g2_inv_9: the kit has no cell of this name (its cell list "
                            f"{kit.celllist_file}) and the project has no description of it")


# --- 5. corner file: the line of the corner's table ------------------------

def _corner_file(tmp_path: Path, drop: str | None = None, set_vdd: str | None = None) -> tuple[Path, int, int]:
    """The shipped corner file with one key of ss_0p81V_m40C dropped or its
    vdd changed; the line of that corner's table header and of its vdd."""
    lines = default_corner_file().read_text().splitlines()
    header = lines.index("[corner.ss_0p81V_m40C]")
    vdd = next(i for i in range(header, len(lines)) if lines[i].startswith("vdd ="))
    if set_vdd is not None:
        lines[vdd] = f"vdd = {set_vdd}"
    if drop is not None:
        key = next(i for i in range(header, len(lines)) if lines[i].startswith(f"{drop} ="))
        del lines[key]
    f = tmp_path / "corners.toml"
    f.write_text("\n".join(lines) + "\n")
    return f, header + 1, vdd + 1


@pytest.mark.parametrize("key", KEYS)
def test_corner_missing_key_names_file_and_line(tmp_path, key):
    f, line, _ = _corner_file(tmp_path, drop=key)
    with pytest.raises(CornerFileError) as e:
        load_corners(f)
    assert str(e.value) == (f"{f}:{line}: corner ss_0p81V_m40C has no {key} "
                            f"(key 'corner.ss_0p81V_m40C.{key}' missing)")


def test_corner_bad_value_names_its_line(tmp_path):
    f, _, line = _corner_file(tmp_path, set_vdd="8.1")
    with pytest.raises(CornerFileError) as e:
        load_corners(f)
    assert str(e.value) == (f"{f}:{line}: key 'corner.ss_0p81V_m40C.vdd': 8.1 is not a supply in volts "
                            f"between 0.3 and 2.0")


def test_corner_missing_key_from_the_command_line(tmp_cache, tmp_path, capsys, no_run):
    f, line, _ = _corner_file(tmp_path, drop="vdd")
    out = _results(tmp_path, "sg13g2_inv_1")
    before = _snapshot(tmp_path)
    rc, err = _cli(capsys, "characterise", "--corner-file", str(f), "--corners", CORNER, "--cells", "sg13g2_inv_1",
                   "--out", str(out))
    assert rc == 2
    assert err == (f"osprey-latch characterise: error: {f}:{line}: corner ss_0p81V_m40C has no vdd "
                   f"(key 'corner.ss_0p81V_m40C.vdd' missing)\n")
    assert _snapshot(tmp_path) == before


# --- 6. run folders of dead workers --------------------------------------

def _python(code: str, build: Path, **kw) -> subprocess.Popen:
    env = dict(os.environ, OSPREY_BUILD=str(build), PYTHONPATH=str(REPO))
    return subprocess.Popen([sys.executable, "-c", code], env=env, stdout=subprocess.PIPE, text=True, **kw)


def test_run_folders_of_dead_workers_removed_at_start(tmp_path):
    build = tmp_path / "build"
    runs = build / "run"
    # a worker killed by SIGKILL: its exit handler never runs, its folder stays
    worker = _python("from osprey_latch.spice import run_dir; print(run_dir(), flush=True); "
                     "import time; time.sleep(600)", build)
    dead = Path(worker.stdout.readline().strip())
    (dead / "deck-1").mkdir()
    worker.send_signal(signal.SIGKILL)
    worker.wait()
    worker.stdout.close()
    assert dead == runs / str(worker.pid) and dead.is_dir()
    assert not spice._alive(worker.pid)
    live = runs / str(os.getpid())                # this test's process, alive
    live.mkdir()
    (live / "deck.sp").write_bytes(b"* in use\n")
    other = runs / "notes"                        # not a run folder
    other.mkdir()
    (other / "x").write_bytes(b"x\n")
    kept = _snapshot(runs)
    kept = {k: v for k, v in kept.items() if not k.startswith(str(worker.pid))}

    start = _python("from osprey_latch.spice import run_dir; print(run_dir())", build)
    mine = Path(start.communicate()[0].strip())
    assert start.returncode == 0
    assert mine.parent == runs and mine.name == str(start.pid)
    assert not dead.exists()
    assert sorted(p.name for p in runs.iterdir()) == sorted([str(os.getpid()), "notes"])  # its own: gone at exit
    assert _snapshot(runs) == kept
