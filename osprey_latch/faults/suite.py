"""The planted-fault suite: each fault is planted in a copy of a
correct input, and the check that must catch it is run on both.  A fault is
caught when the check's value on the faulted input is outside the check's
tolerance on the named arc while the same check on the correct input is
inside it -- never by a simulator or parse error (those propagate as
exceptions and fail the suite).

Every :class:`Catch` is one check on one arc: ``measured`` on the faulted
input, ``reference`` on the correct one, the check's ``tolerance`` and
whether the fault must push it out (``expect`` True), must leave it inside
(False, e.g. the Q-rise arcs when only the Q pull-down changed) or is only
shown (None).
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from ..corners import ROLES, load_corners
from ..gates import fault_suite, planted_fault, within
from ..kit import Kit
from ..spice import RunStats, atomic_write

from ..spec import OFFGRID_WORST_PCT as BAR_PCT   # the specification's bar (8.2) for Liberty vs direct ngspice
LIB_CORNER = "typ_1p20V_25C"       # tests/cases/results: measured here, shipped 7x7 grid
# Off-grid points of fault 2/4 (ns, pF): between grid lines at moderate loads, where the 7x7
# library itself is within the bar and dfrbp_2 CLK->Q rise and fall differ by ~15 %.
LIB_POINTS = [(0.25, 0.14), (0.9, 0.24)]
# Faults 6/7: one input slew, two heavy loads of the project's grid (ns, pF).  The output
# stage's pull-down dominates there; at light loads the doubled gate area of the lengthened
# device also slows the node driving it, which moves the rise delay too (measured 5.5 % for
# dfrbp_2 CLK->Q rise at 0.0066 pF).
LENGTH_CORNER = "typ_1p20V_25C"
LENGTH_SLEW = 0.0966
LENGTH_LOADS = [0.18, 0.3]
SCE_POINT = (0.0966, 0.0234)


@dataclass
class Catch:
    fault: str
    arc: str
    measured: float
    tolerance: float
    unit: str
    reference: float | None        # the same check on the correct input
    expect: bool | None            # True: must be caught; False: must stay inside; None: shown only
    note: str = ""

    @property
    def caught(self) -> bool:
        return not within(self.measured, self.tolerance)

    @property
    def margin(self) -> float:
        return self.measured - self.tolerance

    @property
    def reference_ok(self) -> bool:
        return self.reference is None or within(self.reference, self.tolerance)

    def verdict(self):
        """The planted-fault gate (gates.planted_fault); None for a row only shown."""
        if self.expect is None:
            return None
        return planted_fault(self.measured, self.reference, self.tolerance, self.expect,
                             f"fault {self.fault} {self.arc}")

    @property
    def ok(self) -> bool:
        return self.expect is None or self.verdict().ok


@dataclass
class FaultResult:
    number: int
    title: str
    check: str
    catches: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    cold_cpu_seconds: float = 0.0

    @property
    def caught(self) -> list:
        return [c for c in self.catches if c.expect]

    def verdict(self):
        """The fault over every arc its check looks at (gates.fault_suite); rows only shown left out."""
        return fault_suite([(c.arc, c.measured, c.reference, c.tolerance, c.expect)
                            for c in self.catches if c.expect is not None])

    @property
    def ok(self) -> bool:
        return self.verdict().ok

    def weakest(self) -> Catch:
        """The caught arc with the smallest margin (relative to its tolerance)."""
        return min(self.caught, key=lambda c: c.measured / c.tolerance)

    def problems(self) -> list:
        out = []
        if not self.caught:
            out.append(f"fault {self.number}: no arc is expected to catch it")
        for c in self.catches:
            if not c.ok:
                what = ("not caught" if c.expect else "moved outside the tolerance") if c.caught != c.expect \
                    else "the correct input is already outside the tolerance"
                out.append(f"fault {self.number} {c.arc}: {what} (measured {c.measured:.6g} {c.unit}, "
                           f"reference {c.reference}, tolerance {c.tolerance:.6g})")
        return out


def _stats_delta(stats: RunStats, before: set) -> float:
    return sum(v for k, v in stats.cold.items() if k not in before)


# ====================================================================== SDF faults (1-3)
@dataclass
class SdfRun:
    case: object                   # faults.sdfcase.SdfCase
    sdf_ns: Path                   # correct SDF, TIMESCALE 1ns
    sdf_ps: Path                   # correct SDF, TIMESCALE 1ps
    corner_sdfs: dict              # role -> parsed OpenSTA per-corner SDF
    work: Path


def sdf_run(case, work: Path) -> SdfRun:
    from ..sdf.parse import parse_sdf
    from ..sdf.writer import write_sdf
    work = Path(work)
    res = write_sdf(case.netlist, case.corners, work / f"{case.top}.sdf", top=case.top, timescale="1ns",
                    workdir=work / "corners", date="osprey-latch faults")
    write_sdf(case.netlist, case.corners, work / f"{case.top}_ps.sdf", top=case.top, timescale="1ps",
              workdir=work / "corners_ps", date="osprey-latch faults")
    return SdfRun(case, res.path, work / f"{case.top}_ps.sdf",
                  {r: parse_sdf(res.runs[r].sdf) for r in ROLES}, work)


def _proof(run: SdfRun, path: Path) -> dict:
    """(instance, path, transition) -> [IopathProof at fast, typ, slow]."""
    from ..sdf.audit import prove_iopaths
    from ..sdf.parse import parse_sdf
    from ..sdf.writer import ANALYSIS
    out: dict = {}
    for p in prove_iopaths(parse_sdf(path), run.corner_sdfs, ANALYSIS):
        out.setdefault((p.instance, p.celltype, p.path, p.transition), []).append(p)
    return out


def _arc_name(key) -> str:
    inst, ct, path, tr = key
    return f"{inst} ({ct.removeprefix('sg13g2_')}) IOPATH {path} {tr}"


def _worst(proofs) -> tuple:
    w = max(proofs, key=lambda p: p.error_seconds)
    return w.error_seconds, w.tolerance_seconds, w


def fault_sdf_min_max(run: SdfRun) -> FaultResult:
    from ..sdf.parse import parse_sdf
    from .plant import sdf_swap_min_max
    text, n = sdf_swap_min_max(run.sdf_ns.read_text())
    bad = run.work / "fault1_min_max_swapped.sdf"
    atomic_write(bad, text)
    ref, got = _proof(run, run.sdf_ns), _proof(run, bad)
    correct = parse_sdf(run.sdf_ns)
    # fast != slow as written: the triplet's MIN and MAX numbers differ
    differ = set()
    for e in correct.cells:
        for p in e.iopaths:
            rise, fall = (p.values[0], p.values[1]) if len(p.values) >= 2 else p.rise_fall()
            for tr, t in (("rise", rise), ("fall", fall)):
                if t is not None and t.min != t.max:
                    path = f"{p.src} {p.dst}" if not p.cond else f"(COND {p.cond} {p.src}) {p.dst}"
                    differ.add((e.instance, e.celltype, path, tr))
    r = FaultResult(1, "MIN and MAX swapped in every SDF IOPATH triplet",
                    "delay-value proof: each triplet position = that corner's OpenSTA value, to half the "
                    "SDF's resolution")
    for key, proofs in got.items():
        m, tol, w = _worst(proofs)
        rm, _, _ = _worst(ref[key])
        r.catches.append(Catch("1", _arc_name(key) + f" @{dict(zip(ROLES, ('min', 'typ', 'max')))[w.role]}",
                               m * 1e12, tol * 1e12, "ps", rm * 1e12, key in differ))
    caught = {k for k, proofs in got.items() if not all(p.ok for p in proofs)}
    r.notes.append(f"{n} triplets swapped; {len(got)} IOPATH values (instance x arc x rise/fall); "
                   f"{len(differ)} have fast != slow as written, and {len(caught & differ)} of them are caught; "
                   f"{len(caught - differ)} other values caught; on the correct SDF "
                   f"{sum(all(p.ok for p in v) for v in ref.values())}/{len(ref)} pass.")
    if caught != differ:
        r.notes.append(f"**caught set differs from the fast != slow set**: "
                       f"{sorted(map(_arc_name, caught ^ differ))[:5]}")
    r.differ, r.caught_keys = differ, caught      # for the tests
    return r


def fault_sdf_rise_fall(run: SdfRun) -> FaultResult:
    from .plant import sdf_swap_rise_fall
    text, line = sdf_swap_rise_fall(run.sdf_ns.read_text(), run.case.probe, "CLK", "Q")
    bad = run.work / "fault2_rise_fall_swapped.sdf"
    atomic_write(bad, text)
    ref, got = _proof(run, run.sdf_ns), _proof(run, bad)
    r = FaultResult(2, "rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the SDF",
                    "delay-value proof (as fault 1)")
    for key, proofs in got.items():
        m, tol, w = _worst(proofs)
        rm, _, _ = _worst(ref[key])
        target = key[0] == run.case.probe and key[2] == "(posedge CLK) Q"
        r.catches.append(Catch("2 (SDF)", _arc_name(key) + f" @{dict(zip(ROLES, ('min', 'typ', 'max')))[w.role]}",
                               m * 1e12, tol * 1e12, "ps", rm * 1e12, target))
    r.notes.append(f"planted: `{line}` (instance {run.case.probe}); every other IOPATH value must still pass.")
    return r


def fault_sdf_timescale(run: SdfRun, stats: RunStats | None = None) -> FaultResult:
    from ..sdf.icarus import MTMS, measure_edges
    from ..sdf.parse import parse_sdf
    from ..sdf.proofs import models_for
    from ..sdf.timescale import model_timescale_for
    from ..sdf.writer import ANALYSIS
    from .plant import sdf_set_timescale
    text, old = sdf_set_timescale(run.sdf_ps.read_text(), "1ns")
    bad = run.work / "fault3_timescale_1ns_over_ps.sdf"
    atomic_write(bad, text)
    ref, got = _proof(run, run.sdf_ps), _proof(run, bad)
    r = FaultResult(3, "TIMESCALE 1ns written over values in ps",
                    "delay-value proof (as fault 1); the counter's CLK->Q edge measured in Icarus against "
                    "the Liberty value (OpenSTA's, per corner)")
    for key, proofs in got.items():
        m, tol, w = _worst(proofs)
        rm, _, _ = _worst(ref[key])
        r.catches.append(Catch("3 (value proof)", _arc_name(key) + f" @{dict(zip(ROLES, ('min', 'typ', 'max')))[w.role]}",
                               m * 1e12, tol * 1e12, "ps", rm * 1e12, True))
    # Icarus: -T min/typ/max against that corner's OpenSTA CLK->Q of the probed flop
    case = run.case
    sta = {}
    for role in ROLES:
        e = run.corner_sdfs[role].by_instance()[case.probe]
        (p,) = [q for q in e.iopaths if q.src.name == "CLK" and q.dst == "Q" and q.cond is None]
        rise, fall = p.rise_fall()
        pick = (lambda t: t.min) if ANALYSIS[role] == "min" else (lambda t: t.max)
        ts = run.corner_sdfs[role].timescale_seconds
        sta[role] = (pick(rise) * ts, pick(fall) * ts)
    sims = {}
    for name, path in (("correct", run.sdf_ps), ("faulted", bad)):
        sdf = parse_sdf(path)
        models = models_for(path, run.work / f"sim_{name}")
        # the clock period leaves room for the largest delay the file claims (x1000 in the faulted one),
        # so every annotated edge is seen instead of being swallowed by the next clock edge
        claimed = max(v for c in sdf.cells for p in c.iopaths for t in p.values if t is not None
                      for v in t.values if v is not None) * sdf.timescale_seconds
        period_ns = max(20.0, round(4 * claimed / 1e-9, -1) + 10)
        prec = model_timescale_for(sdf).split("/")[1]
        sims[name] = {}
        for mtm in MTMS:
            m = measure_edges(case.netlist, path, models, mtm, workdir=run.work / f"sim_{name}" / mtm,
                              top=case.top, instance=case.probe, clock=case.clock, reset=case.reset,
                              sets=dict(case.sets), period=period_ns, timescale=f"1ns/{prec}")
            sims[name][mtm] = (m.rise[0] * 1e-9, m.fall[0] * 1e-9, period_ns)
        sims[name]["resolution"] = sdf.resolution_seconds
    res_bad = sims["faulted"]["resolution"]
    for mtm, role in zip(MTMS, ROLES):
        for k, tr in enumerate(("rise", "fall")):
            lib = sta[role][k]
            meas, refv = sims["faulted"][mtm][k], sims["correct"][mtm][k]
            r.catches.append(Catch("3 (Icarus)", f"{case.probe} CLK->Q {tr}, iverilog -T {mtm} ({role} corner)",
                                   abs(meas - lib) * 1e12, res_bad * 1e12, "ps", abs(refv - lib) * 1e12, True,
                                   note=f"Icarus {meas * 1e9:.6g} ns (correct SDF: {refv * 1e9:.6g} ns), "
                                        f"Liberty {lib * 1e9:.6g} ns"))
    r.notes.append(f"the SDF was written with TIMESCALE {old} and its header then changed to 1ns; the models "
                   f"follow the header (`timescale {model_timescale_for(parse_sdf(bad))}), as the timescale "
                   f"check requires, so nothing refuses the file: only the values show it. Icarus clock "
                   f"period {sims['faulted']['min'][2]:g} ns (faulted) / {sims['correct']['min'][2]:g} ns "
                   f"(correct). Tolerance of the Icarus rows: the resolution the faulted SDF claims "
                   f"({res_bad * 1e12:g} ps).")
    return r


# ================================================================== Liberty faults (2, 4)
def cases_dir() -> Path:
    return Path(str(resources.files("osprey_latch"))).parent / "tests" / "cases"


def case_library(work: Path, cells=("sg13g2_dfrbp_2",)) -> Path:
    """The typ_1p20V_25C Liberty written from tests/cases/results (measured by this project)."""
    from ..commands.liberty import build
    work = Path(work)
    src = cases_dir() / "results" / LIB_CORNER
    dst = work / "results" / LIB_CORNER
    dst.mkdir(parents=True, exist_ok=True)
    for c in cells:
        shutil.copyfile(src / f"{c}.json", dst / f"{c}.json")
    (lib,) = build(list(cells), [load_corners()[LIB_CORNER]], work / "results", work / "lib")
    return lib


def _validate(kit: Kit, lib: Path, stats: RunStats, points=LIB_POINTS, arc_key="CLK.rising_edge.any",
              cell="sg13g2_dfrbp_2"):
    from ..cells import load_cell
    from ..compare.direct import validate_delays
    from ..header import header_for
    c = load_cell(cell, kit)
    return validate_delays([c], load_corners()[LIB_CORNER], kit, header_for(kit), lib, select=lambda cc, a:
                           a.key == arc_key, points=points, stats=stats, label="faults")


def _rows_by(rows) -> dict:
    return {(r.output, r.table, r.slew, r.load): r for r in rows}


def fault_liberty_rise_fall(kit: Kit, work: Path, stats: RunStats) -> FaultResult:
    from .plant import liberty_swap_rise_fall
    before = set(stats.cold)
    lib = case_library(work)
    bad = Path(work) / "fault2_rise_fall_swapped.lib"
    atomic_write(bad, liberty_swap_rise_fall(lib.read_text(), "sg13g2_dfrbp_2", "Q", "CLK"))
    ref, got = _rows_by(_validate(kit, lib, stats)), _rows_by(_validate(kit, bad, stats))
    r = FaultResult(2, "rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the Liberty",
                    f"Liberty (through OpenSTA) vs direct ngspice at off-grid points, bar {BAR_PCT:g} %")
    for (o, table, s, l), row in got.items():
        rr = ref[(o, table, s, l)]
        # Q: every table swapped (cell_rise/fall and rise/fall_transition) must be caught; Q_N must stay inside
        expect = o == "Q"
        r.catches.append(Catch("2 (Liberty)", f"dfrbp_2 CLK->{o} {table} @ {s:g} ns / {l:g} pF",
                               abs(row.err_pct), BAR_PCT, "%", abs(rr.err_pct), expect,
                               note=f"Liberty {row.liberty:.5g} ns vs ngspice {row.spice:.5g} ns"))
    for s, l in LIB_POINTS:
        rise, fall = got[("Q", "cell_rise", s, l)].spice, got[("Q", "cell_fall", s, l)].spice
        r.catches.append(Catch("2 (precondition)", f"ngspice dfrbp_2 CLK->Q |rise - fall| / fall @ {s:g} ns / {l:g} pF",
                               abs(rise - fall) / fall * 100, BAR_PCT, "%", None, True,
                               note=f"rise {rise:.5g} ns, fall {fall:.5g} ns: a swap moves each by more than the bar"))
    r.notes.append(f"library: `{LIB_CORNER}` written from tests/cases/results (this project's runs, shipped 7x7 "
                   f"grid); the faulted copy exchanges cell_rise/cell_fall and rise/fall_transition of the "
                   f"CLK->Q timing group; points {LIB_POINTS} (slew ns, load pF).")
    r.cold_cpu_seconds = _stats_delta(stats, before)
    return r


def fault_liberty_units(kit: Kit, work: Path, stats: RunStats) -> FaultResult:
    from .plant import liberty_set_unit
    before = set(stats.cold)
    lib = case_library(work)
    ref = _rows_by(_validate(kit, lib, stats))
    r = FaultResult(4, "a Liberty unit off by 1000 (time_unit 1ps over ns numbers; capacitive_load_unit ff "
                       "over pF numbers)",
                    f"Liberty (through OpenSTA, asked in the header's ns / pF) vs direct ngspice, bar {BAR_PCT:g} %")
    for what, new in (("time_unit", "1ps"), ("capacitive_load_unit", "ff")):
        text, old = liberty_set_unit(lib.read_text(), what, new)
        bad = Path(work) / f"fault4_{what}_{new}.lib"
        atomic_write(bad, text)
        got = _rows_by(_validate(kit, bad, stats))
        for (o, table, s, l), row in got.items():
            if o != "Q" or table not in ("cell_rise", "cell_fall"):
                continue
            rr = ref[(o, table, s, l)]
            r.catches.append(Catch(f"4 ({what} {old} -> {new})", f"dfrbp_2 CLK->Q {table} @ {s:g} ns / {l:g} pF",
                                   abs(row.err_pct), BAR_PCT, "%", abs(rr.err_pct), True,
                                   note=f"OpenSTA {row.liberty:.5g} ns vs ngspice {row.spice:.5g} ns "
                                        f"(x{row.liberty / row.spice:.3g})"))
    r.notes.append("OpenSTA reads a slew or load given in ns / pF (set_cmd_units) in the library's declared "
                   "units: with 1ps the table is looked up 1000x further out in slew and the delay it returns "
                   "is in ps; with ff the load is 1000x further out.  The ratio is therefore not exactly 1000 "
                   "but the table extrapolated far beyond its grid.")
    r.notes.append("Before this suite, the validation gave OpenSTA the slews and loads without units, so "
                   "OpenSTA took them in the library's own (wrong) units and returned the very numbers of the "
                   "correct library: a unit fault passed.  compare/direct.validate_delays now sets the "
                   "header's units (set_cmd_units) and reads report_dcalc's numbers in the declared time unit.")
    r.cold_cpu_seconds = _stats_delta(stats, before)
    return r


# ================================================================= SCE polarity (5)
def _levels(dd, meas: dict, vdd: float) -> list:
    """(what, measured V, expected V, |deviation| V) for every level check of a delay deck."""
    out = []
    for name, level, what, _tol in dd.checks:
        v = meas.get(name)
        if v is None:
            raise ValueError(f"{dd.job.name}: level check {name} was not measured")
        out.append((what, v, level * vdd, abs(v - level * vdd)))
    return out


def fault_sce_polarity(kit: Kit, work: Path, stats: RunStats) -> FaultResult:
    from ..cells import _load_file, confirm_against_kit, load_cell
    from ..header import header_for
    from ..measure.delay import SETTLE_TOL, make_deck
    from ..spice import run_jobs
    from .plant import description_flip_pin
    before = set(stats.cold)
    corner = load_corners()[LIB_CORNER]
    h = header_for(kit)
    good = load_cell("sg13g2_sdfrbp_1", kit)
    text, n = description_flip_pin(good.source.read_text(), "SCE")
    p = Path(work) / "sce_flipped" / good.source.name
    atomic_write(p, text)
    bad = _load_file(p)
    confirm_against_kit(bad, kit)
    slew, load = SCE_POINT
    plan = []
    for arc in [a for a in bad.delay_arcs if a.related_pin == "CLK"]:
        true_arc = next(a for a in good.delay_arcs if a.related_pin == "CLK" and a.data == arc.data)
        plan.append((arc, true_arc, make_deck(bad, arc, h, corner, kit, slew, [load]),
                     make_deck(good, true_arc, h, corner, kit, slew, [load])))
    res = run_jobs([j for _, _, d, g in plan for j in (d.job, g.job)], kit, label="faults sce", quiet=True,
                   stats=stats)
    tol = SETTLE_TOL * corner.vdd
    r = FaultResult(5, "SCE given the wrong polarity in the sg13g2_sdfrbp_1 description",
                    f"the delay measurement's level checks: the output must sit within {SETTLE_TOL:.0%} of VDD "
                    "of the rail the described state says, before and after each clock edge")
    for k, (arc, true_arc, dd, gd) in enumerate(plan):
        lv = _levels(dd, res[2 * k]["measures"], corner.vdd)
        lg = _levels(gd, res[2 * k + 1]["measures"], corner.vdd)
        worst = max(lv, key=lambda x: x[3])
        bad_checks = [f"{w}: {v:.3f} V (expected {e:g} V)" for w, v, e, d in lv if d > tol]
        r.catches.append(Catch("5", f"sdfrbp_1 CLK->Q/Q_N, data {arc.data}, described as when \"{arc.when}\" "
                                    f"(SCE = {arc.hold.get('SCE')}; true: \"{true_arc.when}\")",
                               worst[3], tol, "V", max(x[3] for x in lg), True,
                               note="; ".join(bad_checks[:4])))
    r.notes.append(f"the description copy ({n} edits: when/sdf_cond/held SCE levels and next_state) believes "
                   f"SCE = 1 selects D; one deck per CLK arc at {slew:g} ns / {load:g} pF, {LIB_CORNER}.  "
                   "A scan flop's SCE has no delay arc of its own, so its 'sense' is the mux polarity every "
                   "CLK arc holds it at; SPICE shows Q following the other data pin.")
    r.cold_cpu_seconds = _stats_delta(stats, before)
    return r


# ============================================================ transistor length (6, 7)
def fault_length(number: int, kit: Kit, cell_name: str, device: str, stats: RunStats,
                 corner_name: str = LENGTH_CORNER, slew: float = LENGTH_SLEW, loads=None,
                 falls: tuple = ("Q",), expect_all: bool = True) -> FaultResult:
    from ..cells import load_cell
    from ..header import header_for
    from ..measure.delay import characterise_arcs
    from .netlist import lengthen
    before = set(stats.cold)
    loads = list(loads or LENGTH_LOADS)
    corner = load_corners()[corner_name]
    h = header_for(kit)
    f = lengthen(kit, cell_name, device)
    cell = load_cell(cell_name, kit)
    ref = characterise_arcs(cell, cell.delay_arcs, h, corner, kit, slews=[slew], loads=loads, stats=stats,
                            quiet=True)
    got = characterise_arcs(cell, cell.delay_arcs, h, corner, kit, slews=[slew], loads=loads, netlist=f.path,
                            stats=stats, quiet=True)
    r = FaultResult(number, f"{f.describe()}",
                    f"re-characterised tables vs the unfaulted ones (same decks on the kit's netlist), "
                    f"bar {BAR_PCT:g} %, {corner_name}")
    for arc in cell.delay_arcs:
        for (o, table), t in got[arc.key].items():
            for j, l in enumerate(loads):
                v, v0 = t[0, j], ref[arc.key][(o, table)][0, j]
                err = abs(v / v0 - 1) * 100
                if table in ("cell_rise", "cell_fall"):
                    expect = (o in falls and table == "cell_fall") if expect_all else None
                else:
                    expect = None
                r.catches.append(Catch(str(number), f"{cell_name.removeprefix('sg13g2_')} {arc.related_pin}->{o} "
                                                    f"({arc.timing_type}) {table} @ {slew:g} ns / {l:g} pF",
                                       err, BAR_PCT, "%", None, expect,
                                       note=f"{v:.5g} ns vs {v0:.5g} ns ({(v / v0 - 1) * 100:+.1f} %)"))
    r.notes.append(f"faulted line: `{f.new_line.split(' ad=')[0]}` (was l={f.old_l * 1e9:g}n); copy at "
                   f"{f.path.parent.name}/ under the temp folder; {len(cell.delay_arcs)} arcs x "
                   f"{len(loads)} loads, each deck run on both netlists.")
    r.cold_cpu_seconds = _stats_delta(stats, before)
    r.tables = (ref, got)
    return r


def fault_latch_length(kit: Kit, stats: RunStats, **kw) -> FaultResult:
    return fault_length(6, kit, "sg13g2_dlhq_1", "XN8", stats, **kw)


def fault_flop_length(kit: Kit, stats: RunStats, **kw) -> FaultResult:
    return fault_length(7, kit, "sg13g2_dfrbp_2", "XN16", stats, **kw)


# ======================================================================= the suite
def run_suite(kit: Kit, work: Path, case=None, stats: RunStats | None = None, extra: bool = False) -> dict:
    """All faults; ``case`` an SdfCase (default: the small one built here)."""
    from .sdfcase import small_case
    stats = stats or RunStats()
    work = Path(work)
    out = {}
    before = set(stats.cold)
    case = case or small_case(kit, work / "small", stats)
    sdf_cost = _stats_delta(stats, before)
    run = sdf_run(case, work / "sdf")
    out[1] = fault_sdf_min_max(run)
    out[1].cold_cpu_seconds = sdf_cost
    out[2] = [fault_sdf_rise_fall(run), fault_liberty_rise_fall(kit, work / "lib2", stats)]
    out[3] = fault_sdf_timescale(run, stats)
    out[4] = fault_liberty_units(kit, work / "lib4", stats)
    out[5] = fault_sce_polarity(kit, work, stats)
    out[6] = fault_latch_length(kit, stats)
    out[7] = fault_flop_length(kit, stats)
    if extra:
        out["6@0.9V"] = fault_length(6, kit, "sg13g2_dlhq_1", "XN8", stats, corner_name="tt_0p90V_25C",
                                     expect_all=False)
    out["stats"] = stats
    out["case"] = case
    return out
