"""`nokit`: a kit other than ihp-sg13g2 is one clear error before anything runs.

``PDK`` other than ``ihp-sg13g2`` (unset means ``ihp-sg13g2``), or a
``PDK_ROOT`` with no ``ihp-sg13g2`` in it, is refused by the kit
(``osprey_latch.kit.check_env``), by the command line before it creates a
folder or runs a tool, and by ``make`` before it installs or builds anything.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from osprey_latch.kit import PDK_NAME, Kit, KitError, check_env
from tools import tool

REPO = Path(__file__).resolve().parents[1]


def _root() -> str:
    return os.environ["PDK_ROOT"]


def test_nokit_pdk_refused(monkeypatch):
    with pytest.raises(KitError, match=r"PDK=nokit: this project characterises the ihp-sg13g2 kit only"):
        check_env({"PDK": "nokit", "PDK_ROOT": _root()})
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="PDK=nokit"):
        Kit.from_env()


def test_nokit_pdk_root_without_ihp_refused(tmp_path):
    (tmp_path / "nokit").mkdir()                  # another kit is there, ours is not
    with pytest.raises(KitError, match=rf"PDK_ROOT={tmp_path} holds no ihp-sg13g2 folder"):
        check_env({"PDK": PDK_NAME, "PDK_ROOT": str(tmp_path)})
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        check_env({"PDK": PDK_NAME})


def test_nokit_unset_pdk_means_ihp_sg13g2(monkeypatch):
    assert check_env({"PDK_ROOT": _root()}) == Path(_root()) / PDK_NAME
    assert check_env({"PDK": "", "PDK_ROOT": _root()}) == Path(_root()) / PDK_NAME
    assert check_env({"PDK": PDK_NAME, "PDK_ROOT": _root()}) == Path(_root()) / PDK_NAME
    monkeypatch.delenv("PDK", raising=False)
    assert Kit.from_env().pdk_dir == Path(_root()) / PDK_NAME


def _tripwires(folder: Path) -> tuple[Path, Path]:
    """A PATH folder whose ngspice / sta / yosys / iverilog / vvp only leave a
    mark: any tool started by the refused command shows up in ``marks``."""
    bin_dir, marks = folder / "bin", folder / "marks"
    bin_dir.mkdir(parents=True)
    for name in ("ngspice", "sta", "yosys", "iverilog", "vvp"):
        f = bin_dir / name
        f.write_text(f"#!/bin/sh\necho {name} >> {marks}\nexit 1\n")
        f.chmod(0o755)
    return bin_dir, marks


def _cli(env_over: dict, tmp: Path, *args: str) -> subprocess.CompletedProcess:
    bin_dir, _ = _tripwires(tmp / "trip")
    run = tmp / "run"
    run.mkdir()
    env = dict(os.environ, OSPREY_BUILD=str(run / "build"), OSPREY_CACHE=str(run / "cache"),
               OSPREY_GATE=str(run / "gate"), PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}",
               PYTHONPATH=str(REPO), **env_over)
    return subprocess.run([sys.executable, "-m", "osprey_latch.cli", *args], cwd=run, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("args", [("characterise", "--cells", "sg13g2_inv_1", "--corners", "tt_0p90V_25C"),
                                  ("gate-build",)], ids=["characterise", "gate-build"])
def test_nokit_cli_refuses_before_anything_runs(tmp_path, args):
    r = _cli({"PDK": "nokit"}, tmp_path, *args)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.strip() == (f"osprey-latch {args[0]}: error: PDK=nokit: this project characterises "
                                f"the ihp-sg13g2 kit only (set PDK=ihp-sg13g2 or unset it)")
    assert "Traceback" not in r.stderr and r.stdout == ""
    assert list((tmp_path / "run").iterdir()) == []          # no build folder, no cache, no gate folder
    assert not (tmp_path / "trip" / "marks").exists()         # no tool started


def test_nokit_cli_refuses_a_pdk_root_without_ihp(tmp_path):
    empty = tmp_path / "pdks"
    empty.mkdir()
    r = _cli({"PDK": PDK_NAME, "PDK_ROOT": str(empty)}, tmp_path, "characterise", "--cells", "sg13g2_inv_1",
             "--corners", "tt_0p90V_25C")
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert f"PDK_ROOT={empty} holds no ihp-sg13g2 folder" in r.stderr
    assert list((tmp_path / "run").iterdir()) == []
    assert not (tmp_path / "trip" / "marks").exists()


def test_nokit_make_refuses_before_anything_runs(tmp_path):
    """`make all PDK=nokit` overrides the Makefile's PDK and is refused at once
    (no venv, no build folder), although the Makefile states PDK := ihp-sg13g2."""
    make = tool("make")
    build = tmp_path / "build"
    for target in ("all", "test"):
        r = subprocess.run([make, "--no-print-directory", target, "PDK=nokit", f"BUILD={build}",
                            f"VENV={tmp_path / 'venv'}"], cwd=REPO, capture_output=True, text=True)
        assert r.returncode != 0
        assert "PDK=nokit: this project characterises the ihp-sg13g2 kit only" in r.stderr, r.stderr
        assert list(tmp_path.iterdir()) == []
