"""reports/faults.md: the planted faults and the checks that catch them."""
from __future__ import annotations

import sys
import time
from pathlib import Path

NAME = "faults"
HELP = "plant the faults (SDF, Liberty, cell description, netlist) and show each check catching them"


def add_arguments(p):
    p.add_argument("--reports", default="reports")
    p.add_argument("--workdir", default=None, help="default build/faults")
    p.add_argument("--lib-dir", default=None, help="folder of the written libraries (default build/lib)")
    p.add_argument("--sdf-source", choices=("auto", "built", "small"), default="auto",
                   help="SDF faults on the counter over build/lib (built), on a one-bit counter over dfrbp_2/buf_1 "
                        "characterised here on a 2x2 grid (small), or built when all three default libraries "
                        "exist (auto)")
    p.add_argument("--no-extra", action="store_true",
                   help="skip the extra measurement of fault 6 at tt_0p90V_25C")


def run(args) -> int:
    from ..faults.sdfcase import built_case, small_case
    from ..faults.suite import run_suite
    from ..kit import Kit
    from ..spice import RunStats, atomic_write, project_dir
    kit = Kit.from_env()
    work = Path(args.workdir) if args.workdir else project_dir() / "faults"
    stats = RunStats()
    t0 = time.perf_counter()
    case = None
    if args.sdf_source in ("auto", "built"):
        case = built_case(work / "built", Path(args.lib_dir) if args.lib_dir else None)
        if case is None and args.sdf_source == "built":
            raise FileNotFoundError("build/lib has no library for some default corner (make libs)")
    if case is None:
        case = small_case(kit, work / "small", stats)
    res = run_suite(kit, work, case, stats, extra=not args.no_extra)
    wall = time.perf_counter() - t0
    md, problems = report(res, wall)
    out = Path(args.reports) / "faults.md"
    atomic_write(out, md)
    print(out)
    if problems:
        print("osprey-latch faults: FAILED\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0


def _fmt(v: float) -> str:
    if v is None:
        return "—"
    a = abs(v)
    if a == 0:
        return "0"
    if a >= 1e5 or a < 1e-3:
        return f"{v:.3g}"
    return f"{v:.4g}"


def _results(res: dict) -> list:
    out = []
    for k in (1, 2, 3, 4, 5, 6, 7):
        v = res[k]
        out += v if isinstance(v, list) else [v]
    return out


def report(res: dict, wall: float) -> tuple[str, list]:
    stats, case = res["stats"], res["case"]
    results = _results(res)
    problems = [p for r in results for p in r.problems()]
    L = ["# Planted faults", "",
         "Made by `osprey-latch faults`" + (" -- **FAILED**, see the end" if problems else "") + ". "
         "Each fault is planted in a copy of a correct input (the kit's files and the project's own "
         "descriptions are never edited), and the check that must catch it runs on both: a fault counts as "
         "caught when the check's value on the faulted input is outside the check's tolerance on the named "
         "arc **and** the same check on the correct input is inside it. A simulator or parse error is never "
         "counted as a catch (it fails the command).", "",
         f"SDF faults (1-3) start from: {case.describe()}.", "",
         "## Summary", "",
         "One row per planted fault: the caught arc with the smallest margin (measured / tolerance); "
         "the per-arc tables follow.", "",
         "| fault | caught on (weakest arc) | measured | tolerance | margin | correct input | arcs caught |",
         "|---|---|---:|---:|---:|---:|---|"]
    for r in results:
        w = r.weakest()
        n_caught = sum(c.caught for c in r.caught)
        L.append(f"| {r.number}. {r.title} | {w.fault}: {w.arc} | {_fmt(w.measured)} {w.unit} | "
                 f"{_fmt(w.tolerance)} {w.unit} | +{_fmt(w.margin)} {w.unit} (x{_fmt(w.measured / w.tolerance)}) | "
                 f"{_fmt(w.reference)} {w.unit if w.reference is not None else ''} | "
                 f"{n_caught}/{len(r.caught)}{'' if r.ok else ' **FAIL**'} |")
    cold = stats.cold_cpu_seconds
    L += ["", f"ngspice: {len(stats.cold)} distinct decks, **{cold:.0f} s** of single-threaded ngspice run "
              f"time on an empty cache (this run: {stats.ran} ran, {stats.cached} cache hits); the command took "
              f"{wall:.0f} s of wall time here."
              + (" The SDF faults used build/lib, which costs no ngspice here; without it (a fresh clone, "
                 "CI, the tests) dfrbp_2 and buf_1 are characterised on a 2x2 grid at the three default "
                 "corners first (72 more decks: 98 s of ngspice measured on an idle 2-core run, 146 s on a loaded machine)." if case.source == "built" else
                 " The SDF faults used the small case named above (as the tests do): build/lib holds no library "
                 "for some default corner here; with the libraries built (`make libs`) the command plants them in "
                 "the SDF of the 4-bit counter mapped onto build/lib instead (`--sdf-source built`)."), ""]
    for r in results:
        L += [f"## {r.number}. {r.title}", "", f"Check: {r.check}.", ""]
        L += [f"- {n}" for n in r.notes] + [""]
        rows = r.catches
        if len(rows) > 24:
            shown = sorted([c for c in rows if c.expect], key=lambda c: c.measured / c.tolerance)[:8]
            shown += [c for c in rows if c.expect is False][:8]
            L.append(f"{len(rows)} checks; shown: the 8 weakest catches and up to 8 of the arcs that must "
                     f"stay inside ({sum(c.ok for c in rows)}/{len(rows)} as required).")
            L.append("")
        else:
            shown = rows
        L += ["| check | arc | faulted | tolerance | margin | correct input | expected | |",
              "|---|---|---:|---:|---:|---:|---|---|"]
        for c in shown:
            exp = {True: "caught", False: "inside", None: "shown"}[c.expect]
            L.append(f"| {c.fault} | {c.arc} | {_fmt(c.measured)} {c.unit} | {_fmt(c.tolerance)} | "
                     f"{_fmt(c.margin)} | {_fmt(c.reference)} | {exp} | "
                     f"{'ok' if c.ok else '**FAIL**'}{'; ' + c.note if c.note else ''} |")
        if r.cold_cpu_seconds:
            L += ["", f"ngspice for this fault: {r.cold_cpu_seconds:.0f} s (empty cache)."]
        L.append("")
    extra = res.get("6@0.9V")
    if extra is not None:
        L += ["## Observation: fault 6 at tt_0p90V_25C", "",
              "The same lengthened XN8 measured at the default typ corner (0.9 V), same slew and loads. "
              "These rows are shown, not required: at this supply the doubled length does **not** slow Q's "
              "fall (below), which is why faults 6 and 7 are judged at typ_1p20V_25C.", "",
              "| arc | change | |", "|---|---:|---|"]
        for c in extra.catches:
            if "cell_" in c.arc:
                L.append(f"| {c.arc} | {c.note.split('(')[-1].rstrip(')')} | {c.note.split(' (')[0]} |")
        L += ["", f"ngspice: {extra.cold_cpu_seconds:.0f} s (empty cache).", ""]
    if problems:
        L += ["## FAILURES", ""] + [f"- {p}" for p in problems]
    return "\n".join(L) + "\n", problems
