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

from .spec import (CHAIN_SLOW_OPTIMISTIC_PCT, CHAIN_WORST_PCT, MEDIAN_PLAIN_PCT, NEAR_ZERO_ABS_PS,
                   NEAR_ZERO_LIMIT_NS, OFFGRID_WORST_PCT, PATH_WORST_PCT)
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
    check type here demands more margin when larger), < 0 optimistic."""
    err_ps = (liberty_ns - direct_ns) * 1e3
    sign = "pessimistic" if err_ps > 0 else "optimistic" if err_ps < 0 else "exact"
    if check_near_zero(direct_ns):
        v, bar, unit = abs(err_ps), NEAR_ZERO_ABS_PS, "ps"
        shown = f"{err_ps:+.2f} ps (|direct| {abs(direct_ns) * 1e3:.1f} ps < {NEAR_ZERO_LIMIT_NS * 1e3:.0f} ps)"
    else:
        pct = (liberty_ns - direct_ns) / direct_ns * 100.0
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
    return Verdict("planted_fault", ok, faulted, tolerance, "", detail)


# ======================================================================= the gates and their cases
@dataclass(frozen=True)
class Gate:
    function: str
    title: str
    bar: str                  # the bar in words, numbers from spec.py
    inputs: str               # what the function takes, with units
    ci: tuple                 # (test file, test name): tests that call the function on real data
    via: tuple = ()           # (source file, qualified name): product code that decides by it


def gates() -> list[Gate]:
    return [
        Gate("median_arc_types", "median |error| per arc type against the shipped tables",
             f"<= {MEDIAN_PLAIN_PCT:g} % (spec.MEDIAN_PLAIN_PCT; extracted netlists: "
             f"spec.MEDIAN_EXTRACTED_PCT, not built yet)",
             "arc type -> signed errors (%)",
             (("tests/test_gate.py", "test_shipped_corner_median_per_arc_type"),),
             (("osprey_latch/commands/compare.py", "run"),)),
        Gate("median_check_types", "median |error| per check type against the shipped tables, values not near zero",
             f"<= {MEDIAN_PLAIN_PCT:g} % where |shipped| >= {NEAR_ZERO_NS * 1e3:g} ps "
             f"(spec.MEDIAN_PLAIN_PCT, spec.SHIPPED_NEAR_ZERO_NS)",
             "check type -> (measured ns, shipped ns) pairs",
             (("tests/test_gate.py", "test_shipped_corner_checks_median_per_check_type"),),
             (("osprey_latch/commands/constraints.py", "run"),)),
        Gate("offgrid_worst", "worst |error| at off-grid points, delays and transitions apart",
             f"<= {OFFGRID_WORST_PCT:g} % (spec.OFFGRID_WORST_PCT)",
             "kind (delay / transition), (item, signed error %) pairs",
             (("tests/test_gate.py", "test_offgrid_delays_and_transitions_within_5_percent"),),
             (("osprey_latch/commands/validate.py", "_delay_section"),)),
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
             (("osprey_latch/compare/checks.py", "check_section"),)),
        Gate("paths_worst", "worst |error| of whole timed paths",
             f"<= {PATH_WORST_PCT:g} % (spec.PATH_WORST_PCT)",
             "(path, signed error %) pairs",
             (("tests/test_gate.py", "test_whole_paths_within_10_percent"),),
             (("osprey_latch/compare/paths.py", "validate_paths"),)),
        Gate("chains_worst", "worst |error| of long mixed chains between state elements, every corner",
             f"<= {CHAIN_WORST_PCT:g} % (spec.CHAIN_WORST_PCT)",
             "(chain, signed error %) pairs",
             (("tests/test_gate.py", "test_long_chain_within_3_percent_at_tt"),),
             (("osprey_latch/compare/chains.py", "verdicts"),)),
        Gate("chains_slow_optimistic", "long chains at the slow corner: OpenSTA never more than a little early",
             f"optimism <= {CHAIN_SLOW_OPTIMISTIC_PCT:g} % (spec.CHAIN_SLOW_OPTIMISTIC_PCT); pessimism passes "
             f"(chains_worst bounds it)",
             "(chain, signed error %) pairs at the slow corner",
             (),
             (("osprey_latch/compare/chains.py", "verdicts"),)),
        Gate("sdf_iopath", "SDF IOPATH proof: measured delay equals the SDF value",
             "|measured - SDF| <= half the SDF's resolution (TIMESCALE x 10^-decimals)",
             "SDF value, measured value, SDF resolution (one time unit: here ns)",
             (("tests/test_faults.py", "test_iopath_value_proof_passes_on_the_correct_sdf_in_ns_and_ps"),),
             (("osprey_latch/sdf/proofs.py", "MtmRow.ok"), ("osprey_latch/sdf/audit.py", "IopathProof.ok"))),
        Gate("annotation_counts", "SDF annotation counts per kind",
             "found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs "
             "annotated)",
             "expected counts per kind, found counts per kind",
             (("tests/test_sdf_writer.py", "test_audit_and_opensta_accept_the_written_sdf"),),
             (("osprey_latch/sdf/audit.py", "CountAudit.ok"),)),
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

    def run(self) -> Verdict:
        return globals()[self.gate](*self.args)


def _median_cases() -> list[Case]:
    out = []
    for s in (+1, -1):
        sg = "+" if s > 0 else "-"
        for v, ok in ((24.9, True), (25.1, False)):
            # three values whose median is v: the worst (60 %) is past the bar and must not matter
            errs = {"edge": [s * 10.0, s * v, s * 60.0], "transition": [1.0, -2.0, 3.0]}
            out.append(Case("median_arc_types", "arc type", f"median {sg}{v:g} %", (errs,), ok, "edge"))
            # shipped 1 ns, measured (1 +- e); one near-zero pair (shipped 10 ps, +500 %) left out
            pairs = {"setup": [(1.0 + s * e / 100.0, 1.0) for e in (10.0, v, 60.0)] + [(0.06, 0.01)],
                     "hold": [(1.01, 1.0), (0.98, 1.0), (1.03, 1.0)]}
            out.append(Case("median_check_types", "check type", f"median {sg}{v:g} % (+ a near-zero value)",
                            (pairs,), ok, "setup"))
    return out


def _offgrid_cases() -> list[Case]:
    out = []
    for kind, table in (("delay", "cell_rise"), ("transition", "rise_transition")):
        for v in (4.9, -4.9, 5.1, -5.1):
            errs = [(f"inv_1 A->Y {table} @ 0.3 ns / 0.02 pF", v), ("nand2_1 A->Y other", 1.0)]
            out.append(Case("offgrid_worst", kind, f"{v:+g} %", (kind, errs), abs(v) < 5, "inv_1 A->Y"))
    return out


def _check_cases() -> list[Case]:
    out = []
    # near zero (|direct| < 78 ps): the bound in ps, both signs, both signs of the value itself
    for d, l, ok, what in ((0.010, 0.0138, True, "+3.8 ps"), (0.010, 0.0062, True, "-3.8 ps"),
                           (0.010, 0.0140, False, "+4.0 ps"), (0.010, 0.0060, False, "-4.0 ps"),
                           (-0.070, -0.0738, True, "-3.8 ps at -70 ps"),
                           (-0.070, -0.0745, False, "-4.5 ps at -70 ps (6.4 %: the ps bound applies)")):
        out.append(Case("check_value", "near zero (ps)", what, (d, l), ok))
    # off zero: the 5 % side, both signs; 100 ps is off zero, so 4.5 ps (4.5 %) passes there
    for d, l, ok, what in ((0.200, 0.2098, True, "+4.9 %"), (0.200, 0.1902, True, "-4.9 %"),
                           (0.200, 0.2102, False, "+5.1 %"), (0.200, 0.1898, False, "-5.1 %"),
                           (0.100, 0.1045, True, "+4.5 ps at 100 ps (4.5 %: the % bar applies)")):
        out.append(Case("check_value", "off zero (%)", what, (d, l), ok))
    inside = [("check-a", 0.010, 0.0138), ("check-b", 0.2, 0.1902)]          # +3.8 ps, -4.9 %
    out.append(Case("offgrid_checks", "count by sign", "all inside", (inside,), True,
                    counts=(("pessimistic", 0), ("optimistic", 0))))
    # +4.0 ps (4.0 / 3.9 of its limit: the furthest), -5.1 %, +5.1 %
    past = inside + [("check-c", 0.010, 0.0140), ("check-d", 0.2, 0.1898), ("check-e", 0.2, 0.2102)]
    out.append(Case("offgrid_checks", "count by sign", "2 pessimistic, 1 optimistic just past", (past,), False,
                    "check-c", (("pessimistic", 2), ("optimistic", 1))))
    return out


def _path_cases() -> list[Case]:
    return [Case("paths_worst", "path", f"{v:+g} %",
                 ([("clock_gate_to_flop @ 0.2 ns rise", v), ("flop_to_flop @ 0.9 ns fall", 2.0)],),
                 abs(v) < 10, "clock_gate_to_flop") for v in (9.9, -9.9, 10.1, -10.1)]


def _chain_cases() -> list[Case]:
    other = ("sdfbbp_chain25_dfrbp @ 0.9 ns fall", 1.0)
    out = [Case("chains_worst", "chain", f"{v:+g} %", ([("dfrbp_chain20_dlhq @ 0.2 ns rise", v), other],),
                abs(v) < 3, "dfrbp_chain20_dlhq") for v in (2.99, -2.99, 3.01, -3.01)]
    # optimism (negative) just inside and just past 1 %; a pessimistic +2.9 % passes this gate
    out += [Case("chains_slow_optimistic", "optimistic", f"{v:+g} %",
                 ([("dlhq_chain18_sdfrbp @ 0.2 ns rise", v), other],), v > -1, "dlhq_chain18_sdfrbp")
            for v in (-0.99, -1.01)]
    out.append(Case("chains_slow_optimistic", "pessimistic", "+2.9 %",
                    ([("dlhq_chain18_sdfrbp @ 0.2 ns rise", 2.9), other],), True))
    return out


def _sdf_cases() -> list[Case]:
    # TIMESCALE 1ns, 3 decimals: resolution 0.001 ns, half of it 0.5 ps
    out = [Case("sdf_iopath", "half the resolution", f"{d * 1e3:+.2f} ps", (0.480, 0.480 + d, 0.001), abs(d) < 5e-4)
           for d in (0.00049, -0.00049, 0.00051, -0.00051)]
    base = {"IOPATH": 50, "SETUPHOLD": 8, "RECREM": 4, "WIDTH": 12}
    out.append(Case("annotation_counts", "all kinds", "equal", (base, dict(base)), True))
    for k in ANNOTATION_KINDS:
        for d in (+1, -1):
            out.append(Case("annotation_counts", k, f"{k} one {'more' if d > 0 else 'fewer'}",
                            (base, dict(base, **{k: base[k] + d})), False, k))
    for T, R, tname in ((1e-9, 1e-12, "TIMESCALE 1ns, 3 decimals"), (1e-12, 1e-12, "TIMESCALE 1ps, 0 decimals")):
        for u, ok, what in ((T, True, "equal"), (T / 10, False, "one step finer"), (T * 10, False, "one step coarser")):
            out.append(Case("timescale_unit", f"unit, {tname}", f"{what} ({_t(u)})", (u, T), ok))
        for p, ok, what in ((R, True, "equal"), (R / 10, True, "one step finer"), (R * 10, False, "one step coarser")):
            out.append(Case("timescale_precision", f"precision, {tname}", f"{what} ({_t(p)})", (p, R), ok))
    return out


def _fault_cases() -> list[Case]:
    return [
        Case("planted_fault", "caught", "faulted 5.1 %, correct 4.9 %", (5.1, 4.9, 5.0, True), True),
        Case("planted_fault", "caught", "faulted 4.9 % (not caught)", (4.9, 0.4, 5.0, True), False),
        Case("planted_fault", "caught", "faulted 14.5 %, correct 5.1 % (correct outside)", (14.5, 5.1, 5.0, True),
             False),
        Case("planted_fault", "caught", "faulted 0.51 ps past 0.5 ps, no separate correct run",
             (0.51, None, 0.5, True), True),
        Case("planted_fault", "left alone", "faulted 4.9 %, correct 0.7 %", (4.9, 0.7, 5.0, False), True),
        Case("planted_fault", "left alone", "faulted 5.1 % (moved outside)", (5.1, 0.7, 5.0, False), False),
    ]


CASES: list[Case] = (_median_cases() + _offgrid_cases() + _check_cases() + _path_cases() + _chain_cases() + _sdf_cases()
                     + _fault_cases())
