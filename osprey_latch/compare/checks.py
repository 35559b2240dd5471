"""Validate the timing checks of a written Liberty at off-grid points.

For every check table (setup / hold / recovery / removal: rise_constraint and
fall_constraint of one ``[[check]]`` type; min_pulse_width: the high and low
pulse of one ``[[mpw]]`` entry) ``n_points`` points are drawn off the grid:
(constrained-pin slew, related-pin slew) pairs for a check, the pin's slew for
a pulse width, log-uniform inside the header's check grid and at least
``GRID_GAP`` (relative) from every grid line (:func:`compare.direct.offgrid_points`,
seeded per corner, cell, check and table).

* **Direct value**: at each point the same root search as a table point
  (:mod:`measure.constraint`: same scenarios, pushout criterion ``PUSHOUT``,
  resolution ``RESOLUTION``, transient settings, every side-input case, the
  table's value being the largest over cases), through the same
  :class:`~osprey_latch.measure.constraint.PointSearch` steps.  Each point
  measures its own relaxed reference and starts as a table corner does
  (first probes around zero separation, a pulse width at its full-ramp
  floor): nothing of the Liberty under test steers the search.  (Seeding
  with the Liberty value was tried and dropped: a bisection of the
  symmetric first bracket probes the seed itself, and a passing seed with
  the crossing less than RESOLUTION below it is then returned exactly,
  biasing the comparison towards agreement within the resolution.)
* **Liberty value**: what OpenSTA computes from the written library:
  ``report_dcalc -from u1/<related> -to u1/<pin> -min`` / ``-max`` on a
  one-instance netlist after ``set_input_transition`` on both ports (no clock
  is created, so both pins carry the input transitions given); its ``Check =``
  line, in the library's declared time unit.  Each table is asked of a
  one-check view of the library (:func:`compare.sta_query.single_arc_library`):
  the other check groups between the same pins are left out, so the block
  OpenSTA prints is the one asked for.

Error = Liberty (OpenSTA) - direct search.  The pass rule is stated in the
section text (see ``BAR_PCT``, ``NEAR_ZERO_ABS_PS``).
"""
from __future__ import annotations

import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells import Cell
from ..corners import Corner
from ..header import HeaderFacts
from ..kit import Kit
from ..measure import constraint as C
from ..measure.search import RootSearch
from .direct import GRID_GAP, offgrid_points, seed_for
from ..gates import check_near_zero, check_value, offgrid_checks
from ..spec import OFFGRID_WORST_PCT as BAR_PCT   # the off-grid bar, for values not near zero
# the near-zero bound and limit; the bound's measured reason is stated in osprey_latch.spec
from ..spec import CHECK_STEP_DIFF_PS as STEP_DIFF_PS, CHECK_STEP_STUDY_RES_PS as STEP_STUDY_RES_PS
from ..spec import NEAR_ZERO_ABS_PS, NEAR_ZERO_LIMIT_NS, SHIPPED_NEAR_ZERO_NS as NEAR_ZERO_NS
from .direct import GRID_GAP, offgrid_points, seed_for
from .sta_query import StaError, library_units, parse_dcalc, single_arc_library, sta_text, unit_name

POINTS_PER_CHECK = 4


def offgrid_slews(rng: np.random.Generator, grid, n: int) -> list[float]:
    """``n`` slews, log-uniform inside ``grid``'s range, off every grid value."""
    out = []
    lo, hi = min(grid), max(grid)
    while len(out) < n:
        s = float(np.exp(rng.uniform(np.log(lo), np.log(hi))))
        if all(abs(s - g) / g > GRID_GAP for g in grid):
            out.append(round(s, 5))
    return out


@dataclass
class CheckRow:
    corner: str
    cell: str
    check: str            # "D vs CLK setup_rising", "CLK min_pulse_width", ...
    timing_type: str
    table: str            # rise_constraint / fall_constraint
    slew_c: float         # constrained pin's slew (Liberty units)
    slew_r: float         # related pin's slew (= slew_c for a pulse width)
    spice: float          # direct search (Liberty time units)
    liberty: float        # OpenSTA from the written library (Liberty time units)
    time_unit: float      # seconds per Liberty time unit
    floor: bool = False   # pulse width at its full-ramp floor (direct search)
    runs: int = 0         # ngspice decks, summed over side-input cases

    @property
    def near_zero(self) -> bool:
        return check_near_zero(self.spice * self.time_unit / 1e-9)

    @property
    def err_ps(self) -> float:
        return (self.liberty - self.spice) * self.time_unit * 1e12

    @property
    def err_pct(self) -> float:
        return (self.liberty - self.spice) / self.spice * 100.0

    def verdict(self):
        """The off-grid rule on this value (:func:`osprey_latch.gates.check_value`)."""
        return check_value(self.spice * self.time_unit / 1e-9, self.liberty * self.time_unit / 1e-9,
                           f"{self.cell} {self.check} {self.table.split('_')[0]}")

    @property
    def ok(self) -> bool:
        return self.verdict().ok


# --------------------------------------------------------------------------- plan
@dataclass
class _Table:
    """One Liberty check table and its off-grid points."""
    cell: Cell
    rkey: str
    tag: str              # rise / fall (checks), high / low (pulse widths)
    check: str
    timing_type: str
    table: str
    pin: str
    related: str
    when: str | None
    points: list          # (slew_c, slew_r)
    cases: list           # CheckCase or MpwCase
    mpw: bool = False


def _plan(cells: list[Cell], corner: Corner, h: HeaderFacts, n_points: int) -> list[_Table]:
    out: list[_Table] = []
    for cell in cells:
        tabs: dict = {}
        for rkey, cc in C.check_cases(cell):
            tag = "rise" if cc.rise else "fall"
            t = tabs.get((rkey, tag))
            if t is None:
                chk = cc.check
                rng = np.random.default_rng(seed_for(corner.name, cell.name, rkey, tag))
                pts = offgrid_points(rng, h.constraint_slews, h.constraint_slews, n_points)
                label = f"{chk['pin']} vs {chk['related_pin']} {cc.ttype}" + (f" when {chk['when']}" if chk["when"] else "")
                t = tabs[(rkey, tag)] = _Table(cell, rkey, tag, label, cc.ttype, f"{tag}_constraint", chk["pin"],
                                               chk["related_pin"], chk["when"], pts, [])
            t.cases.append(cc)
        for rkey, mc in C.mpw_cases(cell):
            tag = "high" if mc.high else "low"
            t = tabs.get((rkey, tag))
            if t is None:
                pin = mc.entry["pin"]
                rng = np.random.default_rng(seed_for(corner.name, cell.name, rkey, tag))
                pts = [(s, s) for s in offgrid_slews(rng, h.mpw_slews, n_points)]
                t = tabs[(rkey, tag)] = _Table(cell, rkey, tag, f"{pin} min_pulse_width", "min_pulse_width",
                                               "rise_constraint" if mc.high else "fall_constraint", pin, pin,
                                               None, pts, [], mpw=True)
            t.cases.append(mc)
        out += list(tabs.values())
    return out


# --------------------------------------------------------------------------- OpenSTA
def check_tcl(lib: Path, related: str, pin: str, points: list, cmd_units: dict) -> str:
    L = ["set sta_preset_clear_arcs_enabled 1", f"read_liberty {{{lib}}}", "read_verilog top.v", "link_design top",
         "set_cmd_units " + " ".join(f"-{k} {v}" for k, v in cmd_units.items())]
    for k, (sc, sr) in enumerate(points):
        L.append(f"set_input_transition {sc!r} [get_ports {{{pin}}}]")
        if pin != related:
            L.append(f"set_input_transition {sr!r} [get_ports {{{related}}}]")
        for mm in ("min", "max"):
            L.append(f'puts "@@ {k}|{mm}"')
            L.append(f"report_dcalc -{mm} -from [get_pins {{u1/{related}}}] -to [get_pins {{u1/{pin}}}] -digits 8")
    L.append('puts "@@ end"')
    return "\n".join(L) + "\n"


_ARC_TYPE = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
             "min_pulse_width": "width"}


def check_values(text: str, timing_type: str, table: str, n_points: int) -> list[float]:
    """The ``Check =`` values OpenSTA printed (``report_dcalc -min`` and
    ``-max`` per point, tags ``<k>|min`` / ``<k>|max``) for one check table,
    in the library's time unit.  Blocks of the check's arc type whose
    constrained edge (pulse width: starting edge) matches ``table``; the two
    reports must agree where both print it, and every point needs a value."""
    pulse = timing_type == "min_pulse_width"
    want = _ARC_TYPE[timing_type if pulse else timing_type.split("_")[0]]
    rise = table == "rise_constraint"
    blocks = parse_dcalc(text)
    out = []
    for k in range(n_points):
        vals = []
        for mm in ("min", "max"):
            for b in blocks.get(f"{k}|{mm}", []):
                if b["arc_type"] != want:
                    continue
                for (fr, tr), e in b["edges"].items():
                    if (fr if pulse else tr) == rise and "Check" in e:
                        vals.append(e["Check"])
        if not vals:
            raise StaError(f"OpenSTA printed no {want} check ({table}) at point {k}")
        if max(vals) - min(vals) > 1e-9 * max(1.0, abs(max(vals))):
            raise StaError(f"OpenSTA printed different {want} checks ({table}) at point {k}: {vals}")
        out.append(vals[0])
    return out


def _liberty_values(tables: list[_Table], lib_group, lib_path: Path, h: HeaderFacts) -> dict:
    lib_time, _ = library_units(lib_group)
    to_header = lib_time / h.time_unit
    cmd_units = {"time": unit_name(h.time_unit, "time"), "capacitance": unit_name(h.cap_unit, "cap")}
    out = {}
    with tempfile.TemporaryDirectory(prefix="osprey-validate-checks-") as tmp:
        for t in tables:
            def keep(g, t=t):
                w = g["when"]
                return (str(g["timing_type"]).strip('"') == t.timing_type
                        and (None if w is None else str(w).strip('"')) == t.when)
            one = Path(tmp) / f"{t.cell.name}_{t.rkey}_{t.tag}.lib"
            try:
                one.write_text(single_arc_library(lib_group, t.cell.name, t.pin, t.related, keep))
                text = sta_text(t.cell, one, check_tcl(one, t.related, t.pin, t.points, cmd_units))
                vals = check_values(text, t.timing_type, t.table, len(t.points))
            except StaError as e:
                raise StaError(f"{lib_path}: {t.cell.name} {t.check} {t.table}: {e}") from None
            out[(t.cell.name, t.rkey, t.tag)] = [v * to_header for v in vals]
    return out


# --------------------------------------------------------------------------- direct searches
class _Tally:
    """Stands in for a measure.constraint.Curve: counts finished points."""

    def __init__(self, label: str, total: int):
        self.label, self.total, self.done = label, total, 0
        self.t0 = time.perf_counter()
        self.last = 0.0

    def point_done(self, ps) -> list:
        self.done += 1
        now = time.perf_counter()
        if self.done == self.total or now - self.last >= 2.0:
            self.last = now
            print(f"[{self.label}] {self.done}/{self.total} points done, {now - self.t0:6.1f} s elapsed",
                  file=sys.stderr, flush=True)
        return []


def _steps(tables: list[_Table], corner: Corner, kit: Kit, h: HeaderFacts, sink: dict, tally: _Tally) -> list:
    steps = []
    for t in tables:
        for ci, case in enumerate(t.cases):
            for k, (sc, sr) in enumerate(t.points):
                key = (t.cell.name, t.rkey, t.tag, k, ci)
                label = f"validate/{t.rkey}/{t.tag}/case{ci}/p{k}"
                if t.mpw:
                    g = C.geometry(h, corner, sc, sc)
                    lo, hi = C.mpw_bounds(g)
                    w = 0.02 * g.settle
                    rs = RootSearch(lo, hi, C.PUSHOUT, C.RESOLUTION, k=C.PROBES, seed=lo + w, width=w, floor_ok=True)
                    make = (lambda s, mc=case, g=g: C.mpw_scenario(mc, g, s))
                else:
                    g = C.geometry(h, corner, sc, sr)
                    lo, hi = g.bounds()
                    quiet = C.check_scenario(case, g, 0.0).mode == "quiet"
                    seed, width = 0.0, (g.tc + g.tr) / 8 + g.settle / 10     # as Curve._step at a corner
                    rs = RootSearch(lo, hi, C.PUSHOUT, C.RESOLUTION, k=C.PROBES, seed=seed,
                                    width=width, transform="log" if quiet else "inverse",
                                    min_useful=C.QUIET_FLOOR if quiet else C.PUSHOUT_FLOOR, probe_hi=True)
                    make = (lambda s, cc=case, g=g: C.check_scenario(cc, g, s))
                steps.append(C.PointSearch(key, label, t.cell, corner, kit, h, make, rs, sink, tally))
    return steps


# --------------------------------------------------------------------------- main
def measure_checks(cells: list[Cell], corner: Corner, kit: Kit, h: HeaderFacts, lib_path: Path,
                   n_points: int = POINTS_PER_CHECK, stats=None) -> list[CheckRow]:
    from ..liberty.writer import read_library
    from ..steps import run_steps
    if n_points < 1:
        raise ValueError("n_points must be >= 1")
    tables = _plan(cells, corner, h, n_points)
    if not tables:
        return []
    lib_vals = _liberty_values(tables, read_library(lib_path), lib_path, h)
    sink: dict = {}
    total = sum(len(t.cases) * len(t.points) for t in tables)
    tally = _Tally(f"validate checks {corner.name}", total)
    print(f"[validate checks {corner.name}] {len(tables)} tables, {total} point searches "
          f"({n_points} off-grid points per table, side-input cases searched apart)", file=sys.stderr, flush=True)
    run_steps(_steps(tables, corner, kit, h, sink, tally), kit, label=f"validate checks {corner.name}",
              stats=stats, quiet=True)
    rows = []
    for t in tables:
        for k, (sc, sr) in enumerate(t.points):
            res = [sink.get((t.cell.name, t.rkey, t.tag, k, ci)) for ci in range(len(t.cases))]
            if any(r is None for r in res):
                raise C.CheckError(f"{t.cell.name} {t.check} {t.table} point {k}: not measured")
            best = max(res, key=lambda r: r["value"])      # the table keeps the largest value over cases
            rows.append(CheckRow(corner.name, t.cell.name, t.check, t.timing_type, t.table, sc, sr,
                                 best["value"] / h.time_unit, lib_vals[(t.cell.name, t.rkey, t.tag)][k],
                                 h.time_unit, floor=bool(best["floor"]), runs=sum(r["runs"] for r in res)))
    return rows


def validate_checks(cells: list[Cell], corner: Corner, kit: Kit, h: HeaderFacts, lib_path: Path,
                    n_points: int = POINTS_PER_CHECK, stats=None) -> tuple[str, bool]:
    """The Markdown section on the timing checks at off-grid points, and
    whether every point meets the stated rule."""
    from ..spice import RunStats
    stats = stats if stats is not None else RunStats()
    t0 = time.perf_counter()
    rows = measure_checks(cells, corner, kit, h, Path(lib_path), n_points, stats)
    wall = time.perf_counter() - t0
    return check_section(rows, corner, n_points, stats, wall)


def _past_limit(r: CheckRow) -> float:
    """|error| as a fraction of the value's own limit (gates.check_value)."""
    v = r.verdict()
    return v.value / v.bar


def _gate(rows: list[CheckRow]):
    """The off-grid rule on ``rows`` (gates.offgrid_checks: ok, and the values
    over it counted by sign in ``counts``)."""
    return offgrid_checks([(f"{r.cell} {r.check} {r.table.split('_')[0]}", r.spice * r.time_unit / 1e-9,
                            r.liberty * r.time_unit / 1e-9) for r in rows])


def _worst_optimistic(rows: list[CheckRow]) -> str:
    bad = [r for r in rows if r.verdict().counts.get("optimistic")]
    if not bad:
        return "none"
    r = max(bad, key=_past_limit)
    e = f"{r.err_ps:+.2f} ps" if r.near_zero else f"{r.err_pct:+.2f} %"
    return f"{r.cell} {r.check} {r.table.split('_')[0]} {e}"


def check_section(rows: list[CheckRow], corner: Corner, n_points: int, stats, wall: float) -> tuple[str, bool]:
    L = ["## Timing checks at off-grid points", ""]
    if not rows:
        return "\n".join(L + ["The cells validated here have no timing checks.", ""]), True
    groups: dict = {}
    for r in rows:
        groups.setdefault((r.cell, r.check, r.table), []).append(r)
    g = _gate(rows)
    ok = g.ok
    far = [r for r in rows if not r.near_zero]
    near = [r for r in rows if r.near_zero]
    worst_pct = max((abs(r.err_pct) for r in far), default=None)
    worst_ps = max((abs(r.err_ps) for r in near), default=None)
    L += [f"{len(rows)} values in {len(groups)} tables: worst |error| "
          + (f"**{worst_pct:.2f} %** over {len(far)} values not near zero" if far else "- (no value off zero)")
          + (f", **{worst_ps:.2f} ps** over {len(near)} near-zero values" if near else "")
          + f" -- {'all within' if ok else '**not all within**'} the rule below.", "",
          f"- **Points.** {n_points} per table: (constrained-pin slew, related-pin slew) for setup, hold, "
          "recovery and removal, the pin's slew for min_pulse_width; seeded per corner, cell, check and table, "
          f"log-uniform inside the check grid and at least {GRID_GAP * 100:g} % from every grid line.",
          "- **Direct value.** The table's own root search at that point (osprey_latch/measure/constraint.py: "
          f"pushout X = {C.PUSHOUT * 100:g} %, {C.RESOLUTION * 1e12:g} ps resolution, the same transient settings), "
          "each side-input case searched and the largest kept, as for a table point; each point measures its own "
          "relaxed reference and starts from the same first guess as a table corner (zero separation; a pulse "
          "width at its full-ramp floor): the Liberty under test does not steer the search.",
          "- **Liberty value.** OpenSTA's `report_dcalc -min/-max -from u1/<related> -to u1/<pin>` `Check` "
          "value after `set_input_transition` on both ports, from a one-check view of the written library.",
          f"- **Rule.** Error = Liberty - direct. Where |direct| >= {NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps: "
          f"|error| <= {BAR_PCT:g} % of the direct value (the delay bar). Below it (near zero): |error| <= "
          f"**{NEAR_ZERO_ABS_PS:.1f} ps**, from measured figures (reports/constraints_typ_1p20V_25C.md): "
          f"both values are the passing end of a <= {C.RESOLUTION * 1e12:g} ps bracket on the same side of the "
          f"same criterion's crossing ({C.RESOLUTION * 1e12:g} ps), plus on each value the largest transient-step "
          f"difference against a 2 ps-step reference, {STEP_DIFF_PS:.2f} ps, and that study's own "
          f"{STEP_STUDY_RES_PS:g} ps resolution (2 x {STEP_DIFF_PS + STEP_STUDY_RES_PS:.2f} ps). That bound is "
          "the measurement's own; it does not cover interpolation error where the check value bows away from "
          "the bilinear surface between grid lines (measured: up to 21.5 ps of bow inside one related-slew "
          "interval near zero at ss_0p81V_m40C, and a kink where two side-input cases swap as the larger; "
          "`compare/checks.py`), so a miss here is the grid's, not the search's. "
          f"{NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps is where {BAR_PCT:g} % equals that bound (never below the "
          f"{NEAR_ZERO_NS * 1e3:g} ps used against the shipped tables). The step study was made at "
          "typ_1p20V_25C.",
          f"- **Sign.** Error > 0 (Liberty larger) is pessimistic for every check type here (setup, hold, "
          f"recovery, removal, pulse width all demand more margin); error < 0 is optimistic. Over the rule: "
          f"**{g.counts['pessimistic']}** pessimistic and "
          f"**{g.counts['optimistic']}** optimistic values "
          f"(worst optimistic: {_worst_optimistic(rows)}).", "",
          "| cell | check | table | values | median abs % | worst % | near zero | worst ps | at constrained / related slew | floor | runs | over: pess. / opt. | rule |",
          "|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|---|"]
    for (cell, check, table), rs in sorted(groups.items()):
        f = [r for r in rs if not r.near_zero]
        n = [r for r in rs if r.near_zero]
        wf = max(f, key=lambda r: abs(r.err_pct)) if f else None
        wn = max(n, key=lambda r: abs(r.err_ps)) if n else None
        # the point shown: the one furthest from its own limit
        w = max(rs, key=_past_limit)
        at = f"{w.slew_c:g}" if w.timing_type == "min_pulse_width" else f"{w.slew_c:g} / {w.slew_r:g}"
        rel = (f"{np.median([abs(r.err_pct) for r in f]):.2f} | {wf.err_pct:+.2f}" if f else "- | -")
        ab = f"{len(n)} | {wn.err_ps:+.2f}" if n else "0 | -"
        gr = _gate(rs)
        verdict = "pass" if gr.ok else "**over**"
        L.append(f"| {cell} | {check} | {table.split('_')[0]} | {len(rs)} | {rel} | {ab} | {at} ns | "
                 f"{sum(r.floor for r in rs)} | {sum(r.runs for r in rs)} | "
                 f"{gr.counts['pessimistic']} / {gr.counts['optimistic']} | "
                 f"{verdict} |")
    runs = np.array([r.runs for r in rows])
    L += ["", f"ngspice decks per value (summed over side-input cases): median {np.median(runs):g}, max "
          f"{runs.max()}; {stats.ran} ran, {stats.cached} cache hits; {wall:.0f} s wall for this section.", "",
          "<details><summary>every value</summary>", "",
          "| cell | check | table | constrained slew | related slew | direct | Liberty | error | floor |",
          "|---|---|---|---:|---:|---:|---:|---:|---|"]
    for r in sorted(rows, key=lambda r: (r.cell, r.check, r.table, r.slew_c, r.slew_r)):
        err = f"{r.err_ps:+.2f} ps" if r.near_zero else f"{r.err_pct:+.2f} %"
        L.append(f"| {r.cell} | {r.check} | {r.table.split('_')[0]} | {r.slew_c:g} | {r.slew_r:g} | "
                 f"{r.spice:.5f} | {r.liberty:.5f} | {err} | {'yes' if r.floor else ''} |")
    L += ["", "</details>", ""]
    return "\n".join(L), ok
