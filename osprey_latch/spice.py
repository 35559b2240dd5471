"""Run ngspice decks: a content cache, a joblib pool, and in each worker
ngspice as a shared library that parses each circuit once
(:mod:`osprey_latch.ngshared`); a deck it does not take runs whole on a fresh
library in a process of its own (:mod:`osprey_latch.ngrun`).

The cache key of a job is the sha256 of

* the rendered deck text,
* the content of every model file the deck pulls in (``cornerMOSlv.lib`` and
  the files it includes, the OSDI binaries, the kit's ``.spiceinit``, the cell
  netlist and any extra netlist the job names), and
* the output of ``ngspice --version`` and the content of ``libngspice.so``
  (which runs every deck).

Change any of these and the job runs again; nothing else makes it run again.
A failed run (non-zero exit, a failed ``.meas``, a transient that did not
converge, a missing measurement, a transient past its count of time points)
raises :class:`SpiceError` naming the deck (kept under ``build/failed/``) and
ngspice's message; it is never cached.

Every run is bounded by a count, never by time: its transient may accept at
most :func:`point_limit` time points, derived from the deck's own ``.tran``
line.  Each worker process works in its own run folder,
``<build>/run/<pid>/`` (:func:`run_dir`); the folders of processes no longer
alive (a worker killed by SIGKILL runs no exit handler) are removed when a
process makes its own.

A cache entry that is not a complete result of its job (not JSON, not an
object, no or empty ``measures``, a measurement the job asks for missing or
not a number) is a cache miss: warned once, with its file named, run again
and replaced by the new result.
"""
from __future__ import annotations

import atexit
import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from .circuit import TranSpec, tran_spec
from .kit import PDK_NAME, Kit, file_digest

# The bound on a transient's accepted time points (osprey_latch.ngshared
# counts them; a run past it is stopped and is an error naming the deck):
#     POINTS_PER_SPAN * (stop - start) / max_step + POINTS_BASE
# max_step: the .tran maximum step (100 ps in the product's decks, 1-2 ps in
# the step studies' references).  Measured on fresh runs (private cache,
# 2026-12-16) of the CI sample -- gate.build(): all 11 cells at tt_0p90V_25C
# (9x11 delay, 6x6 / 6 check grids) and typ_1p20V_25C (7x7, 4x4 / 4), delay,
# capacitance, state and constraint-probe decks; its 215 off-grid validation
# decks and 4 whole-path decks -- and 16 delay decks of dlhq_1, dfrbp_2,
# lgcp_1 and nand2_1 with a 1 ps maximum step: 8042 runs, 96 to 61968 points.
# A deck needs about one point per maximum step plus its edges: at most 1.89
# points per (span / max step) on the longest decks (the clock_gate_to_flop
# path, 2208 points over 1165 maximum steps; 1.02 with a 1 ps step) and at
# most 331 points above span / max step on the single-cell decks (a dfrbp_2 delay
# deck).  With 3 and 3000 every measured run stays under 0.34 of its bound
# (worst: that path deck, 2208 of 6497); a 100 ps deck of 2 ns may take 3060
# points, a 1 ps reference of 62 ns 188712.  Off the sample, same day: the
# delay decks at the four grid corners of every arc of the 7 state-holding
# cells at ss_0p81V_m40C and ff_0p99V_125C (128 runs, at most 932 points,
# 0.18 of the bound) and all 3261 check and capacitance runs of sdfbbp_1 at
# ss_0p81V_m40C (at most 383 points, 0.12 of the bound).
POINTS_PER_SPAN = 3
POINTS_BASE = 3000


def point_limit(spec: TranSpec) -> int:
    """How many accepted time points the transient of a deck with this
    ``.tran`` line may take before it is stopped as an error."""
    return int(math.ceil(POINTS_PER_SPAN * (spec.stop - spec.start) / spec.max_step)) + POINTS_BASE


def _fmt_time(seconds: float) -> str:
    for suffix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.7g}{suffix}"
    return f"{seconds:g}"


def limit_reason(spec: TranSpec, limit: int) -> str:
    return (f"transient exceeded {limit} time points (stop {_fmt_time(spec.stop)}, "
            f"max step {_fmt_time(spec.max_step)})")


class SpiceError(RuntimeError):
    def __init__(self, deck: Path, reason: str, name: str = ""):
        self.deck = Path(deck)
        self.reason = reason
        self.name = name
        super().__init__(f"ngspice run {name or ''} failed: {reason}\n  deck: {deck}")

    def __reduce__(self):  # survives the trip back from a joblib worker
        return (SpiceError, (self.deck, self.reason, self.name))


@dataclass
class Job:
    """One ngspice run: a rendered deck and the ``.meas`` names it must print."""
    name: str
    deck: str
    expect: tuple[str, ...] = ()
    netlists: tuple[Path, ...] = ()     # extra netlists the deck includes (beyond the kit's)
    allow_failed: tuple[str, ...] = ()  # measurements allowed to fail (reported as None)
    purpose: str = ""                   # what the run is for, in the cost accounting (not part of the key)


def project_dir() -> Path:
    env = os.environ.get("OSPREY_BUILD")
    return Path(env) if env else Path.cwd() / "build"


_RUN_DIRS: dict = {}


def _alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except (PermissionError, OverflowError):     # another user's process; a number that is no pid
        return True
    return True


def remove_stale_run_dirs(base: Path) -> list[Path]:
    """Remove the run folders ``<base>/<pid>/`` whose process is not alive
    (left by a worker killed before its exit handler ran); the removed ones."""
    gone = []
    try:
        folders = [d for d in base.iterdir() if d.name.isdigit() and d.is_dir()]
    except OSError:
        return gone
    for d in folders:
        if int(d.name) != os.getpid() and not _alive(int(d.name)):
            shutil.rmtree(d, ignore_errors=True)
            gone.append(d)
    return gone


def run_dir() -> Path:
    """This process's own run folder, ``<build>/run/<pid>/``: its shared
    library's ``.spiceinit`` and each deck run on its own, in a subfolder.
    No two live worker processes share one; it is removed when the process
    ends, and the folders of dead processes when it is made."""
    key = (os.getpid(), str(project_dir().resolve()))
    d = _RUN_DIRS.get(key)
    if d is None:
        remove_stale_run_dirs(project_dir().resolve() / "run")
        d = project_dir().resolve() / "run" / str(os.getpid())
        shutil.rmtree(d, ignore_errors=True)     # left by an earlier process with this id
        d.mkdir(parents=True, exist_ok=True)
        _RUN_DIRS[key] = d
        atexit.register(shutil.rmtree, d, True)
    return d


def cache_dir() -> Path:
    env = os.environ.get("OSPREY_CACHE")
    return Path(env) if env else project_dir() / "cache" / "spice"


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    """The simulator's identity, part of every cache key: the text ``ngspice
    --version`` prints and the sha256 of the ``libngspice.so`` that runs every
    deck (osprey_latch.ngshared, osprey_latch.ngrun), so a rebuilt library
    re-runs what it would compute, even under an unchanged version string."""
    from .ngshared import library_path
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    lib = library_path()
    return f"{out.stdout.strip()}\n{lib.name} sha256 {file_digest(lib)}"


def n_workers() -> int:
    env = os.environ.get("OSPREY_JOBS")
    if env:
        return max(1, int(env))
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def machine() -> str:
    """CPU model and core count, for speed figures (they hold on this machine only)."""
    model = "unknown CPU"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = " ".join(line.split(":", 1)[1].split())
                break
    except OSError:
        pass
    return f"{model}, {os.cpu_count()} cores"


def cache_key(job: Job, model_fingerprint: str, version: str) -> str:
    h = hashlib.sha256()
    h.update(job.deck.encode())
    h.update(b"\0models\0" + model_fingerprint.encode())
    h.update(b"\0ngspice\0" + version.encode())
    return h.hexdigest()


def _cache_path(key: str) -> Path:
    return cache_dir() / key[:2] / f"{key}.json"


_WARNED: set = set()      # cache entries already warned about by this process


def incomplete(entry, job: Job) -> str | None:
    """Why a cache entry is not a complete result of ``job`` (as
    :func:`_worker` writes it: ``{"name", "measures", "elapsed", ...}``), or
    ``None``.  Complete: ``measures`` a non-empty object holding every name
    the job expects or allows to fail, each a number (``null`` only for one
    allowed to fail)."""
    if not isinstance(entry, dict):
        return "not a JSON object"
    meas = entry.get("measures")
    if not isinstance(meas, dict) or not meas:
        return "no measurements"
    allowed = {a.lower() for a in job.allow_failed}
    missing = [n for n in dict.fromkeys(n.lower() for n in (*job.expect, *job.allow_failed)) if n not in meas]
    if missing:
        return f"no measurement {', '.join(missing[:3])}" + (" ..." if len(missing) > 3 else "")
    for n, v in meas.items():
        if v is None and n in allowed:
            continue
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v:
            return f"measurement {n} = {v!r} is not a number"
    return None


def cache_get(key: str, job: Job | None = None) -> dict | None:
    """The cached result of the deck with this key; ``None`` when there is
    none or (``job`` given) it is not a complete result of ``job``, which is
    then warned about once, naming its file."""
    p = _cache_path(key)
    if not p.is_file():
        return None
    try:
        entry = json.loads(p.read_text())
    except (OSError, ValueError) as e:       # unreadable, not UTF-8, not JSON
        why = f"not readable as JSON ({type(e).__name__})"
    else:
        why = incomplete(entry, job) if job is not None else None
        if why is None:
            return entry
    if p not in _WARNED:
        _WARNED.add(p)
        print(f"[cache] {p}: {why}; not used, its deck runs again", file=sys.stderr, flush=True)
    return None


class FolderError(RuntimeError):
    """A folder the work writes to cannot be made or written (names the path)."""


_CHECKED: set = set()      # folders found writable by this process


def writable_folder(path: Path, what: str) -> Path:
    """Make ``path`` if need be and write and remove a file in it, or raise
    one :class:`FolderError` naming ``what`` and the path (a regular file on
    the way, a folder that cannot be written)."""
    path = Path(path)
    if str(path.absolute()) in _CHECKED:
        return path
    try:
        path.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(prefix=".osprey-write-check.", dir=path)
        os.close(fd)
        os.unlink(tmp)
    except OSError as e:
        blocker = next((q for q in (path, *path.parents) if q.exists() and not q.is_dir()), None)
        why = f"{blocker} is a file, not a folder" if blocker else f"cannot be made or written ({e.strerror or e})"
        raise FolderError(f"{what} {path}: {why}") from None
    _CHECKED.add(str(path.absolute()))
    return path


def check_work_folders() -> None:
    """The build folder (run folders, failed decks) and the run cache can be
    made and written: one :class:`FolderError` naming the path before any run."""
    for path, what, env in ((project_dir(), "build folder", "OSPREY_BUILD"),
                            (cache_dir(), "run cache folder", "OSPREY_CACHE")):
        writable_folder(path, what + (f" ({env})" if os.environ.get(env) else ""))


def atomic_write(path: Path, text: str) -> None:
    """Write to a temporary file beside ``path`` and rename it over ``path``."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)      # mkstemp makes 0600; a written file is an ordinary one
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except OSError:
            pass
        raise


def _spiceinit_text(kit: Kit) -> str:
    return kit.spiceinit.read_text() + "\n* osprey-latch: one thread per run (two spinning threads livelock)\nset num_threads=1\n"


_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
_FAIL_PATTERNS = (
    ("unknown subckt", "unknown subcircuit"),
    ("Timestep too small", "transient did not converge (timestep too small)"),
    ("simulation(s) aborted", "simulation aborted"),
    ("Simulation interrupted", "simulation interrupted"),
    ("singular matrix", "singular matrix"),
    ("iteration limit reached", "operating point did not converge"),
)


def parse_measures(text: str, header: bool = True) -> dict[str, float]:
    """``name = value`` lines of ngspice's output; with ``header`` only those
    after "Measurements for" (a shared-library run's ``meas`` commands print none)."""
    out: dict[str, float] = {}
    in_meas = not header
    for line in text.splitlines():
        if "Measurements for" in line:
            in_meas = True
            continue
        if in_meas:
            m = _MEAS.match(line)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
    return out


def _bound(job: Job) -> tuple[TranSpec, int]:
    """The job's ``.tran`` and its bound of time points; a deck that cannot be
    bounded (no single ``.tran``, a ``.control`` block) is a failed run."""
    try:
        spec = tran_spec(job.deck)
    except ValueError as e:
        raise SpiceError(_keep_failed(job, f"[osprey-latch] {e}", None), f"cannot bound the run: {e}",
                         job.name) from None
    return spec, point_limit(spec)


def _ngspice(deck_text: str, kit: Kit, limit: int) -> tuple[str, int, float, int]:
    """Run one deck text whole on a fresh libngspice in its own process
    (osprey_latch.ngrun), in a fresh subfolder of this process's run folder:
    (output, exit code, seconds, time points)."""
    from . import ngrun
    tmp = Path(tempfile.mkdtemp(prefix="deck-", dir=run_dir()))
    try:
        (tmp / "deck.sp").write_text(deck_text)
        (tmp / ".spiceinit").write_text(_spiceinit_text(kit))
        env = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK=PDK_NAME, OMP_NUM_THREADS="1")
        t0 = time.perf_counter()
        proc = subprocess.run([sys.executable, "-m", "osprey_latch.ngrun", "deck.sp", str(limit)], cwd=tmp,
                              env=env, capture_output=True, text=True)
        elapsed = time.perf_counter() - t0
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    text = proc.stdout + proc.stderr
    points = 0
    for line in text.splitlines():
        if line.startswith(ngrun.POINTS_MARK):
            points = int(line[len(ngrun.POINTS_MARK):])
    return text, proc.returncode, elapsed, points


def run_deck(job: Job, kit: Kit, keep_dir: Path | None = None) -> dict:
    """Run one deck whole in a process of its own (osprey_latch.ngrun).
    Returns ``{"measures": ..., "elapsed": ..., "points": ...}``."""
    from . import ngrun
    spec, limit = _bound(job)
    text, rc, elapsed, points = _ngspice(job.deck, kit, limit)
    if rc == ngrun.LIMIT_EXIT and ngrun.LIMIT_MARK in text:
        raise SpiceError(_keep_failed(job, text, keep_dir), limit_reason(spec, limit), job.name)
    reason = _failure(text, rc, job)
    if reason:
        kept = _keep_failed(job, text, keep_dir)
        raise SpiceError(kept, reason, job.name)
    return {"measures": _measures(text, job), "elapsed": elapsed, "points": points}


def _measures(text: str, job: Job, header: bool = True) -> dict:
    """The job's measurements; those it allows to fail are ``None`` when missing."""
    meas = parse_measures(text, header)
    for name in job.allow_failed:
        meas.setdefault(name.lower(), None)
    return meas


def _failure(text: str, rc: int, job: Job, header: bool = True) -> str | None:
    allowed = {a.lower() for a in job.allow_failed}
    errors = [l.strip() for l in text.splitlines() if l.strip().lower().startswith("error")]
    for pat, why in _FAIL_PATTERNS:
        if pat.lower() in text.lower():
            line = next((l for l in text.splitlines() if pat.lower() in l.lower()), pat)
            more = [e for e in errors if e != line.strip()][:3]
            return f"{why}: {line.strip()}" + (f" [ngspice: {'; '.join(more)}]" if more else "")
    failed = []
    for line in text.splitlines():
        m = re.match(r"\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!", line, re.I)
        if m and m.group(1).lower() not in allowed:
            failed.append(line.strip())
    if failed:
        return "measurement failed: " + "; ".join(failed[:3]) + (" ..." if len(failed) > 3 else "")
    if rc != 0:
        return f"ngspice exited with {rc}: " + ("; ".join(errors[:3]) or text.strip()[-300:])
    meas = parse_measures(text, header)
    missing = [e for e in job.expect if e.lower() not in meas and e.lower() not in allowed]
    if missing:
        return f"measurement(s) not printed: {', '.join(missing[:5])}"
    return None


def _keep_failed(job: Job, text: str, keep_dir: Path | None) -> Path:
    base = keep_dir or (project_dir() / "failed")
    key = hashlib.sha256(job.deck.encode()).hexdigest()[:10]
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", job.name)[:80] or "deck"
    d = base / f"{safe}-{key}"
    d.mkdir(parents=True, exist_ok=True)
    (d / "deck.sp").write_text(job.deck)
    (d / "ngspice.out").write_text(text)
    return d / "deck.sp"


def simulator_identity(kit: Kit) -> str:
    """What a started libngspice has read once and for all: PDK_ROOT, the
    ``.spiceinit`` and the OSDI binaries it loads."""
    h = hashlib.sha256((str(kit.pdk_root) + "\n" + _spiceinit_text(kit)).encode())
    for f in kit.osdi_files():
        h.update(hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()


def run_shared(job: Job, kit: Kit, circuit_key: str = "", identity: str | None = None) -> dict | None:
    """Run ``job`` on this process's libngspice (osprey_latch.ngshared), the
    circuit parsed once per process.  ``circuit_key``: the job's model
    fingerprint.  ``None``: run it with :func:`run_deck`.  A transient past
    its bound is a :class:`SpiceError` here (the count does not depend on the
    path)."""
    from . import ngshared
    if not ngshared.enabled():
        return None
    spec, limit = _bound(job)
    sess = ngshared.session(identity or simulator_identity(kit), _spiceinit_text(kit),
                            {"PDK_ROOT": str(kit.pdk_root), "PDK": PDK_NAME, "OMP_NUM_THREADS": "1"}, run_dir())
    if sess is None:
        return None
    t0 = time.perf_counter()
    try:
        got = sess.run(job.deck, limit, circuit_key)
    except ngshared.PointLimit:
        text = "\n".join(sess.out) + f"\n[osprey-latch] stopped after {sess.points} time points (shared library)"
        raise SpiceError(_keep_failed(job, text, None), limit_reason(spec, limit), job.name) from None
    elapsed = time.perf_counter() - t0
    if got is None:
        return None
    text, points = got
    if _failure(text, 0, job, header=False):
        return None                # the single run names the failure, if there is one
    return {"measures": _measures(text, job, header=False), "elapsed": elapsed, "shared": True, "points": points}


def _cpu() -> float:
    """CPU seconds of this process and of its ended children (a deck run on its own)."""
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + ch.ru_utime + ch.ru_stime


def _worker(job: Job, kit: Kit, key: str, circuit_key: str = "", identity: str | None = None):
    t0, c0 = time.perf_counter(), _cpu()
    try:
        res = run_shared(job, kit, circuit_key, identity) or run_deck(job, kit)
    except SpiceError as e:
        return ("error", e.deck, e.reason, e.name)
    atomic_write(_cache_path(key), json.dumps({"name": job.name, **res}))
    # the worker's whole time on this job (ngspice, its set-up, the cache write) and the
    # CPU seconds it took: busy worker-seconds and CPU-s in the cost accounting (osprey_latch.cost);
    # not stored in the cache
    return ("ok", {**res, "busy": time.perf_counter() - t0, "cpu": _cpu() - c0})


@dataclass
class RunStats:
    total: int = 0
    cached: int = 0
    ran: int = 0
    shared: int = 0          # of the runs made, how many on the shared library (the rest: ngspice -b)
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    # cache key -> ngspice time of every distinct run asked for, cache hits
    # included (a cached result keeps the time its run took)
    cold: dict = field(default_factory=dict)
    # of the runs made: (job name, time points accepted, .tran stop - start, max step)
    points: list = field(default_factory=list)
    # the cost accounting (osprey_latch.cost): per purpose [runs made, cache hits,
    # ngspice seconds and worker CPU seconds of the runs made]; per pool round
    # (label, jobs, runs made, workers, wall seconds, busy worker-seconds)
    purposes: dict = field(default_factory=dict)
    rounds: list = field(default_factory=list)
    busy_seconds: float = 0.0
    worker_cpu_seconds: float = 0.0   # CPU seconds of the runs made, measured in the workers
    pool_seconds: float = 0.0   # workers x wall of every round that ran something

    def add_purpose(self, purpose: str, ran: int, hits: int, seconds: float, cpu: float = 0.0) -> None:
        row = self.purposes.setdefault(purpose or "other", [0, 0, 0.0, 0.0])
        row[0] += ran
        row[1] += hits
        row[2] += seconds
        row[3] += cpu

    @property
    def cold_cpu_seconds(self) -> float:
        """What the work asked for costs on an empty cache (each deck once)."""
        return sum(self.cold.values())


class Progress:
    def __init__(self, label: str, total: int, stream=None, every: float = 2.0):
        self.label, self.total, self.stream = label, total, stream or sys.stderr
        self.every, self.t0, self.last = every, time.perf_counter(), 0.0

    def update(self, done: int, cached: int, force: bool = False):
        now = time.perf_counter()
        if force or now - self.last >= self.every:
            self.last = now
            print(f"[{self.label}] {done}/{self.total} runs done, {cached} cache hits, "
                  f"{now - self.t0:6.1f} s elapsed", file=self.stream, flush=True)


def run_jobs(jobs: list[Job], kit: Kit | None = None, n_jobs: int | None = None,
             label: str = "spice", quiet: bool = False, stats: RunStats | None = None) -> list[dict]:
    """Run ``jobs`` (cache first, then a joblib pool for the misses).

    Returns, in order, one ``{"measures": {...}, "elapsed": s, "cached": bool}`` per job.
    Raises :class:`SpiceError` (the first one; all failures are listed) after
    every other job has finished, so successful work is cached.
    """
    from joblib import Parallel, delayed

    kit = kit or Kit.from_env()
    version = ngspice_version()
    fingerprints: dict[tuple, str] = {}
    keys, fps = [], []
    for j in jobs:
        fp = fingerprints.get(j.netlists)
        if fp is None:
            fp = fingerprints[j.netlists] = kit.model_fingerprint(j.netlists)
        keys.append(cache_key(j, fp, version))
        fps.append(fp)          # a parsed circuit is reused only while its model files are unchanged

    t0 = time.perf_counter()
    results: list[dict | None] = [None] * len(jobs)
    todo = []
    first: dict = {}                   # key -> index of the job that runs it (duplicates wait for it)
    same = []
    for i, (j, k) in enumerate(zip(jobs, keys)):
        if k in first:
            same.append(i)
            continue
        first[k] = i
        hit = cache_get(k, j)
        if hit is not None:
            results[i] = {**hit, "cached": True}
        else:
            todo.append(i)
    cached = len(jobs) - len(todo)
    prog = Progress(label, len(jobs)) if not quiet else None
    errors = []
    done = cached
    n = 0
    if todo:
        check_work_folders()
        n = min(n_jobs or n_workers(), len(todo))
        ident = simulator_identity(kit)
        par = Parallel(n_jobs=n, backend="loky", return_as="generator_unordered") if n > 1 else None
        if par is None:
            gen = ([(i, _worker(jobs[i], kit, keys[i], fps[i], ident))] for i in todo)
        else:
            where = _where()
            gen = par(delayed(_indexed)([(i, jobs[i], keys[i], fps[i]) for i in chunk], kit, ident, where)
                      for chunk in circuit_chunks([jobs[i] for i in todo], [fps[i] for i in todo], todo, n))
        for chunk in gen:
            for i, res in chunk:
                done += 1
                if res[0] == "ok":
                    results[i] = {**res[1], "cached": False}
                else:
                    errors.append(SpiceError(res[1], res[2], res[3]))
            if prog:
                prog.update(done, cached)
    for i in same:                     # the same deck asked for twice: one run, one result
        r = results[first[keys[i]]]
        results[i] = None if r is None else {**r, "cached": True}   # (counted as a cache hit above)
    if prog:
        prog.update(done, cached, force=True)
    if stats is not None:
        stats.total += len(jobs)
        stats.cached += cached
        stats.ran += len(todo)
        stats.shared += sum(1 for i in todo if results[i] and results[i].get("shared"))
        stats.cpu_seconds += sum(r["elapsed"] for r in results if r and not r["cached"])
        stats.cold.update((k, r.get("elapsed", 0.0)) for k, r in zip(keys, results) if r)
        wall = time.perf_counter() - t0
        stats.wall_seconds += wall
        ran = set(todo)
        busy = sum(results[i].get("busy", results[i].get("elapsed", 0.0)) for i in todo if results[i])
        stats.busy_seconds += busy
        stats.worker_cpu_seconds += sum(results[i].get("cpu", 0.0) for i in todo if results[i])
        if todo:
            stats.pool_seconds += n * wall
        stats.rounds.append((label, len(jobs), len(todo), n, wall, busy))
        for i, j in enumerate(jobs):
            r = results[i]
            made = i in ran
            stats.add_purpose(j.purpose, int(made), int(not made), (r or {}).get("elapsed", 0.0) if made else 0.0,
                              (r or {}).get("cpu", 0.0) if made else 0.0)
        for i in todo:
            if results[i] and "points" in results[i]:
                spec = tran_spec(jobs[i].deck)
                stats.points.append((jobs[i].name, results[i]["points"], spec.stop - spec.start, spec.max_step))
    if errors:
        if len(errors) > 1:
            more = "\n".join(f"  also: {e.name}: {e.reason} ({e.deck})" for e in errors[1:6])
            errors[0].args = (errors[0].args[0] + f"\n{len(errors) - 1} more failed run(s):\n{more}",)
        raise errors[0]
    return results  # type: ignore[return-value]


# where a worker reads and writes: a reused joblib worker keeps the environment
# it was started with, so the caller's settings travel with each task
_WHERE = ("OSPREY_BUILD", "OSPREY_CACHE", "OSPREY_SHARED", "OSPREY_LIBNGSPICE_DIR")


def _where() -> dict:
    env = {k: os.environ.get(k) for k in _WHERE}
    env["OSPREY_BUILD"] = str(project_dir().resolve())
    env["OSPREY_CACHE"] = str(cache_dir().resolve())
    return env


def _indexed(items, kit, ident, where=None):
    """Run a chunk of jobs ``[(index, job, key, fingerprint)]`` in this worker, in order."""
    for k, v in (where or {}).items():
        if v is None:
            os.environ.pop(k, None)
        else:
            os.environ[k] = v
    return [(i, _worker(job, kit, key, fp, ident)) for i, job, key, fp in items]


# A worker parses each circuit once and keeps it (osprey_latch.ngshared); the
# first run of a circuit in a worker pays the parse (0.3-1.2 s measured for a
# flop, against 0.02-0.6 s for a run), so the jobs of one round that share a
# circuit go to one worker together, as one chunk (measured on the CI gate's
# first stage, 2 workers: about 27 % of the ngspice time was runs that cost
# more than 1.3 times their circuit's median per time point, most of them
# parses).  Chunks are cut so that every worker still gets several
# (CHUNKS_PER_WORKER); the largest go first.
CHUNKS_PER_WORKER = 4


def circuit_chunks(jobs: list[Job], fps: list[str], index: list[int], workers: int) -> list[list[int]]:
    """``index`` (one entry per job) cut into chunks of jobs that share a
    circuit, each at most ``len(jobs) / (workers * CHUNKS_PER_WORKER)`` long
    (at least one), the largest first; every index exactly once."""
    from .circuit import split
    groups: dict = {}
    for j, fp, i in zip(jobs, fps, index):
        sp = split(j.deck)
        groups.setdefault((fp, sp.signature if sp is not None else j.deck), []).append(i)
    size = max(1, len(jobs) // max(1, workers * CHUNKS_PER_WORKER))
    chunks = [g[k:k + size] for g in groups.values() for k in range(0, len(g), size)]
    return sorted(chunks, key=len, reverse=True)


def run_one(job: Job, kit: Kit | None = None) -> dict[str, float]:
    """Run a single job through the cache; return its measurements."""
    return run_jobs([job], kit, n_jobs=1, quiet=True)[0]["measures"]
