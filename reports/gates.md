# Gates

Made by `osprey-latch gates-report`. Every pass/fail decision CI and the report commands make on a measured figure is one small pure function of `osprey_latch/gates.py` (plain numbers in; a verdict out: pass or fail, the value, the bar, one line naming the worst item). Bars come from `osprey_latch/spec.py` and the near-zero check bound from `osprey_latch/compare/checks.py` (with its measured reason there). A limit is inclusive: a value equal to its bar passes.

Each gate runs below on synthetic inputs just inside its limit (must pass) and just past it (must fail), on each side and for each kind: the table `gates.CASES`, which `tests/test_gates.py` runs case by case (no ngspice; the verdicts shown are computed by this command).

## The gates

| gate | function | bar | where CI asserts it (real data) | decided by it in the product | cases |
|---|---|---|---|---|---:|
| median \|error\| per arc type against the shipped tables | `median_arc_types` | <= 25 % (spec.MEDIAN_PLAIN_PCT; extracted netlists: spec.MEDIAN_EXTRACTED_PCT, not built yet) | `tests/test_gate.py::test_shipped_corner_median_per_arc_type` | `osprey_latch/commands/compare.py` `run` | 4 |
| median \|error\| per check type against the shipped tables, values not near zero | `median_check_types` | <= 25 % where \|shipped\| >= 50 ps (spec.MEDIAN_PLAIN_PCT, spec.SHIPPED_NEAR_ZERO_NS) | `tests/test_gate.py::test_shipped_corner_checks_median_per_check_type` | `osprey_latch/commands/constraints.py` `run` | 4 |
| worst \|error\| at off-grid points, delays and transitions apart | `offgrid_worst` | <= 5 % (spec.OFFGRID_WORST_PCT) | `tests/test_gate.py::test_offgrid_delays_and_transitions_within_5_percent` | `osprey_latch/commands/validate.py` `_delay_section` | 8 |
| one off-grid timing-check value: the near-zero rule | `check_value` | \|error\| <= 5 % where \|direct\| >= 78 ps, else <= 3.9 ps (spec.NEAR_ZERO_ABS_PS, its measured reason there) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/checks.py` `CheckRow.ok` | 11 |
| every off-grid timing-check value within the rule, counted by sign | `offgrid_checks` | 0 values over the rule (pessimistic and optimistic counted apart) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/checks.py` `check_section` | 2 |
| worst \|error\| of whole timed paths | `paths_worst` | <= 10 % (spec.PATH_WORST_PCT) | `tests/test_gate.py::test_whole_paths_within_10_percent` | `osprey_latch/compare/paths.py` `validate_paths` | 4 |
| worst \|error\| of long mixed chains between state elements, every corner | `chains_worst` | <= 3 % (spec.CHAIN_WORST_PCT) | `tests/test_gate.py::test_long_chain_within_3_percent_at_tt` | `osprey_latch/compare/chains.py` `verdicts` | 4 |
| long chains at the slow corner: OpenSTA never more than a little early | `chains_slow_optimistic` | optimism <= 1 % (spec.CHAIN_SLOW_OPTIMISTIC_PCT); pessimism passes (chains_worst bounds it) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/chains.py` `verdicts` | 3 |
| SDF IOPATH proof: measured delay equals the SDF value | `sdf_iopath` | \|measured - SDF\| <= half the SDF's resolution (TIMESCALE x 10^-decimals) | `tests/test_faults.py::test_iopath_value_proof_passes_on_the_correct_sdf_in_ns_and_ps` | `osprey_latch/sdf/proofs.py` `MtmRow.ok`<br>`osprey_latch/sdf/audit.py` `IopathProof.ok` | 4 |
| SDF annotation counts per kind | `annotation_counts` | found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs annotated) | `tests/test_sdf_writer.py::test_audit_and_opensta_accept_the_written_sdf` | `osprey_latch/sdf/audit.py` `CountAudit.ok` | 9 |
| timescale rule: a cell model's time unit | `timescale_unit` | equals the SDF TIMESCALE | `tests/test_sdf_timescale.py::test_the_rules_decide_through_the_gates` | `osprey_latch/sdf/timescale.py` `check_timescales` | 6 |
| timescale rule: a module's precision | `timescale_precision` | not coarser than the SDF's resolution | `tests/test_sdf_timescale.py::test_the_rules_decide_through_the_gates` | `osprey_latch/sdf/timescale.py` `check_timescales` | 6 |
| a planted fault is caught | `planted_fault` | faulted value past the check's tolerance, correct value inside it (an arc the fault must leave alone: both inside) | `tests/test_faults.py::_check`<br>`tests/test_faults.py::test_fault2_liberty_rise_fall_swap_fails_the_direct_comparison` | `osprey_latch/faults/suite.py` `Catch.ok` | 6 |

Every gate's cases also run in CI: `tests/test_gates.py::test_case` (one test per case below); `tests/test_gates.py::test_where_ci_asserts_each_gate_is_true` checks that each place named above exists and decides by its gate.

The off-grid timing-check rule (`check_value`, `offgrid_checks`) decides `osprey-latch validate` and `osprey-latch check-grid-study`; the CI gate's sample does not search its checks off the grid, and the measured figures miss the rule at every new corner: they are rows of the list of unmet figures at the end.

## `median_arc_types`: median |error| per arc type against the shipped tables

Bar: <= 25 % (spec.MEDIAN_PLAIN_PCT; extracted netlists: spec.MEDIAN_EXTRACTED_PCT, not built yet). Input: arc type -> signed errors (%).

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| arc type | median +24.9 % | {edge: [10, 24.9, 60]; transition: [1, -2, 3]} | must pass | pass | worst arc type edge: median \|error\| 24.90 % over 3 values; 0 of 2 arc types over 25 % |
| arc type | median +25.1 % | {edge: [10, 25.1, 60]; transition: [1, -2, 3]} | must fail | fail | worst arc type edge: median \|error\| 25.10 % over 3 values; 1 of 2 arc types over 25 % (edge) |
| arc type | median -24.9 % | {edge: [-10, -24.9, -60]; transition: [1, -2, 3]} | must pass | pass | worst arc type edge: median \|error\| 24.90 % over 3 values; 0 of 2 arc types over 25 % |
| arc type | median -25.1 % | {edge: [-10, -25.1, -60]; transition: [1, -2, 3]} | must fail | fail | worst arc type edge: median \|error\| 25.10 % over 3 values; 1 of 2 arc types over 25 % (edge) |

## `median_check_types`: median |error| per check type against the shipped tables, values not near zero

Bar: <= 25 % where |shipped| >= 50 ps (spec.MEDIAN_PLAIN_PCT, spec.SHIPPED_NEAR_ZERO_NS). Input: check type -> (measured ns, shipped ns) pairs.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| check type | median +24.9 % (+ a near-zero value) | {setup: [(1.1, 1), (1.249, 1), (1.6, 1), (0.06, 0.01)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must pass | pass | worst check type setup: median \|error\| 24.90 % over 3 values (1 near zero left out); 0 of 2 check types over 25 % |
| check type | median +25.1 % (+ a near-zero value) | {setup: [(1.1, 1), (1.251, 1), (1.6, 1), (0.06, 0.01)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must fail | fail | worst check type setup: median \|error\| 25.10 % over 3 values (1 near zero left out); 1 of 2 check types over 25 % (setup) |
| check type | median -24.9 % (+ a near-zero value) | {setup: [(0.9, 1), (0.751, 1), (0.4, 1), (0.06, 0.01)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must pass | pass | worst check type setup: median \|error\| 24.90 % over 3 values (1 near zero left out); 0 of 2 check types over 25 % |
| check type | median -25.1 % (+ a near-zero value) | {setup: [(0.9, 1), (0.749, 1), (0.4, 1), (0.06, 0.01)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must fail | fail | worst check type setup: median \|error\| 25.10 % over 3 values (1 near zero left out); 1 of 2 check types over 25 % (setup) |

## `offgrid_worst`: worst |error| at off-grid points, delays and transitions apart

Bar: <= 5 % (spec.OFFGRID_WORST_PCT). Input: kind (delay / transition), (item, signed error %) pairs.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| delay | +4.9 % | delay, [(inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF, 4.9), (nand2_1 A->Y other, 1)] | must pass | pass | worst delay: inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF +4.90 %; 0 of 2 values over 5 % |
| delay | -4.9 % | delay, [(inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF, -4.9), (nand2_1 A->Y other, 1)] | must pass | pass | worst delay: inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF -4.90 %; 0 of 2 values over 5 % |
| delay | +5.1 % | delay, [(inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF, 5.1), (nand2_1 A->Y other, 1)] | must fail | fail | worst delay: inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF +5.10 %; 1 of 2 values over 5 % |
| delay | -5.1 % | delay, [(inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF, -5.1), (nand2_1 A->Y other, 1)] | must fail | fail | worst delay: inv_1 A->Y cell_rise @ 0.3 ns / 0.02 pF -5.10 %; 1 of 2 values over 5 % |
| transition | +4.9 % | transition, [(inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF, 4.9), (nand2_1 A->Y other, 1)] | must pass | pass | worst transition: inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF +4.90 %; 0 of 2 values over 5 % |
| transition | -4.9 % | transition, [(inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF, -4.9), (nand2_1 A->Y other, 1)] | must pass | pass | worst transition: inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF -4.90 %; 0 of 2 values over 5 % |
| transition | +5.1 % | transition, [(inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF, 5.1), (nand2_1 A->Y other, 1)] | must fail | fail | worst transition: inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF +5.10 %; 1 of 2 values over 5 % |
| transition | -5.1 % | transition, [(inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF, -5.1), (nand2_1 A->Y other, 1)] | must fail | fail | worst transition: inv_1 A->Y rise_transition @ 0.3 ns / 0.02 pF -5.10 %; 1 of 2 values over 5 % |

## `check_value`: one off-grid timing-check value: the near-zero rule

Bar: |error| <= 5 % where |direct| >= 78 ps, else <= 3.9 ps (spec.NEAR_ZERO_ABS_PS, its measured reason there). Input: direct ns, Liberty ns.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| near zero (ps) | +3.8 ps | 0.01, 0.0138 | must pass | pass | value +3.80 ps (\|direct\| 10.0 ps < 78 ps), pessimistic |
| near zero (ps) | -3.8 ps | 0.01, 0.0062 | must pass | pass | value -3.80 ps (\|direct\| 10.0 ps < 78 ps), optimistic |
| near zero (ps) | +4.0 ps | 0.01, 0.014 | must fail | fail | value +4.00 ps (\|direct\| 10.0 ps < 78 ps), pessimistic |
| near zero (ps) | -4.0 ps | 0.01, 0.006 | must fail | fail | value -4.00 ps (\|direct\| 10.0 ps < 78 ps), optimistic |
| near zero (ps) | -3.8 ps at -70 ps | -0.07, -0.0738 | must pass | pass | value -3.80 ps (\|direct\| 70.0 ps < 78 ps), optimistic |
| near zero (ps) | -4.5 ps at -70 ps (6.4 %: the ps bound applies) | -0.07, -0.0745 | must fail | fail | value -4.50 ps (\|direct\| 70.0 ps < 78 ps), optimistic |
| off zero (%) | +4.9 % | 0.2, 0.2098 | must pass | pass | value +4.90 %, pessimistic |
| off zero (%) | -4.9 % | 0.2, 0.1902 | must pass | pass | value -4.90 %, optimistic |
| off zero (%) | +5.1 % | 0.2, 0.2102 | must fail | fail | value +5.10 %, pessimistic |
| off zero (%) | -5.1 % | 0.2, 0.1898 | must fail | fail | value -5.10 %, optimistic |
| off zero (%) | +4.5 ps at 100 ps (4.5 %: the % bar applies) | 0.1, 0.1045 | must pass | pass | value +4.50 %, pessimistic |

## `offgrid_checks`: every off-grid timing-check value within the rule, counted by sign

Bar: 0 values over the rule (pessimistic and optimistic counted apart). Input: (item, direct ns, Liberty ns) triples.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| count by sign | all inside | [(check-a, 0.01, 0.0138), (check-b, 0.2, 0.1902)] | must pass | pass | 0 of 2 over the rule (0 pessimistic, 0 optimistic); furthest: check-b -4.90 %, optimistic (limit 5 %) |
| count by sign | 2 pessimistic, 1 optimistic just past | [(check-a, 0.01, 0.0138), (check-b, 0.2, 0.1902), (check-c, 0.01, 0.014), (check-d, 0.2, 0.1898), (check-e, 0.2, 0.2102)] | must fail | fail | 3 of 5 over the rule (2 pessimistic, 1 optimistic); furthest: check-c +4.00 ps (\|direct\| 10.0 ps < 78 ps), pessimistic (limit 3.9 ps) |

## `paths_worst`: worst |error| of whole timed paths

Bar: <= 10 % (spec.PATH_WORST_PCT). Input: (path, signed error %) pairs.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| path | +9.9 % | [(clock_gate_to_flop @ 0.2 ns rise, 9.9), (flop_to_flop @ 0.9 ns fall, 2)] | must pass | pass | worst path: clock_gate_to_flop @ 0.2 ns rise +9.90 %; 0 of 2 values over 10 % |
| path | -9.9 % | [(clock_gate_to_flop @ 0.2 ns rise, -9.9), (flop_to_flop @ 0.9 ns fall, 2)] | must pass | pass | worst path: clock_gate_to_flop @ 0.2 ns rise -9.90 %; 0 of 2 values over 10 % |
| path | +10.1 % | [(clock_gate_to_flop @ 0.2 ns rise, 10.1), (flop_to_flop @ 0.9 ns fall, 2)] | must fail | fail | worst path: clock_gate_to_flop @ 0.2 ns rise +10.10 %; 1 of 2 values over 10 % |
| path | -10.1 % | [(clock_gate_to_flop @ 0.2 ns rise, -10.1), (flop_to_flop @ 0.9 ns fall, 2)] | must fail | fail | worst path: clock_gate_to_flop @ 0.2 ns rise -10.10 %; 1 of 2 values over 10 % |

## `chains_worst`: worst |error| of long mixed chains between state elements, every corner

Bar: <= 3 % (spec.CHAIN_WORST_PCT). Input: (chain, signed error %) pairs.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| chain | +2.99 % | [(dfrbp_chain20_dlhq @ 0.2 ns rise, 2.99), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must pass | pass | worst chain: dfrbp_chain20_dlhq @ 0.2 ns rise +2.99 %; 0 of 2 values over 3 % |
| chain | -2.99 % | [(dfrbp_chain20_dlhq @ 0.2 ns rise, -2.99), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must pass | pass | worst chain: dfrbp_chain20_dlhq @ 0.2 ns rise -2.99 %; 0 of 2 values over 3 % |
| chain | +3.01 % | [(dfrbp_chain20_dlhq @ 0.2 ns rise, 3.01), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must fail | fail | worst chain: dfrbp_chain20_dlhq @ 0.2 ns rise +3.01 %; 1 of 2 values over 3 % |
| chain | -3.01 % | [(dfrbp_chain20_dlhq @ 0.2 ns rise, -3.01), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must fail | fail | worst chain: dfrbp_chain20_dlhq @ 0.2 ns rise -3.01 %; 1 of 2 values over 3 % |

## `chains_slow_optimistic`: long chains at the slow corner: OpenSTA never more than a little early

Bar: optimism <= 1 % (spec.CHAIN_SLOW_OPTIMISTIC_PCT); pessimism passes (chains_worst bounds it). Input: (chain, signed error %) pairs at the slow corner.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| optimistic | -0.99 % | [(dlhq_chain18_sdfrbp @ 0.2 ns rise, -0.99), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must pass | pass | most optimistic chain: dlhq_chain18_sdfrbp @ 0.2 ns rise -0.99 %; 0 of 2 values more than 1 % early |
| optimistic | -1.01 % | [(dlhq_chain18_sdfrbp @ 0.2 ns rise, -1.01), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must fail | fail | most optimistic chain: dlhq_chain18_sdfrbp @ 0.2 ns rise -1.01 %; 1 of 2 values more than 1 % early |
| pessimistic | +2.9 % | [(dlhq_chain18_sdfrbp @ 0.2 ns rise, 2.9), (sdfbbp_chain25_dfrbp @ 0.9 ns fall, 1)] | must pass | pass | most optimistic chain: sdfbbp_chain25_dfrbp @ 0.9 ns fall +1.00 %; 0 of 2 values more than 1 % early |

## `sdf_iopath`: SDF IOPATH proof: measured delay equals the SDF value

Bar: |measured - SDF| <= half the SDF's resolution (TIMESCALE x 10^-decimals). Input: SDF value, measured value, SDF resolution (one time unit: here ns).

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| half the resolution | +0.49 ps | 0.48, 0.48049, 0.001 | must pass | pass | IOPATH: measured 0.48049 vs SDF 0.48 (+0.00049, half the resolution 0.0005) |
| half the resolution | -0.49 ps | 0.48, 0.47951, 0.001 | must pass | pass | IOPATH: measured 0.47951 vs SDF 0.48 (-0.00049, half the resolution 0.0005) |
| half the resolution | +0.51 ps | 0.48, 0.48051, 0.001 | must fail | fail | IOPATH: measured 0.48051 vs SDF 0.48 (+0.00051, half the resolution 0.0005) |
| half the resolution | -0.51 ps | 0.48, 0.47949, 0.001 | must fail | fail | IOPATH: measured 0.47949 vs SDF 0.48 (-0.00051, half the resolution 0.0005) |

## `annotation_counts`: SDF annotation counts per kind

Bar: found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs annotated). Input: expected counts per kind, found counts per kind.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| all kinds | equal | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must pass | pass | all equal: IOPATH 50, SETUPHOLD 8, RECREM 4, WIDTH 12 |
| IOPATH | IOPATH one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 51; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must fail | fail | IOPATH: 51 for 50 expected (+1) |
| IOPATH | IOPATH one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 49; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must fail | fail | IOPATH: 49 for 50 expected (-1) |
| SETUPHOLD | SETUPHOLD one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 9; RECREM: 4; WIDTH: 12} | must fail | fail | SETUPHOLD: 9 for 8 expected (+1) |
| SETUPHOLD | SETUPHOLD one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 7; RECREM: 4; WIDTH: 12} | must fail | fail | SETUPHOLD: 7 for 8 expected (-1) |
| RECREM | RECREM one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 5; WIDTH: 12} | must fail | fail | RECREM: 5 for 4 expected (+1) |
| RECREM | RECREM one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 3; WIDTH: 12} | must fail | fail | RECREM: 3 for 4 expected (-1) |
| WIDTH | WIDTH one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 13} | must fail | fail | WIDTH: 13 for 12 expected (+1) |
| WIDTH | WIDTH one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 11} | must fail | fail | WIDTH: 11 for 12 expected (-1) |

## `timescale_unit`: timescale rule: a cell model's time unit

Bar: equals the SDF TIMESCALE. Input: model time unit s, SDF TIMESCALE s.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| unit, TIMESCALE 1ns, 3 decimals | equal (1ns) | 1e-09, 1e-09 | must pass | pass | model: time unit 1ns, SDF TIMESCALE 1ns |
| unit, TIMESCALE 1ns, 3 decimals | one step finer (100ps) | 1e-10, 1e-09 | must fail | fail | model: time unit 100ps, SDF TIMESCALE 1ns: every SDF number would come out x0.1 |
| unit, TIMESCALE 1ns, 3 decimals | one step coarser (10ns) | 1e-08, 1e-09 | must fail | fail | model: time unit 10ns, SDF TIMESCALE 1ns: every SDF number would come out x10 |
| unit, TIMESCALE 1ps, 0 decimals | equal (1ps) | 1e-12, 1e-12 | must pass | pass | model: time unit 1ps, SDF TIMESCALE 1ps |
| unit, TIMESCALE 1ps, 0 decimals | one step finer (100fs) | 1e-13, 1e-12 | must fail | fail | model: time unit 100fs, SDF TIMESCALE 1ps: every SDF number would come out x0.1 |
| unit, TIMESCALE 1ps, 0 decimals | one step coarser (10ps) | 1e-11, 1e-12 | must fail | fail | model: time unit 10ps, SDF TIMESCALE 1ps: every SDF number would come out x10 |

## `timescale_precision`: timescale rule: a module's precision

Bar: not coarser than the SDF's resolution. Input: module precision s, SDF resolution s.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| precision, TIMESCALE 1ns, 3 decimals | equal (1ps) | 1e-12, 1e-12 | must pass | pass | module: precision 1ps, SDF resolution 1ps |
| precision, TIMESCALE 1ns, 3 decimals | one step finer (100fs) | 1e-13, 1e-12 | must pass | pass | module: precision 100fs, SDF resolution 1ps |
| precision, TIMESCALE 1ns, 3 decimals | one step coarser (10ps) | 1e-11, 1e-12 | must fail | fail | module: precision 10ps, SDF resolution 1ps: delays would be rounded |
| precision, TIMESCALE 1ps, 0 decimals | equal (1ps) | 1e-12, 1e-12 | must pass | pass | module: precision 1ps, SDF resolution 1ps |
| precision, TIMESCALE 1ps, 0 decimals | one step finer (100fs) | 1e-13, 1e-12 | must pass | pass | module: precision 100fs, SDF resolution 1ps |
| precision, TIMESCALE 1ps, 0 decimals | one step coarser (10ps) | 1e-11, 1e-12 | must fail | fail | module: precision 10ps, SDF resolution 1ps: delays would be rounded |

## `planted_fault`: a planted fault is caught

Bar: faulted value past the check's tolerance, correct value inside it (an arc the fault must leave alone: both inside). Input: value on the faulted input, value on the correct input (or None), tolerance, must be caught (True) / left alone (False).

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| caught | faulted 5.1 %, correct 4.9 % | 5.1, 4.9, 5, True | must pass | pass | check: caught (faulted 5.1, tolerance 5, correct input 4.9) |
| caught | faulted 4.9 % (not caught) | 4.9, 0.4, 5, True | must fail | fail | check: not caught (faulted 4.9, tolerance 5, correct input 0.4) |
| caught | faulted 14.5 %, correct 5.1 % (correct outside) | 14.5, 5.1, 5, True | must fail | fail | check: caught (faulted 14.5, tolerance 5, correct input 5.1 already outside) |
| caught | faulted 0.51 ps past 0.5 ps, no separate correct run | 0.51, None, 0.5, True | must pass | pass | check: caught (faulted 0.51, tolerance 0.5, correct input -) |
| left alone | faulted 4.9 %, correct 0.7 % | 4.9, 0.7, 5, False | must pass | pass | check: inside (faulted 4.9, tolerance 5, correct input 0.7) |
| left alone | faulted 5.1 % (moved outside) | 5.1, 0.7, 5, False | must fail | fail | check: moved outside (faulted 5.1, tolerance 5, correct input 0.7) |

## Figures not yet met

The list as CI prints it (`osprey_latch.unmet.render()`, from `UNMET.toml`):

== Figures not yet met (UNMET.toml): 29 ==

| id | figure | bar | measured now | shown in | re-measure with | issue |
|---|---|---|---|---|---|---|
| checks-offgrid-tt_0p90V_25C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, tt_0p90V_25C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 29 of 300 over the rule (17 pessimistic, 12 optimistic); worst 12.60 % / 9.09 ps near zero | reports/validation_tt_0p90V_25C.md | `osprey-latch validate --corners tt_0p90V_25C --parts constraints` | 18 |
| checks-offgrid-ff_0p99V_125C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, ff_0p99V_125C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 16 of 300 over the rule (12 pessimistic, 4 optimistic); worst 19.09 % / 5.82 ps near zero | reports/validation_ff_0p99V_125C.md | `osprey-latch validate --corners ff_0p99V_125C --parts constraints` | 18 |
| checks-offgrid-ss_0p81V_m40C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, ss_0p81V_m40C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 15 of 300 over the rule (8 pessimistic, 7 optimistic); worst 9.74 % / 36.64 ps near zero | reports/validation_ss_0p81V_m40C.md | `osprey-latch validate --corners ss_0p81V_m40C --parts constraints` | 18 |
| check-grid-study-tt_0p90V_25C | off-grid timing checks of sg13g2_dfrbp_2 and sg13g2_dlhq_1 on the product's 6x6 / 6 check grid, tt_0p90V_25C (grid study) | every value within the off-grid rule (5 % / 3.9 ps near zero) | 3 of 56 over the rule on the 6x6 / 6 grid (4x4 / 4: 15 of 56) | reports/check_grid_study.md | `osprey-latch check-grid-study --cells sg13g2_dfrbp_2,sg13g2_dlhq_1 --corners tt_0p90V_25C` | 18 |
| check-grid-study-ss_0p81V_m40C | off-grid timing checks of sg13g2_sdfbbp_1 and sg13g2_slgcp_1 on the product's 6x6 / 6 check grid, ss_0p81V_m40C (grid study; also the 8x8 / 8 study grid) | every value within the off-grid rule (5 % / 3.9 ps near zero) | 7 of 120 over the rule on the 6x6 / 6 grid; 3 of 120 on the 8x8 / 8 study grid | reports/check_grid_study_refined_dense.md | `osprey-latch check-grid-study --cells sg13g2_sdfbbp_1,sg13g2_slgcp_1 --corners ss_0p81V_m40C --coarse refined --fine dense` | 18 |
| chains-slow-optimistic-ss_0p81V_m40C | long mixed chains at the slow corner ss_0p81V_m40C: how early OpenSTA's arrival is against one transistor-level netlist | none more than 1 % optimistic (spec.CHAIN_SLOW_OPTIMISTIC_PCT) | most optimistic -1.17 % (dfrbp_chain20_dlhq, rise end, both clock slews); 2 of 12 more than 1 % early, the rest -0.16 .. +1.47 %. Pin capacitances are stage-matched over a driver population (osprey_latch/measure/pincap.py; before: charge capacitance, -2.72 %). What is left: a stage after a slow, heavily loaded net (o21ai_1 or xor2_1 with fanout 3, 0.44-0.50 ns slews) runs 6-25 % slower in SPICE than its table, one number of slew carrying no waveform tail; and the population's composition moves every ss chain by 1-2 % (measured: all ten combinational cells as drivers -1.3 to -1.9 %; fanout-16 input slews added, in an earlier form of the model, -2.1 to -2.4 %) | reports/paths.md | `osprey-latch paths-report` | - |
| max-capacitance-sg13g2_dfrbp_2 | sg13g2_dfrbp_2 Q and Q_N: load axis and max_capacitance of the written Liberty | max_capacitance equal to the kit's shipped per-pin value (0.6 pF), the pin's load axis reaching it | 0.3 pF on Q and Q_N against the kit's 0.6 pF (every output uses the header's 7x7 load axis, which ends at 0.3 pF) | tests/test_spec.py::test_max_capacitance_per_pin | `.venv/bin/python -m pytest tests/test_spec.py -k max_capacitance` | 18 |
| capacitance-independent | input pin capacitance of the written Liberty against an independent (hand-written) ngspice measurement by a different method from the product's, every pin (tests/test_pincap.py repeats the product's own method for one member of two pins only) | within the off-grid bar (5 %) of a deck in tests/cases/ that shares no code with the product | none yet | - | `(to be built: independent reference decks)` | 16 |
| verilog-playback | the generated Verilog simulation models played back against the kit's transistor netlists | no output difference at any cycle's sample point, every cell, every state transition its function allows | none yet | - | `(to be built: models played back against the transistor netlists)` | 22 |
| chain-model-ss_0p81V_m40C | the product's stage model (ramp-written: ramp in, the written pin capacitances as loads) predicting a 12-gate fanout-1 chain stage by stage with exact decks (no table interpolation), ss_0p81V_m40C (chain model study) | worst \|chain error\| <= 3 % (spec.CHAIN_WORST_PCT) | 3.07 % (fall at node 0, the prediction early; rise -0.27 %) | reports/chain_models.md | `osprey-latch chain-model-study` | - |
| chain-model-slow-optimistic-ss_0p81V_m40C | the product's stage model predicting the 12-gate chain at the slow corner ss_0p81V_m40C: how early the prediction is (chain model study) | none more than 1 % optimistic (spec.CHAIN_SLOW_OPTIMISTIC_PCT) | 3.07 % early (fall at node 0) | reports/chain_models.md | `osprey-latch chain-model-study` | - |
| ci-time | `.ci/run` on a fresh clone in a new folder, HOME empty, 2 cores (osprey-latch specification, 9.7) | <= 60 min on 2 cores (spec.CI_MINUTES, spec.CI_CORES) | 83.6 min on 2 cores (Xeon @ 2.00GHz, nothing else running; 76.5 min the run before): gate-build 4661 s for 24004 ngspice runs, most of them the stage-matched pin capacitances; 28.6 min on a Xeon @ 2.50GHz the day before | README.md | `taskset -c 0,1 .ci/run (a fresh clone in a new folder)` | 32 |
| enable-flop-answer | the answer on the second ring's enable flops: the kit has no cell with an enable pin and a clock, said in the README with the search that found it (osprey-latch specification, 1.2) | the README states it, with the search over the kit's cell list | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dfrbp_1 | sg13g2_dfrbp_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dfrbpq_1 | sg13g2_dfrbpq_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dfrbpq_2 | sg13g2_dfrbpq_2 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_sdfrbp_2 | sg13g2_sdfrbp_2 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_sdfrbpq_1 | sg13g2_sdfrbpq_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_sdfrbpq_2 | sg13g2_sdfrbpq_2 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dlhr_1 | sg13g2_dlhr_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dlhrq_1 | sg13g2_dlhrq_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| second-ring-sg13g2_dllr_1 | sg13g2_dllr_1 (second ring, osprey-latch specification, 1.3): described, characterised at every default corner, written and validated as the first ring is | in every default corner's library, within the bars of 8.1-8.3 | none yet | - | `(to be built: the second ring of cells)` | 20 |
| hot-corner-ss_0p81V_125C | the hot corner ss_0p81V_125C (osprey-latch specification, 2.2): in the corner file, characterised, written and validated as the default corners are | its library written and within the off-grid and path bars (8.2, 8.3) | none yet | - | `(to be built: the hot corner)` | 20 |
| extrapolated-run-log | a corner outside -40..125 C flagged as extrapolated in the run log (osprey-latch specification, 2.3) | every run at such a corner logs the flag; a test shows it | none yet | - | `(to be built: extrapolation flagged everywhere)` | 20 |
| extrapolated-reports | a corner outside -40..125 C flagged as extrapolated in every report that names it (osprey-latch specification, 2.3) | every report naming such a corner flags it; a test shows it | none yet | - | `(to be built: extrapolation flagged everywhere)` | 20 |
| extrapolated-summary-line | a corner outside -40..125 C flagged as extrapolated in the command's summary line (osprey-latch specification, 2.3) | every command's summary line names the flag; a test shows it | none yet | - | `(to be built: extrapolation flagged everywhere)` | 20 |
| time-borrowing-report | time-borrowing reports through OpenSTA on a latch pipeline, per latch (borrow, allowance, slack), with the minimum period (osprey-latch specification, 7.1) | a committed report made by one command | none yet | - | `(to be built: time borrowing)` | 19 |
| time-borrowing-spice | the time-borrowing figures and the minimum period proved against a transistor-level run of the same latch pipeline (osprey-latch specification, 7.1) | OpenSTA's borrow and minimum period agree with ngspice within a stated, measured bound | none yet | - | `(to be built: time borrowing)` | 19 |
| shipped-median-extracted | the re-characterised shipped corner from extracted netlists against the kit's tables (osprey-latch specification, 8.1) | median \|error\| <= 10 % per arc type and per check type (spec.MEDIAN_EXTRACTED_PCT) | none yet | - | `(to be built: post-layout characterisation)` | 21 |
