"""Every figure the committed reports state against a bar, read back from the
report text.

Each reader takes one report (as its command wrote it) and returns its
figures: an id, whether the figure meets its bar (the bar from
:mod:`osprey_latch.spec`), and the values the report prints.  The CI time
is read from the README, where it is stated as measured (2 cores, a fresh
clone).  ``tests/test_unmet.py`` compares them with ``UNMET.toml``: a figure
that misses its bar must be a row there, with the same values, every one of
them also written in the row's ``measured`` text; a figure that meets it
must not be.  A report whose text no longer has the line a reader
looks for is an error naming the report and the line, so a changed report
cannot slip past.  Every figure is judged by the gates' own comparison
(:func:`osprey_latch.gates.within`: a value equal to its bar meets it).

Study reports also show settings and grids the product does not use (the
step study's cheaper settings, the shipped 4x4 / 7x7 grids beside the
refined ones, the 8x8 study grid): the figure read from them is the
product's own; what they show of the others is listed in ``STUDY_ONLY``.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spec
from .corners import load_corners
from .gates import within

REPORTS = Path(__file__).resolve().parents[1] / "reports"
README = "README.md"     # beside the reports folder: the measured CI time
_CORNERS = load_corners()
DEFAULT_CORNERS = _CORNERS.default
SLOW_CORNERS = tuple(c for c in DEFAULT_CORNERS if _CORNERS[c].role == "slow")

# Words a report writes next to a value that misses its bar.
MISS_MARKERS = ("**over**", "**miss**", "**not all within**", "**no**", "missed")
# Reports that also show what the product does not use, and why their
# markers are not the product's figures.
STUDY_ONLY = {
    "step_study.md": "the '**no**' rows are cheaper transient settings the step study tried and the product "
                     "does not use; the product's settings are the figure (worst delay vs the bar)",
    "check_grid_study.md": "the 4x4 / 4 columns are the shipped grid the product replaced; the product's "
                           "6x6 / 6 grid is the figure",
    "check_grid_study_refined_dense.md": "the 8x8 / 8 dense grid is a study grid; the product's 6x6 / 6 grid "
                                         "is the figure (its dense count is shown beside it)",
}


class FigureError(ValueError):
    """A report lacks the line its reader looks for; names the report and the line."""


@dataclass(frozen=True)
class Figure:
    id: str
    report: str          # path relative to the repository, e.g. "reports/validation_tt_0p90V_25C.md"
    what: str
    bar: str
    met: bool
    values: dict = field(default_factory=dict)


def _text(name: str, base: Path) -> str:
    p = base / name
    if not p.is_file():
        raise FigureError(f"{p}: report not found")
    return p.read_text()


def _find(pattern: str, text: str, report: str, what: str) -> re.Match:
    m = re.search(pattern, text, re.M)
    if m is None:
        raise FigureError(f"reports/{report}: no line with {what} (pattern {pattern!r})")
    return m


def _table(text: str, header_start: str, report: str) -> list[list[str]]:
    """Rows (cells stripped) of the Markdown table whose header starts with ``header_start``."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.startswith(header_start):
            rows = []
            for l in lines[i + 2:]:
                if not l.startswith("|"):
                    break
                rows.append([c.strip() for c in l.strip().strip("|").split("|")])
            return rows
    raise FigureError(f"reports/{report}: no table headed {header_start!r}")


# --- readers ---------------------------------------------------------------------
def validation(corner: str, base: Path = REPORTS) -> list[Figure]:
    name = f"validation_{corner}.md"
    rep = f"reports/{name}"
    t = _text(name, base)
    out = []
    m = _find(r"^Worst \|error\|: delays \*\*([\d.]+) %\*\*, transitions \*\*([\d.]+) %\*\* over (\d+) values",
              t, name, "the off-grid delay/transition worst")
    d, tr = float(m.group(1)), float(m.group(2))
    out.append(Figure(f"delays-offgrid-{corner}", rep, f"delays and transitions at off-grid points, {corner}",
                      f"worst |error| <= {spec.OFFGRID_WORST_PCT:g} %",
                      within(max(d, tr), spec.OFFGRID_WORST_PCT),
                      {"values": int(m.group(3)), "delay_pct": d, "transition_pct": tr}))
    m = _find(r"^(\d+) values in \d+ tables: worst \|error\| \*\*([\d.]+) %\*\* over \d+ values not near zero, "
              r"\*\*([\d.]+) ps\*\* over \d+ near-zero values", t, name, "the off-grid timing-check worst")
    s = _find(r"Over the rule: \*\*(\d+)\*\* pessimistic and \*\*(\d+)\*\* optimistic", t, name,
              "the off-grid timing checks over the rule by sign")
    pess, opt = int(s.group(1)), int(s.group(2))
    out.append(Figure(f"checks-offgrid-{corner}", rep, f"timing checks at off-grid points, {corner}",
                      "every value within the rule; none optimistic", within(pess + opt, 0),
                      {"values": int(m.group(1)), "over": pess + opt, "pessimistic": pess, "optimistic": opt,
                       "worst_pct": float(m.group(2)), "worst_ps": float(m.group(3))}))
    m = _find(r"^Worst \|error\| over whole paths: \*\*([\d.]+) %\*\*", t, name, "the whole-path worst")
    p = float(m.group(1))
    out.append(Figure(f"paths-{corner}", rep, f"whole timed paths, {corner}",
                      f"worst |error| <= {spec.PATH_WORST_PCT:g} %", within(p, spec.PATH_WORST_PCT), {"worst_pct": p}))
    return out


def shipped(base: Path = REPORTS, corner: str = "typ_1p20V_25C") -> list[Figure]:
    name = f"shipped_{corner}.md"
    rep = f"reports/{name}"
    t = _text(name, base)
    rows = _table(t, "| arc type |", name)
    med = {r[0]: float(r[2]) for r in rows}
    out = [Figure(f"shipped-median-{corner}", rep, f"re-characterised {corner} vs the kit's tables, per arc type",
                  f"median |error| <= {spec.MEDIAN_PLAIN_PCT:g} % per arc type",
                  bool(med) and within(max(med.values()), spec.MEDIAN_PLAIN_PCT), med)]
    speed = {r[0]: float(r[6]) for r in _table(t, "| grid | template |", name)}
    if "shipped" not in speed:
        raise FigureError(f"{rep}: the speed table has no 'shipped' row")
    out.append(Figure("delay-speed", rep, "sg13g2_sdfbbp_1 delay tables (shipped 7x7), 4 workers, empty cache",
                      f"<= {spec.DELAY_SPEED_S:g} s wall", within(speed["shipped"], spec.DELAY_SPEED_S),
                      {"wall_s": speed["shipped"]}))
    return out


def constraints(base: Path = REPORTS, corner: str = "typ_1p20V_25C") -> list[Figure]:
    name = f"constraints_{corner}.md"
    rep = f"reports/{name}"
    t = _text(name, base)
    med = {r[0]: float(r[2]) for r in _table(t, "| check |", name) if r[2] != "-"}
    out = [Figure(f"shipped-check-median-{corner}", rep, f"timing checks of {corner} vs the kit's tables, per type",
                  f"median |error| <= {spec.MEDIAN_PLAIN_PCT:g} % per check type (values not near zero)",
                  bool(med) and within(max(med.values()), spec.MEDIAN_PLAIN_PCT), med)]
    m = _find(r"ngspice runs per point: \*\*median (\d+)\*\*", t, name, "runs per point")
    out.append(Figure("check-runs-per-point", rep, "ngspice runs per searched table point (median)",
                      f"median <= {spec.CHECK_RUNS_MEDIAN}", within(int(m.group(1)), spec.CHECK_RUNS_MEDIAN),
                      {"median": int(m.group(1))}))
    m = _find(r"^All checks of `sg13g2_sdfbbp_1`.*?\*\*([\d.]+) s wall\*\*", t, name, "the checks' wall time")
    out.append(Figure("check-speed", rep, "every sg13g2_sdfbbp_1 check, 4 workers, empty cache",
                      f"<= {spec.CHECK_SPEED_S:g} s wall", within(float(m.group(1)), spec.CHECK_SPEED_S),
                      {"wall_s": float(m.group(1))}))
    return out


def step_study(base: Path = REPORTS) -> list[Figure]:
    name = "step_study.md"
    t = _text(name, base)
    m = _find(r"^Worst \|error\| over \d+ values: delays \*\*([\d.]+) %\*\*", t, name, "the worst delay")
    d = float(m.group(1))
    return [Figure("step-study", f"reports/{name}", "table transient settings vs a 1 ps-step reference (delays)",
                   f"worst delay within {spec.STEP_DELAY_PCT:g} %", within(d, spec.STEP_DELAY_PCT), {"delay_pct": d})]


def check_grid_study(base: Path = REPORTS) -> list[Figure]:
    name = "check_grid_study.md"
    t = _text(name, base)
    m = _find(r"^## (\S+)$", t, name, "the corner heading")
    corner = m.group(1)
    m = _find(r"^\*\*Refined grid: (\d+) of (\d+) values over the rule\*\*", t, name, "the refined grid's count")
    over, n = int(m.group(1)), int(m.group(2))
    return [Figure(f"check-grid-study-{corner}", f"reports/{name}",
                   f"off-grid timing checks on the product's check grid, {corner} (grid study)",
                   "every value within the off-grid rule", within(over, 0), {"values": n, "over": over})]


def check_grid_study_dense(base: Path = REPORTS) -> list[Figure]:
    name = "check_grid_study_refined_dense.md"
    t = _text(name, base)
    m = _find(r"--corners (\S+)", t, name, "the corner")
    corner = m.group(1)
    m = _find(r"^\*\*Dense grid: (\d+) of (\d+) values over the rule\*\* \(refined: (\d+) of \d+ over\)", t, name,
              "the dense and refined counts")
    dense, n, over = int(m.group(1)), int(m.group(2)), int(m.group(3))
    return [Figure(f"check-grid-study-{corner}", f"reports/{name}",
                   f"off-grid timing checks on the product's check grid, {corner} (refined vs dense study)",
                   "every value within the off-grid rule", within(over, 0),
                   {"values": n, "over": over, "dense_over": dense})]


def grid_study(base: Path = REPORTS) -> list[Figure]:
    name = "grid_study.md"
    t = _text(name, base)
    m = _find(r"With the refined grid: \*\*([\d.]+) %\*\*", t, name, "the refined grid's worst")
    w = float(m.group(1))
    return [Figure("grid-study", f"reports/{name}", "off-grid delays/transitions on the product's refined grid",
                   f"worst |error| <= {spec.OFFGRID_WORST_PCT:g} %", within(w, spec.OFFGRID_WORST_PCT), {"worst_pct": w})]


def sdf_audit(base: Path = REPORTS) -> list[Figure]:
    name = "sdf_audit.md"
    t = _text(name, base)
    m = _find(r"^Missing: (\d+); extra: (\d+); other problems: (\d+)\.", t, name, "the audit's totals")
    v = {"missing": int(m.group(1)), "extra": int(m.group(2)), "other": int(m.group(3))}
    return [Figure("sdf-audit", f"reports/{name}", "every SDF IOPATH and check against the Liberty arcs",
                   "nothing missing, extra or wrong", within(sum(v.values()), 0), v)]


def user_design(base: Path = REPORTS) -> list[Figure]:
    """reports/user_design.md: the project's design's SDF against OpenSTA at
    every corner, its audit with the held pins, the wrong-corner refusals."""
    name = "user_design.md"
    t = _text(name, base)
    m = _find(r"^SDF against OpenSTA: worst ([\d.]+) steps over (\d+) values \(bar ([\d.]+) steps\); audit: missing "
              r"(\d+), extra (\d+), other (\d+), unannotated not explained by a held pin (\d+); wrong-corner "
              r"libraries refused (\d+) of (\d+)\.", t, name, "the figures line")
    worst, n, bar = float(m.group(1)), int(m.group(2)), float(m.group(3))
    audit = {"missing": int(m.group(4)), "extra": int(m.group(5)), "other": int(m.group(6)),
             "unexplained": int(m.group(7))}
    refused, tried = int(m.group(8)), int(m.group(9))
    return [Figure("design-sdf-opensta", f"reports/{name}",
                   "the design's SDF against OpenSTA for the same instance, arc and corner",
                   "every value within half a step of the SDF's resolution (+ OpenSTA's rounding)",
                   n > 0 and within(worst, bar), {"worst_steps": worst, "values": n}),
            Figure("design-audit", f"reports/{name}", "the design's SDF audited with its held pins",
                   "nothing missing, extra or wrong; every unannotated arc explained by a held pin",
                   within(sum(audit.values()), 0), audit),
            Figure("design-wrong-corner", f"reports/{name}", "a library given for the wrong corner slot",
                   "refused in every slot", tried > 0 and refused == tried, {"refused": refused, "tried": tried})]


def faults(base: Path = REPORTS) -> list[Figure]:
    name = "faults.md"
    t = _text(name, base)
    rows = _table(t, "| fault | caught on", name)
    missed = []
    for r in rows:                       # last column: "caught/required", e.g. "92/92"
        m = re.fullmatch(r"(\d+)/(\d+)", r[-1])
        if m is None:
            raise FigureError(f"reports/{name}: fault row {r[0]!r} has no 'caught/required' count")
        if int(m.group(1)) < int(m.group(2)):
            missed.append(r[0])
    return [Figure("faults", f"reports/{name}", "every planted fault caught on every arc that must catch it",
                   "every fault caught", not missed, {"faults": len(rows), "missed": len(missed)})]


def liberty(base: Path = REPORTS) -> list[Figure]:
    name = "liberty.md"
    t = _text(name, base)
    rows = _table(t, "| library |", name)
    bad = [r[0] for r in rows if r[-1].lower() not in ("ok", "pass")]
    return [Figure("liberty-read", f"reports/{name}", "OpenSTA and Yosys read every written library, no warning",
                   "no warning, every library ok", not bad and bool(rows), {"libraries": len(rows), "bad": len(bad)})]


def paths(base: Path = REPORTS) -> list[Figure]:
    """Long mixed chains (reports/paths.md): per default corner the worst
    |error|, and at the slow corner the most optimistic chain."""
    name = "paths.md"
    rep = f"reports/{name}"
    t = _text(name, base)
    out = []
    for corner in DEFAULT_CORNERS:
        m = _find(rf"^Worst \|error\| over long chains at {corner}: \*\*([\d.]+) %\*\*", t, name,
                  f"the long-chain worst at {corner}")
        w = float(m.group(1))
        out.append(Figure(f"chains-{corner}", rep, f"long mixed chains vs one transistor-level netlist, {corner}",
                          f"worst |error| <= {spec.CHAIN_WORST_PCT:g} %", within(w, spec.CHAIN_WORST_PCT),
                          {"worst_pct": w}))
    for corner in DEFAULT_CORNERS:
        m = re.search(rf"^Most optimistic at the slow corner {corner}: \*\*([\d.]+) %\*\*", t, re.M)
        if m is None:
            continue
        e = float(m.group(1))
        out.append(Figure(f"chains-slow-optimistic-{corner}", rep,
                          f"long mixed chains at the slow corner {corner}: how early OpenSTA is",
                          f"at most {spec.CHAIN_SLOW_OPTIMISTIC_PCT:g} % optimistic",
                          within(e, spec.CHAIN_SLOW_OPTIMISTIC_PCT), {"early_pct": e}))
    if not any(f.id.startswith("chains-slow-optimistic-") for f in out):
        raise FigureError(f"{rep}: no 'Most optimistic at the slow corner' line")
    return out


def corners(base: Path = REPORTS) -> list[Figure]:
    """reports/corners.md: the default slow and fast corners sit at the
    temperature measured slowest / fastest at their supply."""
    name = "corners.md"
    t = _text(name, base)
    out = []
    for role, extreme in (("slow", "slowest"), ("fast", "fastest")):
        m = _find(rf"^- {role} corner `(\S+)` at (\S+) C: measurement says the {extreme} temperature at "
                  rf"\S+ \S+ V is (\S+) C — \*\*(\w+)\*\*", t, name, f"the {role} corner's verdict")
        out.append(Figure(f"corner-temperature-{role}", f"reports/{name}",
                          f"the {role} default corner {m.group(1)} at its supply's {extreme} temperature",
                          f"the corner file's temperature is the measured {extreme}",
                          m.group(4) == "confirmed" and float(m.group(2)) == float(m.group(3)),
                          {"corner_c": float(m.group(2)), "measured_c": float(m.group(3))}))
    return out


CHAIN_MODEL = "ramp-written"    # the stage model the libraries use (the study's other rows are candidates)


def chain_models(base: Path = REPORTS) -> list[Figure]:
    """reports/chain_models.md: the product's stage model predicting a chain
    with exact decks, per default corner, against the long-chain bars."""
    name = "chain_models.md"
    rep = f"reports/{name}"
    t = _text(name, base)
    out = []
    for corner in DEFAULT_CORNERS:
        m = _find(rf"^### {corner}$", t, name, f"the section of {corner}")
        errs = [float(r[3]) for r in _table(t[m.start():], "| model |", name) if r[0] == CHAIN_MODEL]
        if not errs:
            raise FigureError(f"{rep}: no {CHAIN_MODEL} row at {corner}")
        w = max(abs(e) for e in errs)
        out.append(Figure(f"chain-model-{corner}", rep,
                          f"the product's stage model predicting the study chain with exact decks, {corner}",
                          f"worst |chain error| <= {spec.CHAIN_WORST_PCT:g} %", within(w, spec.CHAIN_WORST_PCT),
                          {"worst_pct": w}))
        if corner in SLOW_CORNERS:
            early = max(0.0, -min(errs))
            out.append(Figure(f"chain-model-slow-optimistic-{corner}", rep,
                              f"the product's stage model at the slow corner {corner}: how early its prediction is",
                              f"at most {spec.CHAIN_SLOW_OPTIMISTIC_PCT:g} % optimistic",
                              within(early, spec.CHAIN_SLOW_OPTIMISTIC_PCT), {"early_pct": early}))
    return out


def ci_time(base: Path = REPORTS) -> list[Figure]:
    """The CI time stated in the README (measured on a fresh clone, ``HOME``
    empty) against the specification's 60 minutes on 2 cores."""
    p = base.parent / README
    if not p.is_file():
        raise FigureError(f"{p}: README not found (it states the measured CI time)")
    pattern = r"^CI time on (\d+) cores from a fresh clone, `HOME` empty: \*\*([\d.]+) min\*\*"
    m = re.search(pattern, p.read_text(), re.M)
    if m is None:
        raise FigureError(f"{README}: no line with the measured CI time (pattern {pattern!r})")
    cores, minutes = int(m.group(1)), float(m.group(2))
    return [Figure("ci-time", README, f"`.ci/run` on a fresh clone, {cores} cores",
                   f"<= {spec.CI_MINUTES:g} min on {spec.CI_CORES} cores",
                   cores == spec.CI_CORES and within(minutes, spec.CI_MINUTES), {"cores": cores, "minutes": minutes})]


def cost(base: Path = REPORTS) -> list[Figure]:
    """reports/cost.md (osprey-latch cost-report): the INV+DFF benchmark's
    runs, CPU seconds and pool utilisation against issue 32's bars."""
    name = "cost.md"
    t = _text(name, base)
    rep = f"reports/{name}"
    runs = int(_find(r"^- runs: (\d+) against at most", t, name, "the benchmark's runs").group(1))
    cpu = float(_find(r"^- CPU-s: ([\d.]+) against at most", t, name, "the benchmark's CPU-s").group(1))
    pool = float(_find(r"^- pool utilisation: ([\d.]+) % against at least", t, name,
                       "the benchmark's pool utilisation").group(1))
    return [
        Figure("cost-bench-runs", rep, "INV+DFF benchmark: ngspice runs (empty cache, 4 workers)",
               f"<= {spec.COST_BENCH_MAX_RUNS} runs", within(runs, spec.COST_BENCH_MAX_RUNS), {"runs": runs}),
        Figure("cost-bench-cpu", rep, "INV+DFF benchmark: CPU seconds of the whole process tree",
               f"<= {spec.COST_BENCH_MAX_CPU_S:g} CPU-s", within(cpu, spec.COST_BENCH_MAX_CPU_S), {"cpu_s": cpu}),
        Figure("cost-bench-pool", rep, "INV+DFF benchmark: pool utilisation (busy worker-s / workers x wall)",
               f">= {100 * spec.COST_BENCH_MIN_POOL:g} %", within(100 * spec.COST_BENCH_MIN_POOL, pool),
               {"pool_pct": pool}),
    ]


def ci_target(base: Path = REPORTS) -> list[Figure]:
    """The CI time stated in the README against the project's target
    (issue 32: 20 minutes on 2 cores; the specification's 60 are ci_time)."""
    (f,) = ci_time(base)
    m = f.values["minutes"]
    return [Figure("ci-time-target", README, f.what, f"<= {spec.CI_TARGET_MINUTES:g} min on {spec.CI_CORES} cores "
                   "(the project's target, issue 32)",
                   f.values["cores"] == spec.CI_CORES and within(m, spec.CI_TARGET_MINUTES),
                   {"cores": f.values["cores"], "minutes": m})]


READERS = (
    lambda base: [f for c in DEFAULT_CORNERS for f in validation(c, base)],
    paths, chain_models, corners, shipped, constraints, step_study, check_grid_study, check_grid_study_dense,
    grid_study, sdf_audit, user_design, faults, liberty, ci_time, ci_target, cost,
)


def all_figures(base: Path = REPORTS) -> list[Figure]:
    out = []
    for read in READERS:
        out += read(base)
    return out


def check_list(figures: list[Figure], rows) -> list[str]:
    """What is wrong between the reports' figures and the list of unmet
    figures (``osprey_latch.unmet`` rows); empty when they agree."""
    problems = []
    listed = {r.id: r for r in rows}
    by_id = {}
    for f in figures:
        if f.id in by_id:
            problems.append(f"{f.report}: figure {f.id} is read twice ({by_id[f.id].report})")
        by_id[f.id] = f
        row = listed.get(f.id)
        if f.met and row is not None:
            problems.append(f"{f.id} is met ({f.report}: {f.values}; bar: {f.bar}): remove its row from UNMET.toml")
        elif not f.met and row is None:
            problems.append(f"{f.id} misses its bar ({f.report}: {f.values}; bar: {f.bar}) and is not in "
                            "UNMET.toml: add a row")
        elif not f.met:
            if row.report != f.report:
                problems.append(f"{f.id}: UNMET.toml names report {row.report!r}, the figure is in {f.report}")
            if row.values.keys() != f.values.keys() or any(
                    abs(float(row.values[k]) - float(v)) > 1e-9 for k, v in f.values.items()):
                problems.append(f"{f.id}: UNMET.toml values {row.values} differ from {f.report}: {f.values}")
    for r in rows:
        if r.report and r.id not in by_id:
            problems.append(f"UNMET.toml row {r.id} names report {r.report}, but no reader of "
                            "osprey_latch/figures.py gives that figure")
    return problems + measured_text(rows)


_NUMBER = re.compile(r"\d+(?:\.\d+)?")


def measured_text(rows) -> list[str]:
    """Rows whose ``measured`` text does not write every number of their
    ``values`` (compared by magnitude: a text may say "-1.17 %" for an
    ``early_pct`` of 1.17), so the text a reader sees cannot drift from the
    figure the tests compare."""
    out = []
    for r in rows:
        said = [float(x) for x in _NUMBER.findall(r.measured)]
        for k, v in r.values.items():
            if not any(abs(x - abs(float(v))) <= 1e-9 * max(1.0, abs(float(v))) for x in said):
                out.append(f"{r.id}: UNMET.toml values {k} = {v} is not in its measured text {r.measured!r}")
    return out


def unexplained_misses(base: Path = REPORTS, rows=()) -> list[str]:
    """Reports that mark a value as missing its bar while no row of the list
    names them and no STUDY_ONLY reason covers them."""
    named = {Path(r.report).name for r in rows if r.report}
    out = []
    for p in sorted(base.glob("*.md")):
        if p.name in named or p.name in STUDY_ONLY:
            continue
        t = p.read_text()
        hit = next((m for m in MISS_MARKERS if m in t), None)
        if hit:
            out.append(f"reports/{p.name} marks a value {hit} but no row of UNMET.toml names it")
    return out
