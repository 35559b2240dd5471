"""Every gate of the project as one small pure function: plain numbers in, a
:class:`Verdict` out (pass / fail, the value compared, the bar, a one-line
detail naming the worst item).  CI, the report commands and the planted-fault
suite call these instead of comparing inline; ``tests/test_gates.py`` runs
each on the synthetic inputs of :data:`CASES`, just inside and just past its
limit, and ``osprey-latch gates-report`` writes them to ``reports/gates.md``.

Bars come from :mod:`osprey_latch.spec`, the near-zero check bound with its
measured reason too; nothing here holds a copy of a bar.  The only other constants are float slacks (a
relative 1e-6 or 1e-9 where two numbers that are equal as written are
compared after binary rounding), each named below with its reason.

A limit is inclusive: a value equal to its bar passes (:func:`within`).
"""
from __future__ import annotations

import statistics
from dataclasses import dataclass, field
from typing import Mapping, Sequence

from .spec import (CHAIN_SLOW_OPTIMISTIC_PCT, CHAIN_WORST_PCT, CHECK_RUNS_MEDIAN, CHECK_SPEED_S, DELAY_SPEED_S,
                   MEDIAN_PLAIN_PCT, NEAR_ZERO_ABS_PS, NEAR_ZERO_LIMIT_NS, OFFGRID_WORST_PCT, PATH_WORST_PCT,
                   STEP_DELAY_PCT)
from .spec import SHIPPED_NEAR_ZERO_NS as NEAR_ZERO_NS

# An SDF number is a decimal written with a given number of digits; parsed as
# a binary float and multiplied by the TIMESCALE it is off by ~1e-16 of
# itself.  Half a step of the written resolution is the proof's bar; this
# relative slack on that bar (1e-6, six orders below it and ten above the
# rounding) only keeps a value that sits exactly half a step away, as
# rounding to the written digits can leave it, from failing on binary noise.
HALF_STEP_SLACK = 1e-6
# Two time units / precisions written as 1, 10 or 100 x s..fs are equal or
# differ by at least x10; a relative 1e-6 tells them apart after rounding.
TIMESCALE_SLACK = 1e-6
# The check values an SDF proof compares were read from OpenSTA's output,
# written with 6 decimals of the library's time unit: 1e-6 of that unit
# is added to the half step (see sdf_check_value).
OPENSTA_DECIMALS_SLACK = 1e-6
DELAY_KINDS = ("delay", "transition")
ANNOTATION_KINDS = ("IOPATH", "SETUPHOLD", "RECREM", "WIDTH")


@dataclass(frozen=True)
class Verdict:
    gate: str                 # the function's name
    ok: bool
    value: float              # the figure compared with the bar
    bar: float
    unit: str
    detail: str               # one line, naming the worst item
    counts: dict = field(default_factory=dict)   # e.g. over the rule by sign

    def __str__(self) -> str:
        return f"{self.gate}: {'pass' if self.ok else 'FAIL'}: {self.detail}"


def within(value: float, bar: float) -> bool:
    """The one comparison every gate makes: ``value`` is inside ``bar`` (inclusive)."""
    return value <= bar


def _fail(gate: str, bar: float, unit: str, detail: str) -> Verdict:
    return Verdict(gate, False, float("nan"), bar, unit, detail)


# ------------------------------------------------------------------ medians vs the shipped tables
def median_arc_types(errors: Mapping[str, Sequence[float]], bar: float = MEDIAN_PLAIN_PCT) -> Verdict:
    """Median |error| (%) per arc type (delay kinds, transition, capacitance)
    of re-characterised tables against the kit's shipped ones:
    ``errors``: arc type -> signed errors in %.  Every type given must have a
    value; the verdict is the worst type's median."""
    return _medians("median_arc_types", "arc type", {k: [abs(e) for e in v] for k, v in errors.items()}, bar, {})


def shipped_near_zero(shipped_ns: float) -> bool:
    """A shipped check value within NEAR_ZERO_NS of zero: compared in ps, not in %."""
    return abs(shipped_ns) < NEAR_ZERO_NS


def median_check_types(values: Mapping[str, Sequence[tuple[float, float]]],
                       bar: float = MEDIAN_PLAIN_PCT) -> Verdict:
    """Median |error| (%) per check type (setup, hold, recovery, removal,
    mpw) against the kit's shipped tables, over the values not near zero:
    ``values``: check type -> (measured ns, shipped ns) pairs (pulse widths
    at their full-ramp floor left out by the caller: their value is a ramp,
    not a measured limit).  A type with no value off zero fails: it has
    nothing the bar could be applied to."""
    far: dict = {}
    skipped: dict = {}
    for k, pairs in values.items():
        far[k] = [abs((m - s) / s * 100.0) for m, s in pairs if not shipped_near_zero(s)]
        skipped[k] = len(pairs) - len(far[k])
    return _medians("median_check_types", "check type", far, bar, skipped)


def _medians(gate: str, what: str, abs_errors: dict, bar: float, near: dict) -> Verdict:
    if not abs_errors:
        return _fail(gate, bar, "%", f"no {what} given")
    empty = [k for k, v in abs_errors.items() if not v]
    if empty:
        return _fail(gate, bar, "%", f"{what} {empty[0]}: no value to take a median of"
                     + (f" ({near[empty[0]]} near zero)" if near.get(empty[0]) else ""))
    med = {k: statistics.median(v) for k, v in abs_errors.items()}
    worst = max(med, key=med.get)
    over = [k for k in med if not within(med[k], bar)]
    detail = (f"worst {what} {worst}: median |error| {med[worst]:.2f} % over {len(abs_errors[worst])} values"
              + (f" ({near[worst]} near zero left out)" if near.get(worst) else "")
              + f"; {len(over)} of {len(med)} {what}s over {bar:g} %" + (f" ({', '.join(over)})" if over else ""))
    return Verdict(gate, not over, med[worst], bar, "%", detail)


# ------------------------------------------------------------------ off-grid: delays, transitions
def offgrid_worst(kind: str, errors: Sequence[tuple[str, float]], bar: float = OFFGRID_WORST_PCT) -> Verdict:
    """Worst |error| (%) of the written Liberty (through OpenSTA) against
    direct ngspice runs at off-grid points, for one ``kind`` (``delay`` or
    ``transition``): ``errors``: (item label, signed error %) pairs."""
    if kind not in DELAY_KINDS:
        raise ValueError(f"offgrid_worst: kind {kind!r} is not one of {DELAY_KINDS}")
    return _worst("offgrid_worst", kind, errors, bar)


def paths_worst(errors: Sequence[tuple[str, float]], bar: float = PATH_WORST_PCT) -> Verdict:
    """Worst |error| (%) of whole timed paths (OpenSTA arrival from the
    written Liberty against one transistor-level netlist in ngspice):
    ``errors``: (path label, signed error %) pairs."""
    return _worst("paths_worst", "path", errors, bar)


def chains_worst(errors: Sequence[tuple[str, float]], bar: float = CHAIN_WORST_PCT) -> Verdict:
    """Worst |error| (%) of long mixed chains between state elements
    (OpenSTA arrival against one transistor-level netlist), either sign:
    ``errors``: (chain label, signed error %) pairs."""
    return _worst("chains_worst", "chain", errors, bar)


def chains_slow_optimistic(errors: Sequence[tuple[str, float]],
                           bar: float = CHAIN_SLOW_OPTIMISTIC_PCT) -> Verdict:
    """At the slow corner: the most optimistic chain (OpenSTA early, a
    negative error) is at most ``bar`` % early; pessimistic errors pass
    here (``chains_worst`` bounds them).  The value is the optimism in %
    (0 when no chain is early)."""
    errors = list(errors)
    if not errors:
        return _fail("chains_slow_optimistic", bar, "%", "no chain value given")
    label, e = min(errors, key=lambda x: x[1])
    early = max(0.0, -e)
    over = sum(1 for _, x in errors if not within(max(0.0, -x), bar))
    detail = f"most optimistic chain: {label} {e:+.2f} %; {over} of {len(errors)} values more than {bar:g} % early"
    return Verdict("chains_slow_optimistic", over == 0, early, bar, "%", detail)


def _worst(gate: str, kind: str, errors, bar: float) -> Verdict:
    errors = list(errors)
    if not errors:
        return _fail(gate, bar, "%", f"no {kind} value given")
    label, e = max(errors, key=lambda x: abs(x[1]))
    over = sum(1 for _, x in errors if not within(abs(x), bar))
    detail = (f"worst {kind}: {label} {e:+.2f} %; {over} of {len(errors)} values over {bar:g} %")
    return Verdict(gate, over == 0, abs(e), bar, "%", detail)


# ------------------------------------------------------------------ off-grid: timing checks
def check_near_zero(direct_ns: float) -> bool:
    """A timing-check value near zero: |direct| below NEAR_ZERO_LIMIT_NS (where
    OFFGRID_WORST_PCT of it is narrower than NEAR_ZERO_ABS_PS)."""
    return abs(direct_ns) < NEAR_ZERO_LIMIT_NS


def check_value(direct_ns: float, liberty_ns: float, label: str = "value") -> Verdict:
    """One timing-check value of the written Liberty (through OpenSTA) against
    its direct search at an off-grid point.  Error = Liberty - direct:
    |error| <= OFFGRID_WORST_PCT % of |direct| where |direct| >= NEAR_ZERO_LIMIT_NS,
    else |error| <= NEAR_ZERO_ABS_PS ps.  Error > 0 is pessimistic (every
    check type here demands more margin when larger), < 0 optimistic; the
    % shown is of |direct|, so it carries the error's sign."""
    err_ps = (liberty_ns - direct_ns) * 1e3
    sign = "pessimistic" if err_ps > 0 else "optimistic" if err_ps < 0 else "exact"
    if check_near_zero(direct_ns):
        v, bar, unit = abs(err_ps), NEAR_ZERO_ABS_PS, "ps"
        shown = f"{err_ps:+.2f} ps (|direct| {abs(direct_ns) * 1e3:.1f} ps < {NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps)"
    else:
        pct = (liberty_ns - direct_ns) / abs(direct_ns) * 100.0     # signed as the error: + pessimistic
        v, bar, unit = abs(pct), OFFGRID_WORST_PCT, "%"
        shown = f"{pct:+.2f} %"
    ok = within(v, bar)
    return Verdict("check_value", ok, v, bar, unit, f"{label} {shown}, {sign}",
                   {} if ok else {sign: 1})


def offgrid_checks(items: Sequence[tuple[str, float, float]]) -> Verdict:
    """Every timing-check value within :func:`check_value`'s rule; ``items``:
    (label, direct ns, Liberty ns).  The value is the count over the rule
    (bar 0); the counts split it by sign (pessimistic / optimistic) and the
    detail names the value furthest past its own limit."""
    items = list(items)
    if not items:
        return _fail("offgrid_checks", 0, "values over the rule", "no timing-check value given")
    vs = [check_value(d, l, lab) for lab, d, l in items]
    over = [v for v in vs if not v.ok]
    counts = {"pessimistic": sum(v.counts.get("pessimistic", 0) for v in over),
              "optimistic": sum(v.counts.get("optimistic", 0) for v in over)}
    w = max(vs, key=lambda v: v.value / v.bar)
    detail = (f"{len(over)} of {len(vs)} over the rule ({counts['pessimistic']} pessimistic, "
              f"{counts['optimistic']} optimistic); furthest: {w.detail} (limit {w.bar:g} {w.unit})")
    return Verdict("offgrid_checks", not over, float(len(over)), 0.0, "values over the rule", detail, counts)


# ------------------------------------------------------------------ SDF
def half_step(resolution: float) -> float:
    """The IOPATH proof's bound: half the SDF's resolution (plus HALF_STEP_SLACK of it)."""
    return 0.5 * resolution * (1.0 + HALF_STEP_SLACK)


def sdf_iopath(sdf_value: float, measured: float, resolution: float, label: str = "IOPATH",
               unit: str = "") -> Verdict:
    """An IOPATH value as measured (Icarus's delay at one -T, or the corner's
    OpenSTA value) equals the SDF's number within half the SDF's resolution
    (the smallest step its written digits express), all in one time unit."""
    d = measured - sdf_value
    bar = half_step(resolution)
    ok = within(abs(d), bar)
    return Verdict("sdf_iopath", ok, abs(d), bar, unit,
                   f"{label}: measured {measured:.9g} vs SDF {sdf_value:.9g} ({d:+.3g}{unit and ' ' + unit}, "
                   f"half the resolution {0.5 * resolution:.3g})")


def sdf_check_tolerance(decimals: int) -> float:
    """The check-value proof's bound in SDF time units: half a step of the
    SDF's written decimals, plus OPENSTA_DECIMALS_SLACK for the 6-decimal
    OpenSTA output the written values were rounded from."""
    return 0.5 * 10.0 ** (-decimals) + OPENSTA_DECIMALS_SLACK


def sdf_check_value(sdf_value: float, liberty_value: float, tolerance: float, label: str = "check") -> Verdict:
    """A timing-check value of the SDF (SETUPHOLD, RECREM, WIDTH: one number
    of one triplet) equals the Liberty table interpolated at the corner's
    slews within ``tolerance`` (:func:`sdf_check_tolerance`), either sign."""
    d = sdf_value - liberty_value
    ok = within(abs(d), tolerance)
    return Verdict("sdf_check_value", ok, abs(d), tolerance, "",
                   f"{label}: SDF {sdf_value:.9g} vs Liberty {liberty_value:.9g} ({d:+.3g}, tolerance {tolerance:.3g})")


def sdf_opensta(items: Sequence[tuple[str, float, float, float]], resolution: float) -> Verdict:
    """Every SDF value equals what OpenSTA reports for the same instance, arc
    and corner (``report_dcalc`` in one multi-corner session) within its
    tolerance (:func:`sdf_check_tolerance` of the SDF's decimals, in the same
    unit).  ``items``: (label, SDF value, OpenSTA value, tolerance).  Value:
    the worst |SDF - OpenSTA| in units of the SDF's ``resolution``."""
    if not items:
        return _fail("sdf_opensta", 0.5, "steps", "no value compared")
    worst = max(items, key=lambda it: abs(it[1] - it[2]) - it[3])
    bad = [it for it in items if not within(abs(it[1] - it[2]), it[3])]
    steps = max(abs(it[1] - it[2]) for it in items) / resolution
    bar = items[0][3] / resolution
    if bad:
        detail = f"{len(bad)} of {len(items)} values differ: " + "; ".join(
            f"{lb}: SDF {a:.9g} vs OpenSTA {b:.9g}" for lb, a, b, _ in bad[:5]) + (
            f"; ... and {len(bad) - 5} more" if len(bad) > 5 else "")
    else:
        detail = (f"{len(items)} values equal within {bar:.3g} steps; worst {steps:.3g} steps ({worst[0]})")
    return Verdict("sdf_opensta", not bad, steps, bar, "steps", detail)


def annotation_counts(expected: Mapping[str, int], found: Mapping[str, int]) -> Verdict:
    """Counts per kind (IOPATH, SETUPHOLD, RECREM, WIDTH, or any finer key)
    equal: ``expected`` (from the Liberty arcs, or OpenSTA's total arcs) and
    ``found`` (in the SDF, or annotated by OpenSTA).  A kind on one side only
    counts 0 on the other.  Value: the largest difference (bar 0)."""
    kinds = list(dict.fromkeys(list(expected) + list(found)))
    if not kinds:
        return _fail("annotation_counts", 0, "arcs", "nothing counted")
    diff = {k: found.get(k, 0) - expected.get(k, 0) for k in kinds}
    bad = [k for k in kinds if diff[k] != 0]
    if bad:
        detail = "; ".join(f"{k}: {found.get(k, 0)} for {expected.get(k, 0)} expected ({diff[k]:+d})"
                           for k in bad)
    else:
        detail = "all equal: " + ", ".join(f"{k} {expected.get(k, 0)}" for k in kinds)
    return Verdict("annotation_counts", not bad, float(max(abs(d) for d in diff.values())), 0.0, "arcs", detail)


def _t(seconds: float) -> str:
    for u, s in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15)):
        if seconds >= s * (1 - 1e-9):
            return f"{seconds / s:g}{u}"
    return f"{seconds / 1e-15:g}fs"


def timescale_unit(unit_s: float, sdf_timescale_s: float, label: str = "model") -> Verdict:
    """A cell model's time unit equals the SDF TIMESCALE (Icarus ignores the
    TIMESCALE and reads every SDF number in the annotated module's unit)."""
    ok = abs(unit_s - sdf_timescale_s) <= TIMESCALE_SLACK * sdf_timescale_s
    return Verdict("timescale_unit", ok, unit_s, sdf_timescale_s, "s",
                   f"{label}: time unit {_t(unit_s)}, SDF TIMESCALE {_t(sdf_timescale_s)}"
                   + ("" if ok else f": every SDF number would come out x{unit_s / sdf_timescale_s:g}"))


def timescale_precision(precision_s: float, sdf_resolution_s: float, label: str = "module") -> Verdict:
    """A module's precision is not coarser than the SDF's resolution (its
    TIMESCALE x 10^-decimals written, never coarser than the TIMESCALE)."""
    ok = within(precision_s, sdf_resolution_s * (1 + TIMESCALE_SLACK))
    return Verdict("timescale_precision", ok, precision_s, sdf_resolution_s, "s",
                   f"{label}: precision {_t(precision_s)}, SDF resolution {_t(sdf_resolution_s)}"
                   + ("" if ok else ": delays would be rounded"))


# ------------------------------------------------------------------ planted faults
def planted_fault(faulted: float, correct: float | None, tolerance: float, expect: bool = True,
                  label: str = "check") -> Verdict:
    """A planted fault and its check: with ``expect`` True the check's value
    on the faulted input is past its tolerance and on the correct input
    (``correct``; None where the check has no separate correct run) inside it;
    with ``expect`` False (an arc the fault must leave alone) both are inside."""
    past = not within(faulted, tolerance)
    ref_ok = correct is None or within(correct, tolerance)
    ok = ref_ok and (past if expect else not past)
    what = ("caught" if past else "not caught") if expect else ("inside" if not past else "moved outside")
    detail = (f"{label}: {what} (faulted {faulted:.6g}, tolerance {tolerance:.6g}, correct input "
              + ("-" if correct is None else f"{correct:.6g}" + ("" if ref_ok else " already outside")) + ")")
    # a failure counted by its term: the correct input first, then the faulted one
    term = None if ok else "correct outside" if not ref_ok else "not caught" if expect else "moved outside"
    return Verdict("planted_fault", ok, faulted, tolerance, "", detail, {term: 1} if term else {})


def fault_suite(catches: Sequence[tuple[str, float, float | None, float, bool]]) -> Verdict:
    """One planted fault over every arc its check looks at: ``catches``:
    (arc, value on the faulted input, value on the correct input or None,
    tolerance, must be caught).  Passes when at least one arc must catch it
    and every arc's :func:`planted_fault` passes: each arc that must catch it
    is past its tolerance, each arc it must leave alone stays inside, and
    every correct input is inside.  The value is the number of arcs that fail
    (bar 0); the counts split them by term."""
    catches = list(catches)
    if not any(c[4] for c in catches):
        return _fail("fault_suite", 0, "arcs", "no arc is expected to catch the fault")
    vs = [(c, planted_fault(c[1], c[2], c[3], c[4], c[0])) for c in catches]
    bad = [(c, v) for c, v in vs if not v.ok]
    counts = {k: sum(v.counts.get(k, 0) for _, v in bad) for k in ("not caught", "moved outside", "correct outside")}
    n_exp = sum(1 for c in catches if c[4])
    detail = (f"{n_exp - sum(1 for c, v in bad if c[4])} of {n_exp} arcs that must catch it and "
              f"{len(catches) - n_exp - sum(1 for c, v in bad if not c[4])} of {len(catches) - n_exp} it must "
              "leave alone pass" + ("; " + "; ".join(v.detail for c, v in bad) if bad else ""))
    return Verdict("fault_suite", not bad, float(len(bad)), 0.0, "arcs", detail, counts)


# ------------------------------------------------------------------ studies and speed
def step_worst(errors: Sequence[tuple[str, float]], bar: float = STEP_DELAY_PCT) -> Verdict:
    """Transient-step study: worst |error| (%) of a delay against its
    reference at the finest step: ``errors``: (settings / arc label, signed
    error %) pairs."""
    return _worst("step_worst", "delay", errors, bar)


def corner_temperatures(items: Sequence[tuple[str, float, float]]) -> Verdict:
    """Each default corner sits at the temperature the measurement finds
    slowest (slow corner) or fastest (fast corner) at its supply: ``items``:
    (corner label, temperature stated in the corner file C, temperature
    measured C).  Equal or not: temperatures are the corner file's exact
    numbers.  The value is the number of corners contradicted (bar 0)."""
    items = list(items)
    if not items:
        return _fail("corner_temperatures", 0, "corners", "no corner given")
    bad = [(lab, s, m) for lab, s, m in items if s != m]
    detail = (f"{len(items) - len(bad)} of {len(items)} corners confirmed"
              + "".join(f"; {lab}: stated {s:g} C, measured {m:g} C" for lab, s, m in bad))
    return Verdict("corner_temperatures", not bad, float(len(bad)), 0.0, "corners", detail)


def speed(wall_s: float, bar_s: float, label: str = "run") -> Verdict:
    """A speed bench: the wall time of one measured run on a cold cache
    within its target (spec.DELAY_SPEED_S, spec.CHECK_SPEED_S).  A report
    figure only: no test asserts wall time."""
    ok = within(wall_s, bar_s)
    return Verdict("speed", ok, wall_s, bar_s, "s", f"{label}: {wall_s:.1f} s wall, target {bar_s:g} s")


def runs_per_point(runs: Sequence[int], bar: float = CHECK_RUNS_MEDIAN) -> Verdict:
    """The median number of ngspice runs per searched timing-check table
    point within spec.CHECK_RUNS_MEDIAN."""
    runs = list(runs)
    if not runs:
        return _fail("runs_per_point", bar, "runs", "no searched point given")
    m = statistics.median(runs)
    return Verdict("runs_per_point", within(m, bar), float(m), bar, "runs",
                   f"median {m:g} runs per point over {len(runs)} points, max {max(runs)}")


# ======================================================================= the gates and their cases
@dataclass(frozen=True)
class Gate:
    function: str
    title: str
    bar: str                  # the bar in words, numbers from spec.py
    inputs: str               # what the function takes, with units
    ci: tuple                 # (test file, test name): tests that call the function on real data
    via: tuple = ()           # (source file, qualified name): product code that decides by it
    items: str = ""           # a check over several items: what they are ("" for a single value)


def gates() -> list[Gate]:
    return [
        Gate("median_arc_types", "median |error| per arc type against the shipped tables",
             f"<= {MEDIAN_PLAIN_PCT:g} % (spec.MEDIAN_PLAIN_PCT; extracted netlists: "
             f"spec.MEDIAN_EXTRACTED_PCT, not built yet)",
             "arc type -> signed errors (%)",
             (("tests/test_gate.py", "test_shipped_corner_median_per_arc_type"),),
             (("osprey_latch/commands/compare.py", "run"),),
             items='arc types'),
        Gate("median_check_types", "median |error| per check type against the shipped tables, values not near zero",
             f"<= {MEDIAN_PLAIN_PCT:g} % where |shipped| >= {NEAR_ZERO_NS * 1e3:g} ps "
             f"(spec.MEDIAN_PLAIN_PCT, spec.SHIPPED_NEAR_ZERO_NS)",
             "check type -> (measured ns, shipped ns) pairs",
             (("tests/test_gate.py", "test_shipped_corner_checks_median_per_check_type"),),
             (("osprey_latch/commands/constraints.py", "run"),),
             items='check types, and values near zero or not'),
        Gate("offgrid_worst", "worst |error| at off-grid points, delays and transitions apart",
             f"<= {OFFGRID_WORST_PCT:g} % (spec.OFFGRID_WORST_PCT)",
             "kind (delay / transition), (item, signed error %) pairs",
             (("tests/test_gate.py", "test_offgrid_delays_and_transitions_within_5_percent"),),
             (("osprey_latch/commands/validate.py", "_delay_section"),),
             items='arcs x off-grid points'),
        Gate("check_value", "one off-grid timing-check value: the near-zero rule",
             f"|error| <= {OFFGRID_WORST_PCT:g} % where |direct| >= {NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps, else "
             f"<= {NEAR_ZERO_ABS_PS:.1f} ps (spec.NEAR_ZERO_ABS_PS, its measured reason there)",
             "direct ns, Liberty ns",
             (),
             (("osprey_latch/compare/checks.py", "CheckRow.ok"),)),
        Gate("offgrid_checks", "every off-grid timing-check value within the rule, counted by sign",
             "0 values over the rule (pessimistic and optimistic counted apart)",
             "(item, direct ns, Liberty ns) triples",
             (),
             (("osprey_latch/compare/checks.py", "check_section"),),
             items='check values: near zero (ps) or not (%), either sign'),
        Gate("paths_worst", "worst |error| of whole timed paths",
             f"<= {PATH_WORST_PCT:g} % (spec.PATH_WORST_PCT)",
             "(path, signed error %) pairs",
             (("tests/test_gate.py", "test_whole_paths_within_10_percent"),),
             (("osprey_latch/compare/paths.py", "validate_paths"),),
             items='paths'),
        Gate("chains_worst", "worst |error| of long mixed chains between state elements, every corner",
             f"<= {CHAIN_WORST_PCT:g} % (spec.CHAIN_WORST_PCT)",
             "(chain, signed error %) pairs",
             (("tests/test_gate.py", "test_long_chain_within_3_percent_at_tt"),),
             (("osprey_latch/compare/chains.py", "verdicts"),),
             items='chains'),
        Gate("chains_slow_optimistic", "long chains at the slow corner: OpenSTA never more than a little early",
             f"optimism <= {CHAIN_SLOW_OPTIMISTIC_PCT:g} % (spec.CHAIN_SLOW_OPTIMISTIC_PCT); pessimism passes "
             f"(chains_worst bounds it)",
             "(chain, signed error %) pairs at the slow corner",
             (),
             (("osprey_latch/compare/chains.py", "verdicts"),),
             items='chains'),
        Gate("sdf_iopath", "SDF IOPATH proof: measured delay equals the SDF value",
             "|measured - SDF| <= half the SDF's resolution (TIMESCALE x 10^-decimals)",
             "SDF value, measured value, SDF resolution (one time unit: here ns)",
             (("tests/test_faults.py", "test_iopath_value_proof_passes_on_the_correct_sdf_in_ns_and_ps"),),
             (("osprey_latch/sdf/proofs.py", "MtmRow.ok"), ("osprey_latch/sdf/audit.py", "IopathProof.ok"))),
        Gate("sdf_opensta", "the SDF against OpenSTA: every value equals what OpenSTA reports for the same "
             "instance, arc and corner",
             "|SDF - OpenSTA| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output), "
             "every value",
             "(value, SDF, OpenSTA report_dcalc, tolerance) per value (SDF time units), the SDF's resolution",
             (("tests/test_sdf_reference.py", "test_tiny_sdf_equals_opensta_at_every_corner"),
              ("tests/test_sdf_design.py", "test_design_sdf_equals_opensta_on_a_sample_at_every_corner")),
             (("osprey_latch/sdf/reference.py", "Reference.ok"),),
             items="values: instances x arcs x triplet positions"),
        Gate("annotation_counts", "SDF annotation counts per kind",
             "found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs "
             "annotated)",
             "expected counts per kind, found counts per kind",
             (("tests/test_sdf_writer.py", "test_audit_and_opensta_accept_the_written_sdf"),),
             (("osprey_latch/sdf/audit.py", "CountAudit.ok"),),
             items='kinds: IOPATH, SETUPHOLD, RECREM, WIDTH'),
        Gate("timescale_unit", "timescale rule: a cell model's time unit",
             "equals the SDF TIMESCALE",
             "model time unit s, SDF TIMESCALE s",
             (("tests/test_sdf_timescale.py", "test_the_rules_decide_through_the_gates"),),
             (("osprey_latch/sdf/timescale.py", "check_timescales"),)),
        Gate("timescale_precision", "timescale rule: a module's precision",
             "not coarser than the SDF's resolution",
             "module precision s, SDF resolution s",
             (("tests/test_sdf_timescale.py", "test_the_rules_decide_through_the_gates"),),
             (("osprey_latch/sdf/timescale.py", "check_timescales"),)),
        Gate("planted_fault", "a planted fault is caught",
             "faulted value past the check's tolerance, correct value inside it (an arc the fault must leave "
             "alone: both inside)",
             "value on the faulted input, value on the correct input (or None), tolerance, "
             "must be caught (True) / left alone (False)",
             (("tests/test_faults.py", "_check"),          # the helper every fault test calls
              ("tests/test_faults.py", "test_fault2_liberty_rise_fall_swap_fails_the_direct_comparison")),
             (("osprey_latch/faults/suite.py", "Catch.ok"),)),
        Gate("fault_suite", "a planted fault over every arc its check looks at",
             "every arc that must catch it past its tolerance, every arc it must leave alone inside, every "
             "correct input inside (0 arcs failing), and at least one arc that must catch it",
             "(arc, faulted value, correct value or None, tolerance, must be caught) per arc",
             (("tests/test_faults.py", "_check"),),
             (("osprey_latch/faults/suite.py", "FaultResult.ok"),),
             items="arcs, each caught or left alone"),
        Gate("sdf_check_value", "SDF check-value proof: an SDF timing-check value equals the Liberty's",
             "|SDF - Liberty| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output)",
             "SDF value, Liberty value interpolated at the corner's slews, tolerance (SDF time units)",
             (("tests/test_sdf_writer.py", "test_check_values_equal_the_liberty_and_a_changed_value_is_caught"),),
             (("osprey_latch/sdf/audit.py", "CheckProof.ok"),)),
        Gate("step_worst", "transient-step study: delays against the finest step",
             f"worst |error| <= {STEP_DELAY_PCT:g} % (spec.STEP_DELAY_PCT)",
             "(settings and arc, signed error %) pairs",
             (),
             (("osprey_latch/commands/step_study.py", "run"),),
             items="settings x arcs"),
        Gate("corner_temperatures", "the default corners' temperatures against the measured slowest / fastest",
             "stated = measured for every default corner (0 contradicted)",
             "(corner, stated C, measured C) per corner",
             (),
             (("osprey_latch/commands/corner_temperature.py", "run"),),
             items="default corners (slow, fast)"),
        Gate("speed", "speed bench: wall time on a cold cache (a report figure, never asserted in a test)",
             f"<= {DELAY_SPEED_S:g} s for one cell's delay tables (spec.DELAY_SPEED_S), <= {CHECK_SPEED_S:g} s for "
             f"its checks (spec.CHECK_SPEED_S)",
             "wall s, target s",
             (),
             (("osprey_latch/commands/compare.py", "_report"), ("osprey_latch/commands/constraints.py", "_report"))),
        Gate("runs_per_point", "ngspice runs per searched timing-check point",
             f"median <= {CHECK_RUNS_MEDIAN:g} (spec.CHECK_RUNS_MEDIAN)",
             "runs per point",
             (),
             (("osprey_latch/commands/constraints.py", "_report"),)),
    ]


@dataclass(frozen=True)
class Case:
    gate: str                 # function name
    kind: str                 # which kind / side of the gate
    label: str                # the case in a few words (e.g. "+24.9 %")
    args: tuple               # positional arguments
    expect: bool              # True: must pass (just inside); False: must fail (just past)
    names: str = ""           # what the detail must name
    counts: tuple = ()        # ((name, n), ...) the verdict's counts must hold
    unit: str = ""            # the unit the verdict must be in (which rule decided)
    item: str = ""            # a check over several items: the one item moved to its limit, the rest inside

    def run(self) -> Verdict:
        return globals()[self.gate](*self.args)


def _median_cases() -> list[Case]:
    out = []
    for s in (+1, -1):
        sg = "+" if s > 0 else "-"
        for v, ok in ((24.9, True), (25.1, False)):
            # three values whose median is v: the worst (60 %) is past the bar and must not matter
            errs = {"edge": [s * 10.0, s * v, s * 60.0], "transition": [1.0, -2.0, 3.0]}
            out.append(Case("median_arc_types", "arc type", f"median {sg}{v:g} %", (errs,), ok, "edge", item="edge"))
            # shipped 1 ns, measured (1 +- e); one near-zero pair (shipped 10 ps, +500 %) left out
            pairs = {"setup": [(1.0 + s * e / 100.0, 1.0) for e in (10.0, v, 60.0)] + [(0.06, 0.01)],
                     "hold": [(1.01, 1.0), (0.98, 1.0), (1.03, 1.0)]}
            out.append(Case("median_check_types", "check type", f"median {sg}{v:g} % (+ a near-zero value)",
                            (pairs,), ok, "setup", item="setup"))
    # the near-zero split (|shipped| 50 ps): a +100 % pair just below it is left out (the median stays
    # 24.9 %), the same pair at the split is counted and lifts the median of setup to 42.45 %
    for sh in (0.0499, 0.050, -0.0499, -0.050):
        pairs = {"setup": [(1.1, 1.0), (1.249, 1.0), (1.6, 1.0), (2 * sh, sh)],
                 "hold": [(1.01, 1.0), (0.98, 1.0), (1.03, 1.0)]}
        out.append(Case("median_check_types", "near-zero split",
                        f"+100 % at shipped {sh * 1e3:+.1f} ps ({'left out' if abs(sh) < 0.05 else 'counted'})",
                        (pairs,), abs(sh) < 0.05, "setup", item="setup"))
    return out


def _offgrid_cases() -> list[Case]:
    out = []
    for kind, table in (("delay", "cell_rise"), ("transition", "rise_transition")):
        for v in (4.9, -4.9, 5.1, -5.1):
            errs = [(f"inv_1 A->Y {table} @ 0.3 ns / 0.02 pF", v), ("nand2_1 A->Y other", 1.0)]
            out.append(Case("offgrid_worst", kind, f"{v:+g} %", (kind, errs), abs(v) < 5, "inv_1 A->Y",
                            item="inv_1 A->Y"))
    return out


# Off-grid timing checks, all inside the rule: two near zero (ps), two off zero (%), each sign.
CHECKS_INSIDE = (("near-a", 0.010, 0.0138), ("near-b", -0.030, -0.0335),    # +3.8 ps, -3.5 ps
                 ("far-a", 0.200, 0.2090), ("far-b", -0.400, -0.3850))      # +4.5 %, -3.75 %


def _check_cases() -> list[Case]:
    out = []
    # near zero (|direct| < 78 ps): the bound in ps, both signs, both signs of the value itself
    for d, l, ok, what in ((0.010, 0.0138, True, "+3.8 ps"), (0.010, 0.0062, True, "-3.8 ps"),
                           (0.010, 0.0140, False, "+4.0 ps"), (0.010, 0.0060, False, "-4.0 ps"),
                           (-0.070, -0.0738, True, "-3.8 ps at -70 ps"),
                           (-0.070, -0.0745, False, "-4.5 ps at -70 ps (6.4 %: the ps bound applies)")):
        out.append(Case("check_value", "near zero (ps)", what, (d, l), ok, unit="ps"))
    # off zero: the 5 % side, both signs; 100 ps is off zero, so 4.5 ps (4.5 %) passes there
    for d, l, ok, what in ((0.200, 0.2098, True, "+4.9 %"), (0.200, 0.1902, True, "-4.9 %"),
                           (0.200, 0.2102, False, "+5.1 %"), (0.200, 0.1898, False, "-5.1 %"),
                           (0.100, 0.1045, True, "+4.5 ps at 100 ps (4.5 %: the % bar applies)")):
        out.append(Case("check_value", "off zero (%)", what, (d, l), ok, unit="%"))
    # either side of the switch at |direct| = 78 ps: 77.9 ps is judged in ps (3.9 ps), 78.1 ps in %
    # (5 % = 3.905 ps), each value of either sign, the error just inside and just past
    for sgn in (+1, -1):
        for dps, eps, ok, unit in ((77.9, 3.85, True, "ps"), (77.9, 3.95, False, "ps"),
                                   (78.1, 3.90, True, "%"), (78.1, 3.92, False, "%")):
            d = sgn * dps * 1e-3
            out.append(Case("check_value", "the switch at 78 ps",
                            f"direct {sgn * dps:+.1f} ps, error +{eps:.2f} ps ({eps / dps * 100:.3f} %)",
                            (d, d + eps * 1e-3), ok, unit=unit))
    inside = list(CHECKS_INSIDE)
    out.append(Case("offgrid_checks", "count by sign", "all inside", (inside,), True,
                    counts=(("pessimistic", 0), ("optimistic", 0))))
    # +4.0 ps (4.0 / 3.9 of its limit: the furthest), -5.1 %, +5.1 %
    past = inside + [("check-c", 0.010, 0.0140), ("check-d", 0.2, 0.1898), ("check-e", 0.2, 0.2102)]
    out.append(Case("offgrid_checks", "count by sign", "2 pessimistic, 1 optimistic just past", (past,), False,
                    "check-c", (("pessimistic", 2), ("optimistic", 1))))
    # one item at a time: each of the four values moved just inside / just past its own limit on the
    # pessimistic and on the optimistic side, the other three inside
    moved = {"near-a": (0.010, (0.01385, 0.01395), (0.00615, 0.00605)),      # +-3.85 / +-3.95 ps
             "far-a": (0.200, (0.2098, 0.2102), (0.1902, 0.1898)),           # +-4.9 / +-5.1 %
             "near-b": (-0.030, (-0.02615, -0.02605), (-0.03385, -0.03395)),  # Liberty larger = pessimistic
             "far-b": (-0.400, (-0.3804, -0.3796), (-0.4196, -0.4204))}
    for lab, (d, pess, opt) in moved.items():
        term = "ps rule" if abs(d) < NEAR_ZERO_LIMIT_NS else "% rule"
        for side, (l_in, l_out) in (("pessimistic", pess), ("optimistic", opt)):
            rest = [x for x in inside if x[0] != lab]
            for l, ok in ((l_in, True), (l_out, False)):
                c = ((side, 0 if ok else 1), ("optimistic" if side == "pessimistic" else "pessimistic", 0))
                out.append(Case("offgrid_checks", f"{side}, {term}",
                                f"{lab} {'just inside' if ok else 'just past'} ({(l - d) * 1e3:+.2f} ps)",
                                (rest + [(lab, d, l)],), ok, "" if ok else lab, c, item=lab))
    return out


def _path_cases() -> list[Case]:
    return [Case("paths_worst", "path", f"{v:+g} %",
                 ([("clock_gate_to_flop @ 0.2 ns rise", v), ("flop_to_flop @ 0.9 ns fall", 2.0)],),
                 abs(v) < 10, "clock_gate_to_flop", item="clock_gate_to_flop") for v in (9.9, -9.9, 10.1, -10.1)]


def _chain_cases() -> list[Case]:
    other = ("sdfbbp_chain25_dfrbp @ 0.9 ns fall", 1.0)
    out = [Case("chains_worst", "chain", f"{v:+g} %", ([("dfrbp_chain20_dlhq @ 0.2 ns rise", v), other],),
                abs(v) < 3, "dfrbp_chain20_dlhq", item="dfrbp_chain20_dlhq") for v in (2.99, -2.99, 3.01, -3.01)]
    # optimism (negative) just inside and just past 1 %; a pessimistic +2.9 % passes this gate
    out += [Case("chains_slow_optimistic", "optimistic", f"{v:+g} %",
                 ([("dlhq_chain18_sdfrbp @ 0.2 ns rise", v), other],), v > -1, "dlhq_chain18_sdfrbp",
                 item="dlhq_chain18_sdfrbp")
            for v in (-0.99, -1.01)]
    out.append(Case("chains_slow_optimistic", "pessimistic", "+2.9 %",
                    ([("dlhq_chain18_sdfrbp @ 0.2 ns rise", 2.9), other],), True, item="dlhq_chain18_sdfrbp"))
    return out


def _sdf_cases() -> list[Case]:
    # TIMESCALE 1ns, 3 decimals: resolution 0.001 ns, half of it 0.5 ps
    out = [Case("sdf_iopath", "half the resolution", f"{d * 1e3:+.2f} ps", (0.480, 0.480 + d, 0.001), abs(d) < 5e-4)
           for d in (0.00049, -0.00049, 0.00051, -0.00051)]
    # check values, 3 decimals: 0.5 ps + 1e-6 ns = 0.501 ps
    tol = sdf_check_tolerance(3)
    out += [Case("sdf_check_value", "half a step + OpenSTA's rounding", f"{d * 1e3:+.3f} ps",
                 (0.120 + d, 0.120, tol), abs(d) <= 5e-4)
            for d in (0.0005, -0.0005, 0.000502, -0.000502)]
    # the SDF against OpenSTA, 3 decimals (resolution 0.001 ns): four values, one moved
    vals = [("u1 IOPATH rise @max", 0.4805, 0.480700), ("u2 SETUPHOLD setup @typ", 0.120, 0.1200),
            ("u3 WIDTH @min", 0.095, 0.0951), ("u4 RECREM removal @max", -0.031, -0.0312)]
    for d in (0.0005, -0.0005, 0.000502, -0.000502):
        items = [(lb, a, b, tol) for lb, a, b in vals]
        items[1] = (items[1][0], 0.120 + d, 0.120, tol)
        out.append(Case("sdf_opensta", "one value of four", f"{d * 1e3:+.3f} ps", (items, 0.001),
                        abs(d) <= 5e-4, "u2 SETUPHOLD setup @typ" if abs(d) > 5e-4 else "",
                        unit="steps", item="u2 SETUPHOLD setup @typ"))
    base = {"IOPATH": 50, "SETUPHOLD": 8, "RECREM": 4, "WIDTH": 12}
    out.append(Case("annotation_counts", "all kinds", "equal", (base, dict(base)), True))
    for k in ANNOTATION_KINDS:
        for d in (+1, -1):
            out.append(Case("annotation_counts", k, f"{k} one {'more' if d > 0 else 'fewer'}",
                            (base, dict(base, **{k: base[k] + d})), False, k, item=k))
        # a kind on one side only: found where none is expected (extra only), expected and none found
        rest = {x: n for x, n in base.items() if x != k}
        out.append(Case("annotation_counts", k, f"{k} found only (+1)", (rest, dict(rest, **{k: 1})), False,
                        f"{k}: 1 for 0 expected (+1)", item=k))
        out.append(Case("annotation_counts", k, f"{k} expected only (-1)", (dict(rest, **{k: 1}), rest), False,
                        f"{k}: 0 for 1 expected (-1)", item=k))
        out.append(Case("annotation_counts", k, f"{k} one on both sides", (dict(rest, **{k: 1}), dict(rest, **{k: 1})),
                        True, item=k))
    for T, R, tname in ((1e-9, 1e-12, "TIMESCALE 1ns, 3 decimals"), (1e-12, 1e-12, "TIMESCALE 1ps, 0 decimals")):
        for u, ok, what in ((T, True, "equal"), (T / 10, False, "one step finer"), (T * 10, False, "one step coarser")):
            out.append(Case("timescale_unit", f"unit, {tname}", f"{what} ({_t(u)})", (u, T), ok))
        for p, ok, what in ((R, True, "equal"), (R / 10, True, "one step finer"), (R * 10, False, "one step coarser")):
            out.append(Case("timescale_precision", f"precision, {tname}", f"{what} ({_t(p)})", (p, R), ok))
    return out


def _fault_cases() -> list[Case]:
    out = [
        Case("planted_fault", "caught", "faulted 5.1 %, correct 4.9 %", (5.1, 4.9, 5.0, True), True),
        Case("planted_fault", "caught", "faulted 4.9 % (not caught)", (4.9, 0.4, 5.0, True), False),
        Case("planted_fault", "caught", "faulted 14.5 %, correct 5.1 % (correct outside)", (14.5, 5.1, 5.0, True),
             False),
        Case("planted_fault", "caught", "faulted 0.51 ps past 0.5 ps, no separate correct run",
             (0.51, None, 0.5, True), True),
        Case("planted_fault", "left alone", "faulted 4.9 %, correct 0.7 %", (4.9, 0.7, 5.0, False), True),
        Case("planted_fault", "left alone", "faulted 5.1 % (moved outside)", (5.1, 0.7, 5.0, False), False),
        Case("planted_fault", "left alone", "faulted 4.9 %, correct 5.1 % (correct outside)", (4.9, 5.1, 5.0, False),
             False),
    ]
    # one fault over three arcs: two must catch it, one must be left alone; each arc in turn moved
    # just inside / just past its own tolerance (5 %), the others right
    arcs = [("CLK->Q fall", 14.5, 0.7, 5.0, True), ("CLK->Q_N rise", 9.0, 1.2, 5.0, True),
            ("CLK->Q rise", 0.9, 0.8, 5.0, False)]
    out.append(Case("fault_suite", "all arcs", "every arc right", (arcs,), True,
                    counts=(("not caught", 0), ("moved outside", 0), ("correct outside", 0))))
    for i, (arc, f, c, tol, exp) in enumerate(arcs):
        def one(**kw):
            a = list(arcs)
            a[i] = (arc, kw.get("f", f), kw.get("c", c), tol, exp)
            return (a,)
        if exp:
            out.append(Case("fault_suite", "caught", f"{arc}: faulted 5.1 %", one(f=5.1), True, item=arc))
            out.append(Case("fault_suite", "caught", f"{arc}: faulted 4.9 % (not caught)", one(f=4.9), False, arc,
                            (("not caught", 1), ("moved outside", 0), ("correct outside", 0)), item=arc))
        else:
            out.append(Case("fault_suite", "left alone", f"{arc}: faulted 4.9 %", one(f=4.9), True, item=arc))
            out.append(Case("fault_suite", "left alone", f"{arc}: faulted 5.1 % (moved outside)", one(f=5.1), False,
                            arc, (("not caught", 0), ("moved outside", 1), ("correct outside", 0)), item=arc))
        out.append(Case("fault_suite", "correct input", f"{arc}: correct 4.9 %", one(c=4.9), True, item=arc))
        out.append(Case("fault_suite", "correct input", f"{arc}: correct 5.1 % (already outside)", one(c=5.1), False,
                        arc, (("correct outside", 1),), item=arc))
    out.append(Case("fault_suite", "all arcs", "no arc must catch it",
                    ([(a, f, c, t, False) for a, f, c, t, _ in arcs],), False, "no arc is expected"))
    return out


def _study_cases() -> list[Case]:
    out = []
    other = ("tran 5 ps, inv_1 A->Y", 0.1)
    for v in (0.49, -0.49, 0.51, -0.51):
        out.append(Case("step_worst", "delay", f"{v:+g} %", ([("tran 20 ps, dfrbp_2 CLK->Q", v), other],),
                        abs(v) < STEP_DELAY_PCT, "dfrbp_2 CLK->Q", item="tran 20 ps, dfrbp_2 CLK->Q"))
    right = [("slow ss_0p81V_m40C", -40.0, -40.0), ("fast ff_0p99V_125C", 125.0, 125.0)]
    out.append(Case("corner_temperatures", "all corners", "both confirmed", (right,), True))
    for i, (lab, t, _) in enumerate(right):
        # the measured set is -40, 25, 125 C: the next measured temperature is the smallest miss
        items = list(right)
        items[i] = (lab, t, 25.0)
        out.append(Case("corner_temperatures", lab.split()[0], f"{lab} measured 25 C", (items,), False, lab,
                        item=lab))
        items = list(right)
        items[i] = (lab, 25.0, 25.0)
        out.append(Case("corner_temperatures", lab.split()[0], f"{lab} stated and measured 25 C", (items,), True,
                        item=lab))
    for bar, what in ((DELAY_SPEED_S, "delay tables"), (CHECK_SPEED_S, "checks")):
        for w in (bar - 0.1, bar + 0.1):
            out.append(Case("speed", what, f"{w:g} s", (w, bar, what), w <= bar))
    for runs, ok in (([9, 10, 30], True), ([10, 11], False), ([10, 10, 11, 11], False), ([10, 10, 10, 11], True)):
        out.append(Case("runs_per_point", "median", f"median of {runs}", (runs,), ok))
    return out


CASES: list[Case] = (_median_cases() + _offgrid_cases() + _check_cases() + _path_cases() + _chain_cases() + _sdf_cases()
                     + _fault_cases() + _study_cases())
