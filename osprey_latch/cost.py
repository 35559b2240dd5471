"""The cost of a library: ngspice runs, CPU seconds and pool use, by purpose.

A characterisation's cost is counted in :class:`osprey_latch.spice.RunStats`
as it runs: every job carries its *purpose* (``delay: tables``,
``capacitance: real stages``, ``checks: setup search``, ...), every run made
its ngspice time, the CPU seconds its worker took and the worker's whole time
on it (busy), every pool round its jobs, runs, workers and wall time.
:func:`summary` turns that into a plain dict; ``characterise`` writes it to
the file ``OSPREY_COST`` names and ``gate-build`` to ``<gate>/cost.json``.

:func:`bench` runs one characterisation as a benchmark: a fresh process, an
empty run cache and build folder of its own, a stated number of workers; the
CPU seconds of the whole process tree come from the operating system
(``wait4``), the runs from the process's own summary (or, for a commit
without one, from its closing line).  ``osprey-latch cost-report`` writes
``reports/cost.md`` from these.  Speed is a benchmark figure, never a timed
test.

Definitions used in the report:

* a *table value* is one number written into a table of the Liberty: one
  entry of a delay or transition table, of a timing-check or pulse-width
  table, and each ``rise_capacitance`` / ``fall_capacitance`` of a pin;
* *runs per value*: ngspice runs made (cache misses) per table value, by the
  entry type the runs serve (delay and transition tables, pin capacitance,
  timing checks);
* *pool utilisation*: busy worker-seconds over workers x wall time of every
  pool round that ran something.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

# entry types of the written library, and the purposes (their first word) that serve them
ENTRY_TYPES = ("delay", "capacitance", "checks")
PURPOSE_ENTRY = {"delay": "delay", "capacitance": "capacitance", "charge": "capacitance", "checks": "checks"}


def entry_of(purpose: str) -> str:
    """The entry type a purpose serves (``other`` for none)."""
    return PURPOSE_ENTRY.get(re.split(r"[: ]", purpose or "other", maxsplit=1)[0], "other")


def summary(stats, workers: int, wall: float, cold: bool | None = None) -> dict:
    """A plain record of ``stats`` (:class:`osprey_latch.spice.RunStats`)."""
    return {
        "workers": workers, "wall_s": wall, "cold_cache": cold,
        "runs": stats.ran, "asked": stats.total, "hits": stats.cached,
        "ngspice_s": stats.cpu_seconds, "cpu_s": stats.worker_cpu_seconds,
        "busy_s": stats.busy_seconds, "pool_s": stats.pool_seconds,
        "purposes": {k: {"runs": v[0], "hits": v[1], "ngspice_s": v[2], "cpu_s": v[3]}
                     for k, v in sorted(stats.purposes.items())},
        "rounds": [{"label": r[0], "jobs": r[1], "runs": r[2], "workers": r[3], "wall_s": r[4], "busy_s": r[5]}
                   for r in stats.rounds],
    }


def commit_label(repo: Path | None = None) -> str:
    """The checkout's short commit, with "(with uncommitted changes)" when its
    tracked files differ from it; "unknown" outside a git checkout."""
    repo = Path(repo or Path(__file__).resolve().parent.parent)
    r = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        return "unknown"
    dirty = subprocess.run(["git", "-C", str(repo), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return r.stdout.strip() + (" (with uncommitted changes)" if dirty else "")


def write_summary(path: Path, record: dict) -> None:
    from .spice import atomic_write
    atomic_write(Path(path), json.dumps(record, indent=1) + "\n")


def cache_is_empty(path: Path) -> bool:
    """No cached result under ``path`` (a cold run)."""
    p = Path(path)
    return not p.is_dir() or not any(p.rglob("*.json"))


def count_values(rec: dict) -> dict:
    """Table values of one results record, by entry type (see the module doc)."""
    import numpy as np
    out = dict.fromkeys(ENTRY_TYPES, 0)
    for arc in rec.get("delay") or []:
        for o in arc["outputs"]:
            out["delay"] += sum(int(np.size(t)) for t in o["tables"].values())
    out["capacitance"] += 2 * len(rec.get("capacitance") or {})
    for c in (rec.get("constraints") or []) + (rec.get("mpw") or []):
        for t in ("rise_constraint", "fall_constraint"):
            if c.get(t) is not None:
                out["checks"] += int(np.size(c[t]))
    return out


def by_entry(purposes: dict) -> dict:
    """Runs and CPU seconds per entry type (``other`` where a purpose serves none)."""
    out: dict = {}
    for p, v in purposes.items():
        e = out.setdefault(entry_of(p), {"runs": 0, "cpu_s": 0.0, "ngspice_s": 0.0})
        e["runs"] += v["runs"]
        e["cpu_s"] += v["cpu_s"]
        e["ngspice_s"] += v["ngspice_s"]
    return out


@dataclass
class Bench:
    """One benchmark run (a fresh process on an empty cache)."""
    label: str
    cells: list
    corner: str
    workers: int
    code: str                       # the commit (or "working tree") whose code ran
    wall_s: float = 0.0
    cpu_s: float = 0.0              # user + system of the whole process tree (wait4)
    runs: int = 0
    hits: int = 0
    record: dict | None = None      # the process's own summary (None: a commit without one)
    values: dict = field(default_factory=dict)

    @property
    def cpu_pct(self) -> float:
        return 100.0 * self.cpu_s / self.wall_s if self.wall_s else float("nan")

    @property
    def utilisation(self) -> float | None:
        r = self.record
        return r["busy_s"] / r["pool_s"] if r and r.get("pool_s") else None


# The benchmark's process: the command line, then the worker pool shut down
# and waited for, so that the workers' CPU seconds reach this process's
# children's usage (a pool left to the interpreter's exit is not waited for,
# and its CPU would be missing from wait4).
_RUN = ("import sys\nfrom osprey_latch.cli import main\nrc = main(sys.argv[1:])\n"
        "from joblib.externals.loky import get_reusable_executor\n"
        "get_reusable_executor().shutdown(wait=True)\nsys.exit(rc)\n")

_DONE = re.compile(r"\[characterise\] done: (\d+) ngspice runs, (\d+) cache hits")


def bench(label: str, cells: list[str], corner: str, workers: int, root: Path | None = None,
          code: str = "working tree", what: str = "delay,capacitance,constraints", cpus: list[int] | None = None,
          log=print) -> Bench:
    """Characterise ``cells`` at ``corner`` in a fresh process on an empty run
    cache with ``workers`` workers (pinned to ``cpus`` when given), the code
    under ``root`` (default: this package's).  A failed run is an error."""
    root = Path(root or Path(__file__).resolve().parent.parent)
    b = Bench(label, list(cells), corner, workers, code)
    with tempfile.TemporaryDirectory(prefix="osprey-cost-") as tmp:
        tmp = Path(tmp)
        env = dict(os.environ, OSPREY_BUILD=str(tmp / "build"), OSPREY_CACHE=str(tmp / "cache"),
                   OSPREY_JOBS=str(workers), OSPREY_COST=str(tmp / "cost.json"),
                   PYTHONPATH=str(root) + (os.pathsep + os.environ["PYTHONPATH"] if os.environ.get("PYTHONPATH") else ""))
        cmd = [sys.executable, "-c", _RUN, "characterise", "--cells", ",".join(cells),
               "--corners", corner, "--what", what, "--out", str(tmp / "results")]
        if cpus:
            cmd = ["taskset", "-c", ",".join(map(str, cpus))] + cmd
        log(f"[cost] {label}: osprey-latch {' '.join(cmd[cmd.index(sys.executable) + 3:])} ({workers} workers, "
            f"code: {code})")
        t0 = time.perf_counter()
        with open(tmp / "log.txt", "w") as out:
            proc = subprocess.Popen(cmd, env=env, cwd=root, stdout=out, stderr=subprocess.STDOUT)
            _, status, ru = os.wait4(proc.pid, 0)
        b.wall_s = time.perf_counter() - t0
        proc.returncode = os.waitstatus_to_exitcode(status)
        text = (tmp / "log.txt").read_text(errors="replace")
        if proc.returncode != 0:
            raise RuntimeError(f"cost benchmark {label!r} failed (exit {proc.returncode}): "
                               f"{' '.join(cmd)}\n{text[-3000:]}")
        b.cpu_s = ru.ru_utime + ru.ru_stime
        m = _DONE.findall(text)
        if not m:
            raise RuntimeError(f"cost benchmark {label!r}: no closing line '[characterise] done: ...' in its output")
        b.runs, b.hits = int(m[-1][0]), int(m[-1][1])
        if (tmp / "cost.json").is_file():
            b.record = json.loads((tmp / "cost.json").read_text())
            if b.record["runs"] != b.runs:
                raise RuntimeError(f"cost benchmark {label!r}: its summary counts {b.record['runs']} runs, "
                                   f"its closing line {b.runs}")
        vals = dict.fromkeys(ENTRY_TYPES, 0)
        for f in sorted((tmp / "results").rglob("*.json")):
            for k, v in count_values(json.loads(f.read_text())).items():
                vals[k] += v
        b.values = vals
    return b


def worktree(commit: str, repo: Path) -> Path:
    """A checkout of ``commit`` in a temporary folder (removed by :func:`drop_worktree`)."""
    where = Path(tempfile.mkdtemp(prefix="osprey-cost-before-"))
    shutil.rmtree(where)
    subprocess.run(["git", "-C", str(repo), "worktree", "add", "--detach", str(where), commit],
                   check=True, capture_output=True, text=True)
    return where


def drop_worktree(where: Path, repo: Path) -> None:
    subprocess.run(["git", "-C", str(repo), "worktree", "remove", "--force", str(where)],
                   capture_output=True, text=True)


def round_fill(rounds: list[dict]) -> list[dict]:
    """Per pool round that ran something: runs, wall and busy / (workers x wall)."""
    out = []
    for i, r in enumerate(rounds):
        if r["runs"] and r["wall_s"] > 0:
            out.append({"round": i + 1, "label": r["label"], "runs": r["runs"], "workers": r["workers"],
                        "wall_s": r["wall_s"], "fill": r["busy_s"] / (r["workers"] * r["wall_s"])})
    return out
