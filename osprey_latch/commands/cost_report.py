"""The cost report: ngspice runs, CPU seconds and pool use of the
characterisation, by purpose, as benchmarks on an empty cache
(osprey_latch/cost.py); writes reports/cost.md.  A benchmark, never a timed
test."""
from __future__ import annotations

import time
from pathlib import Path

NAME = "cost-report"
HELP = ("benchmark the characterisation's cost on empty caches (INV+DFF before and after, one cell of each class, "
        "the default library at one corner) and read the CI gate's cost; writes reports/cost.md")

# the INV+DFF benchmark (issue 32): its cells, corner, grids (the product's) and workers, and the bars
BENCH_CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_2")
BENCH_CORNER = "typ_1p20V_25C"
BENCH_WORKERS = 4
from ..spec import COST_BENCH_MAX_CPU_S as BENCH_MAX_CPU_S      # noqa: E402
from ..spec import COST_BENCH_MAX_RUNS as BENCH_MAX_RUNS        # noqa: E402
from ..spec import COST_BENCH_MIN_POOL as BENCH_MIN_POOL        # noqa: E402
BEFORE = "201f52a"            # the last commit before the cost work (its code, measured the same way)
# one cell x corner of each class
CLASSES = (("combinational", "sg13g2_nand2_1"), ("flop", "sg13g2_dfrbp_2"), ("latch", "sg13g2_dlhq_1"),
           ("clock gate", "sg13g2_lgcp_1"), ("scan flop", "sg13g2_sdfrbp_1"))
CLASS_CORNER = "tt_0p90V_25C"
PARTS = ("bench", "classes", "library", "gate")


def add_arguments(p):
    p.add_argument("--out", default="reports/cost.md", help="the report (default reports/cost.md)")
    p.add_argument("--parts", default=",".join(PARTS),
                   help=f"comma-separated subset of {','.join(PARTS)} (the report holds the parts run)")
    p.add_argument("--workers", type=int, default=BENCH_WORKERS, help="workers of every benchmark (default 4)")
    p.add_argument("--cpus", default="", help="pin every benchmark to these CPUs (taskset list, e.g. 2-5)")
    p.add_argument("--before", default=BEFORE, help="the commit whose code is the 'before' of the INV+DFF "
                                                     "benchmark ('' to skip)")
    p.add_argument("--library-corner", default=CLASS_CORNER, help="corner of the classes and the whole library")
    p.add_argument("--gate-cost", default=None,
                   help="the gate's cost record (default <build>/gate/cost.json, written by gate-build)")


def _cpus(text: str) -> list[int] | None:
    out = []
    for part in filter(None, (x.strip() for x in text.split(","))):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    return out or None


def run(args) -> int:
    from .. import cost
    from ..gate import gate_dir
    from ..spice import atomic_write, machine
    parts = [p.strip() for p in args.parts.split(",") if p.strip()]
    bad = [p for p in parts if p not in PARTS]
    if bad:
        raise ValueError(f"--parts: unknown part(s) {', '.join(bad)} (allowed: {', '.join(PARTS)})")
    repo = Path(__file__).resolve().parent.parent.parent
    cpus = _cpus(args.cpus)
    w = args.workers
    commit = cost.commit_label(repo)
    log = lambda s: print(s, flush=True)          # noqa: E731
    sec: list[str] = []
    if "bench" in parts:
        after = cost.bench("INV+DFF after", list(BENCH_CELLS), BENCH_CORNER, w, repo, commit, cpus=cpus, log=log)
        before = None
        if args.before:
            where = cost.worktree(args.before, repo)
            try:
                before = cost.bench("INV+DFF before", list(BENCH_CELLS), BENCH_CORNER, w, where, args.before,
                                    cpus=cpus, log=log)
            finally:
                cost.drop_worktree(where, repo)
        sec += _bench_section(before, after)
    if "classes" in parts:
        rows = [(k, cost.bench(f"{k} {c}", [c], args.library_corner, w, repo, commit, cpus=cpus, log=log))
                for k, c in CLASSES]
        sec += _classes_section(rows, args.library_corner, w)
    if "library" in parts:
        from ..cells import DEFAULT_CELLS
        lib = cost.bench(f"default library at {args.library_corner}", list(DEFAULT_CELLS), args.library_corner,
                         w, repo, commit, cpus=cpus, log=log)
        sec += _library_section(lib)
    if "gate" in parts:
        path = Path(args.gate_cost) if args.gate_cost else gate_dir() / "cost.json"
        sec += _gate_section(path)
    head = ["# The cost of a library", "",
            f"Made by `osprey-latch cost-report --parts {','.join(parts)} --workers {w}"
            f"{f' --cpus {args.cpus}' if args.cpus else ''}` at commit {commit}, {time.strftime('%Y-%m-%d')}, "
            f"on {machine()}.  Every benchmark is a fresh process on an empty run cache and build folder of "
            f"its own (osprey_latch/cost.py): CPU-s are the user + system seconds of its whole process tree "
            f"(`wait4`), runs the ngspice runs it made (cache misses; the same deck asked twice runs once), "
            f"pool utilisation the workers' busy seconds over workers x wall time of every pool round that ran "
            f"something.  A *table value* is one number written into a Liberty table (a delay, transition, "
            f"timing-check or pulse-width entry; each rise / fall capacitance of a pin).  Benchmark figures "
            f"hold on this machine at the time of the run; they are never timed tests.", ""]
    out = Path(args.out)
    atomic_write(out, "\n".join(head + sec) + "\n")
    print(out)
    return 0


def _verdict(ok: bool) -> str:
    return "met" if ok else "**missed**"


def _pct(x) -> str:
    return "n/a" if x is None else f"{100 * x:.1f} %"


def _bench_section(before, after) -> list[str]:
    u = after.utilisation
    out = ["## INV+DFF benchmark", "",
           f"`sg13g2_inv_1` + `sg13g2_dfrbp_2` at `{BENCH_CORNER}`, the product's grids (9x11 delay, 6x6 / 6 "
           f"checks), delay, capacitance and timing checks, {after.workers} workers, empty cache.  Bars (issue 32): "
           f"at most {BENCH_MAX_RUNS} runs and {BENCH_MAX_CPU_S:.0f} CPU-s with the pool at least "
           f"{100 * BENCH_MIN_POOL:.0f} % busy.", "",
           "| code | ngspice runs | CPU-s | wall s | CPU | pool utilisation | table values | runs per value |",
           "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for b in filter(None, (before, after)):
        n = sum(b.values.values())
        out.append(f"| {b.code} | {b.runs} | {b.cpu_s:.0f} | {b.wall_s:.0f} | {b.cpu_pct:.0f} % | "
                   f"{_pct(b.utilisation)} | {n} | {b.runs / n:.2f} |")
    out += ["", f"- runs: {after.runs} against at most {BENCH_MAX_RUNS}: {_verdict(after.runs <= BENCH_MAX_RUNS)}",
            f"- CPU-s: {after.cpu_s:.0f} against at most {BENCH_MAX_CPU_S:.0f}: "
            f"{_verdict(after.cpu_s <= BENCH_MAX_CPU_S)}",
            f"- pool utilisation: {_pct(u)} against at least {100 * BENCH_MIN_POOL:.0f} %: "
            f"{_verdict(u is not None and u >= BENCH_MIN_POOL)}", ""]
    out += _purpose_table(after)
    return out


def _purpose_table(b) -> list[str]:
    from ..cost import by_entry, entry_of
    r = b.record
    out = ["Runs by purpose (after):", "",
           "| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |",
           "|---|---:|---:|---:|---|---:|"]
    for p, v in sorted(r["purposes"].items(), key=lambda kv: -kv[1]["cpu_s"]):
        if not v["runs"]:
            continue
        e = entry_of(p)
        n = b.values.get(e, 0)
        out.append(f"| {p} | {v['runs']} | {v['cpu_s']:.1f} | {v['cpu_s'] / v['runs']:.3f} | {e} | "
                   f"{v['runs'] / n:.3f} |" if n else
                   f"| {p} | {v['runs']} | {v['cpu_s']:.1f} | {v['cpu_s'] / v['runs']:.3f} | {e} | - |")
    out += ["", "| entry type | table values | runs | runs per value | CPU-s |", "|---|---:|---:|---:|---:|"]
    for e, v in sorted(by_entry(r["purposes"]).items()):
        n = b.values.get(e, 0)
        out.append(f"| {e} | {n} | {v['runs']} | {v['runs'] / n:.3f} | {v['cpu_s']:.1f} |" if n else
                   f"| {e} | - | {v['runs']} | - | {v['cpu_s']:.1f} |")
    out.append("")
    return out


def _classes_section(rows, corner: str, workers: int) -> list[str]:
    out = ["## One cell of each class", "",
           f"Each alone at `{corner}`, the product's grids, delay, capacitance and timing checks, {workers} workers, "
           f"empty cache.", "",
           "| class | cell | runs | CPU-s | CPU-s per run | wall s | pool utilisation | table values | "
           "runs per value (delay / capacitance / checks) |",
           "|---|---|---:|---:|---:|---:|---:|---:|---|"]
    from ..cost import by_entry
    for kind, b in rows:
        e = by_entry(b.record["purposes"])
        per = " / ".join(f"{e.get(k, {}).get('runs', 0) / b.values[k]:.2f}" if b.values.get(k) else "-"
                         for k in ("delay", "capacitance", "checks"))
        out.append(f"| {kind} | `{b.cells[0]}` | {b.runs} | {b.cpu_s:.0f} | {b.cpu_s / b.runs:.3f} | "
                   f"{b.wall_s:.0f} | {_pct(b.utilisation)} | {sum(b.values.values())} | {per} |")
    out.append("")
    return out


def _library_section(b) -> list[str]:
    from ..cost import round_fill
    out = [f"## The default library at `{b.corner}`", "",
           f"Every default cell ({len(b.cells)}) in one characterisation, {b.workers} workers, empty cache: "
           f"{b.runs} runs, {b.cpu_s:.0f} CPU-s, {b.wall_s:.0f} s wall ({b.cpu_pct:.0f} % CPU), pool "
           f"{_pct(b.utilisation)} busy, {sum(b.values.values())} table values "
           f"({b.runs / sum(b.values.values()):.2f} runs per value).", ""]
    out += _purpose_table(b)
    fill = round_fill(b.record["rounds"])
    out += ["How the rounds fill the pool (a round: every ready job of every search, run together; the next "
            "round waits for its slowest run):", "",
            "| round | runs | wall s | busy / (workers x wall) |", "|---:|---:|---:|---:|"]
    out += [f"| {r['round']} | {r['runs']} | {r['wall_s']:.1f} | {100 * r['fill']:.0f} % |" for r in fill]
    late = [r for r in fill if r["runs"] < 4 * r["workers"]]
    if late:
        busy = sum(r["fill"] * r["workers"] * r["wall_s"] for r in late)
        avail = sum(r["workers"] * r["wall_s"] for r in late)
        out += ["", f"Rounds with fewer than four runs per worker (the searches' late rounds): {len(late)}, "
                    f"{sum(r['wall_s'] for r in late):.0f} s of wall time, {100 * busy / avail:.0f} % busy."]
    out.append("")
    return out


def _gate_section(path: Path) -> list[str]:
    import json
    from ..cost import by_entry
    out = ["## The CI gate", ""]
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no gate cost record (run `osprey-latch gate-build` from an empty cache)")
    r = json.loads(path.read_text())
    util = r["busy_s"] / r["pool_s"] if r.get("pool_s") else None
    from ..figures import ci_time
    from ..spec import CI_TARGET_MINUTES
    (ci,) = ci_time()
    out += [f"`osprey-latch gate-build` ({r.get('commit', '?')}, {r.get('date', '?')}, {r.get('machine', '?')}, "
            f"{r['workers']} workers, cache {'empty' if r.get('cold_cache') else '**not empty**'} at the start; "
            f"its record `build/gate/cost.json`, given as `{path.name}`): {r['runs']} ngspice runs ({r['hits']} of "
            f"the {r['asked']} decks asked were the same deck again or cached), {r['cpu_s']:.0f} CPU-s in the "
            f"workers, {r['wall_s']:.0f} s wall, pool {_pct(util)} busy.", "",
            f"The whole of `.ci/run` (the README's measured figure, `ci-time`): {ci.values['minutes']:g} min on "
            f"{ci.values['cores']} cores from a fresh clone, against the specification's 60 and the project's "
            f"{CI_TARGET_MINUTES:g} minutes.", "",
            "| entry type | runs | CPU-s |", "|---|---:|---:|"]
    for e, v in sorted(by_entry(r["purposes"]).items()):
        out.append(f"| {e} | {v['runs']} | {v['cpu_s']:.0f} |")
    out += ["", "| purpose | runs | CPU-s |", "|---|---:|---:|"]
    for p, v in sorted(r["purposes"].items(), key=lambda kv: -kv[1]["cpu_s"]):
        if v["runs"]:
            out.append(f"| {p} | {v['runs']} | {v['cpu_s']:.0f} |")
    out.append("")
    return out
