# Gates

Made by `osprey-latch gates-report`. Every pass/fail decision CI and the report commands make on a measured figure is one small pure function of `osprey_latch/gates.py` (plain numbers in; a verdict out: pass or fail, the value, the bar, one line naming the worst item). Bars come from `osprey_latch/spec.py`, the near-zero check bound with its measured reason there. A limit is inclusive: a value equal to its bar passes.

Each gate runs below on synthetic inputs just inside its limit (must pass) and just past it (must fail), on each side and for each kind: the table `gates.CASES`, which `tests/test_gates.py` runs case by case (no ngspice; the verdicts shown are computed by this command).

## The gates

| gate | function | bar | where CI asserts it (real data) | decided by it in the product | cases |
|---|---|---|---|---|---:|
| median \|error\| per arc type against the shipped tables | `median_arc_types` | <= 25 % (spec.MEDIAN_PLAIN_PCT; extracted netlists: spec.MEDIAN_EXTRACTED_PCT, not built yet) | `tests/test_gate.py::test_shipped_corner_median_per_arc_type` | `osprey_latch/commands/compare.py` `run` | 4 |
| median \|error\| per check type against the shipped tables, values not near zero | `median_check_types` | <= 25 % where \|shipped\| >= 50 ps (spec.MEDIAN_PLAIN_PCT, spec.SHIPPED_NEAR_ZERO_NS) | `tests/test_gate.py::test_shipped_corner_checks_median_per_check_type` | `osprey_latch/commands/constraints.py` `run` | 8 |
| worst \|error\| at off-grid points, delays and transitions apart | `offgrid_worst` | <= 5 % (spec.OFFGRID_WORST_PCT) | `tests/test_gate.py::test_offgrid_delays_and_transitions_within_5_percent` | `osprey_latch/commands/validate.py` `_delay_section` | 8 |
| one off-grid timing-check value: the near-zero rule | `check_value` | \|error\| <= 5 % where \|direct\| >= 78 ps, else <= 3.9 ps (spec.NEAR_ZERO_ABS_PS, its measured reason there) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/checks.py` `CheckRow.ok` | 19 |
| every off-grid timing-check value within the rule, counted by sign | `offgrid_checks` | 0 values over the rule (pessimistic and optimistic counted apart) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/checks.py` `check_section` | 18 |
| worst \|error\| of whole timed paths | `paths_worst` | <= 10 % (spec.PATH_WORST_PCT) | `tests/test_gate.py::test_whole_paths_within_10_percent` | `osprey_latch/compare/paths.py` `validate_paths` | 4 |
| worst \|error\| of long mixed chains between state elements, every corner | `chains_worst` | <= 3 % (spec.CHAIN_WORST_PCT) | `tests/test_gate.py::test_long_chain_within_3_percent_at_tt` | `osprey_latch/compare/chains.py` `verdicts` | 4 |
| long chains at the slow corner: OpenSTA never more than a little early | `chains_slow_optimistic` | optimism <= 1 % (spec.CHAIN_SLOW_OPTIMISTIC_PCT); pessimism passes (chains_worst bounds it) | none on measured data (synthetic cases only; see below) | `osprey_latch/compare/chains.py` `verdicts` | 3 |
| SDF IOPATH proof: measured delay equals the SDF value | `sdf_iopath` | \|measured - SDF\| <= half the SDF's resolution (TIMESCALE x 10^-decimals) | `tests/test_faults.py::test_iopath_value_proof_passes_on_the_correct_sdf_in_ns_and_ps` | `osprey_latch/sdf/proofs.py` `MtmRow.ok`<br>`osprey_latch/sdf/audit.py` `IopathProof.ok` | 4 |
| the SDF against OpenSTA: every value equals what OpenSTA reports for the same instance, arc and corner | `sdf_opensta` | \|SDF - OpenSTA\| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output), every value | `tests/test_sdf_reference.py::test_tiny_sdf_equals_opensta_at_every_corner`<br>`tests/test_sdf_design.py::test_design_sdf_equals_opensta_on_a_sample_at_every_corner` | `osprey_latch/sdf/reference.py` `Reference.ok` | 4 |
| SDF annotation counts per kind | `annotation_counts` | found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs annotated) | `tests/test_sdf_writer.py::test_audit_and_opensta_accept_the_written_sdf` | `osprey_latch/sdf/audit.py` `CountAudit.ok` | 21 |
| timescale rule: a cell model's time unit | `timescale_unit` | equals the SDF TIMESCALE | `tests/test_sdf_timescale.py::test_the_rules_decide_through_the_gates` | `osprey_latch/sdf/timescale.py` `check_timescales` | 6 |
| timescale rule: a module's precision | `timescale_precision` | not coarser than the SDF's resolution | `tests/test_sdf_timescale.py::test_the_rules_decide_through_the_gates` | `osprey_latch/sdf/timescale.py` `check_timescales` | 6 |
| a planted fault is caught | `planted_fault` | faulted value past the check's tolerance, correct value inside it (an arc the fault must leave alone: both inside) | `tests/test_faults.py::_check`<br>`tests/test_faults.py::test_fault2_liberty_rise_fall_swap_fails_the_direct_comparison` | `osprey_latch/faults/suite.py` `Catch.ok` | 7 |
| a planted fault over every arc its check looks at | `fault_suite` | every arc that must catch it past its tolerance, every arc it must leave alone inside, every correct input inside (0 arcs failing), and at least one arc that must catch it | `tests/test_faults.py::_check` | `osprey_latch/faults/suite.py` `FaultResult.ok` | 14 |
| SDF check-value proof: an SDF timing-check value equals the Liberty's | `sdf_check_value` | \|SDF - Liberty\| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output) | `tests/test_sdf_writer.py::test_check_values_equal_the_liberty_and_a_changed_value_is_caught` | `osprey_latch/sdf/audit.py` `CheckProof.ok` | 4 |
| transient-step study: delays against the finest step | `step_worst` | worst \|error\| <= 0.5 % (spec.STEP_DELAY_PCT) | none on measured data (synthetic cases only; see below) | `osprey_latch/commands/step_study.py` `run` | 4 |
| the default corners' temperatures against the measured slowest / fastest | `corner_temperatures` | stated = measured for every default corner (0 contradicted) | none on measured data (synthetic cases only; see below) | `osprey_latch/commands/corner_temperature.py` `run` | 5 |
| speed bench: wall time on a cold cache (a report figure, never asserted in a test) | `speed` | <= 120 s for one cell's delay tables (spec.DELAY_SPEED_S), <= 300 s for its checks (spec.CHECK_SPEED_S) | none on measured data (synthetic cases only; see below) | `osprey_latch/commands/compare.py` `_report`<br>`osprey_latch/commands/constraints.py` `_report` | 4 |
| ngspice runs per searched timing-check point | `runs_per_point` | median <= 10 (spec.CHECK_RUNS_MEDIAN) | none on measured data (synthetic cases only; see below) | `osprey_latch/commands/constraints.py` `_report` | 4 |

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
| near-zero split | +100 % at shipped +49.9 ps (left out) | {setup: [(1.1, 1), (1.249, 1), (1.6, 1), (0.0998, 0.0499)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must pass | pass | worst check type setup: median \|error\| 24.90 % over 3 values (1 near zero left out); 0 of 2 check types over 25 % |
| near-zero split | +100 % at shipped +50.0 ps (counted) | {setup: [(1.1, 1), (1.249, 1), (1.6, 1), (0.1, 0.05)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must fail | fail | worst check type setup: median \|error\| 42.45 % over 4 values; 1 of 2 check types over 25 % (setup) |
| near-zero split | +100 % at shipped -49.9 ps (left out) | {setup: [(1.1, 1), (1.249, 1), (1.6, 1), (-0.0998, -0.0499)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must pass | pass | worst check type setup: median \|error\| 24.90 % over 3 values (1 near zero left out); 0 of 2 check types over 25 % |
| near-zero split | +100 % at shipped -50.0 ps (counted) | {setup: [(1.1, 1), (1.249, 1), (1.6, 1), (-0.1, -0.05)]; hold: [(1.01, 1), (0.98, 1), (1.03, 1)]} | must fail | fail | worst check type setup: median \|error\| 42.45 % over 4 values; 1 of 2 check types over 25 % (setup) |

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
| the switch at 78 ps | direct +77.9 ps, error +3.85 ps (4.942 %) | 0.0779, 0.08175 | must pass | pass | value +3.85 ps (\|direct\| 77.9 ps < 78 ps), pessimistic |
| the switch at 78 ps | direct +77.9 ps, error +3.95 ps (5.071 %) | 0.0779, 0.08185 | must fail | fail | value +3.95 ps (\|direct\| 77.9 ps < 78 ps), pessimistic |
| the switch at 78 ps | direct +78.1 ps, error +3.90 ps (4.994 %) | 0.0781, 0.082 | must pass | pass | value +4.99 %, pessimistic |
| the switch at 78 ps | direct +78.1 ps, error +3.92 ps (5.019 %) | 0.0781, 0.08202 | must fail | fail | value +5.02 %, pessimistic |
| the switch at 78 ps | direct -77.9 ps, error +3.85 ps (4.942 %) | -0.0779, -0.07405 | must pass | pass | value +3.85 ps (\|direct\| 77.9 ps < 78 ps), pessimistic |
| the switch at 78 ps | direct -77.9 ps, error +3.95 ps (5.071 %) | -0.0779, -0.07395 | must fail | fail | value +3.95 ps (\|direct\| 77.9 ps < 78 ps), pessimistic |
| the switch at 78 ps | direct -78.1 ps, error +3.90 ps (4.994 %) | -0.0781, -0.0742 | must pass | pass | value +4.99 %, pessimistic |
| the switch at 78 ps | direct -78.1 ps, error +3.92 ps (5.019 %) | -0.0781, -0.07418 | must fail | fail | value +5.02 %, pessimistic |

## `offgrid_checks`: every off-grid timing-check value within the rule, counted by sign

Bar: 0 values over the rule (pessimistic and optimistic counted apart). Input: (item, direct ns, Liberty ns) triples.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| count by sign | all inside | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: near-a +3.80 ps (\|direct\| 10.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| count by sign | 2 pessimistic, 1 optimistic just past | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (check-c, 0.01, 0.014), (check-d, 0.2, 0.1898), (check-e, 0.2, 0.2102)] | must fail | fail | 3 of 7 over the rule (2 pessimistic, 1 optimistic); furthest: check-c +4.00 ps (\|direct\| 10.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| pessimistic, ps rule | near-a just inside (+3.85 ps) | [(near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-a, 0.01, 0.01385)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: near-a +3.85 ps (\|direct\| 10.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| pessimistic, ps rule | near-a just past (+3.95 ps) | [(near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-a, 0.01, 0.01395)] | must fail | fail | 1 of 4 over the rule (1 pessimistic, 0 optimistic); furthest: near-a +3.95 ps (\|direct\| 10.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| optimistic, ps rule | near-a just inside (-3.85 ps) | [(near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-a, 0.01, 0.00615)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: near-a -3.85 ps (\|direct\| 10.0 ps < 78 ps), optimistic (limit 3.9 ps) |
| optimistic, ps rule | near-a just past (-3.95 ps) | [(near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-a, 0.01, 0.00605)] | must fail | fail | 1 of 4 over the rule (0 pessimistic, 1 optimistic); furthest: near-a -3.95 ps (\|direct\| 10.0 ps < 78 ps), optimistic (limit 3.9 ps) |
| pessimistic, % rule | far-a just inside (+9.80 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-b, -0.4, -0.385), (far-a, 0.2, 0.2098)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: far-a +4.90 %, pessimistic (limit 5 %) |
| pessimistic, % rule | far-a just past (+10.20 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-b, -0.4, -0.385), (far-a, 0.2, 0.2102)] | must fail | fail | 1 of 4 over the rule (1 pessimistic, 0 optimistic); furthest: far-a +5.10 %, pessimistic (limit 5 %) |
| optimistic, % rule | far-a just inside (-9.80 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-b, -0.4, -0.385), (far-a, 0.2, 0.1902)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: far-a -4.90 %, optimistic (limit 5 %) |
| optimistic, % rule | far-a just past (-10.20 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-b, -0.4, -0.385), (far-a, 0.2, 0.1898)] | must fail | fail | 1 of 4 over the rule (0 pessimistic, 1 optimistic); furthest: far-a -5.10 %, optimistic (limit 5 %) |
| pessimistic, ps rule | near-b just inside (+3.85 ps) | [(near-a, 0.01, 0.0138), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-b, -0.03, -0.02615)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: near-b +3.85 ps (\|direct\| 30.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| pessimistic, ps rule | near-b just past (+3.95 ps) | [(near-a, 0.01, 0.0138), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-b, -0.03, -0.02605)] | must fail | fail | 1 of 4 over the rule (1 pessimistic, 0 optimistic); furthest: near-b +3.95 ps (\|direct\| 30.0 ps < 78 ps), pessimistic (limit 3.9 ps) |
| optimistic, ps rule | near-b just inside (-3.85 ps) | [(near-a, 0.01, 0.0138), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-b, -0.03, -0.03385)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: near-b -3.85 ps (\|direct\| 30.0 ps < 78 ps), optimistic (limit 3.9 ps) |
| optimistic, ps rule | near-b just past (-3.95 ps) | [(near-a, 0.01, 0.0138), (far-a, 0.2, 0.209), (far-b, -0.4, -0.385), (near-b, -0.03, -0.03395)] | must fail | fail | 1 of 4 over the rule (0 pessimistic, 1 optimistic); furthest: near-b -3.95 ps (\|direct\| 30.0 ps < 78 ps), optimistic (limit 3.9 ps) |
| pessimistic, % rule | far-b just inside (+19.60 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.3804)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: far-b +4.90 %, pessimistic (limit 5 %) |
| pessimistic, % rule | far-b just past (+20.40 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.3796)] | must fail | fail | 1 of 4 over the rule (1 pessimistic, 0 optimistic); furthest: far-b +5.10 %, pessimistic (limit 5 %) |
| optimistic, % rule | far-b just inside (-19.60 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.4196)] | must pass | pass | 0 of 4 over the rule (0 pessimistic, 0 optimistic); furthest: far-b -4.90 %, optimistic (limit 5 %) |
| optimistic, % rule | far-b just past (-20.40 ps) | [(near-a, 0.01, 0.0138), (near-b, -0.03, -0.0335), (far-a, 0.2, 0.209), (far-b, -0.4, -0.4204)] | must fail | fail | 1 of 4 over the rule (0 pessimistic, 1 optimistic); furthest: far-b -5.10 %, optimistic (limit 5 %) |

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

## `sdf_opensta`: the SDF against OpenSTA: every value equals what OpenSTA reports for the same instance, arc and corner

Bar: |SDF - OpenSTA| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output), every value. Input: (value, SDF, OpenSTA report_dcalc, tolerance) per value (SDF time units), the SDF's resolution.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| one value of four | +0.500 ps | [(u1 IOPATH rise @max, 0.4805, 0.4807, 0.000501), (u2 SETUPHOLD setup @typ, 0.1205, 0.12, 0.000501), (u3 WIDTH @min, 0.095, 0.0951, 0.000501), (u4 RECREM removal @max, -0.031, -0.0312, 0.000501)], 0.001 | must pass | pass | 4 values equal within 0.501 steps; worst 0.5 steps (u2 SETUPHOLD setup @typ) |
| one value of four | -0.500 ps | [(u1 IOPATH rise @max, 0.4805, 0.4807, 0.000501), (u2 SETUPHOLD setup @typ, 0.1195, 0.12, 0.000501), (u3 WIDTH @min, 0.095, 0.0951, 0.000501), (u4 RECREM removal @max, -0.031, -0.0312, 0.000501)], 0.001 | must pass | pass | 4 values equal within 0.501 steps; worst 0.5 steps (u2 SETUPHOLD setup @typ) |
| one value of four | +0.502 ps | [(u1 IOPATH rise @max, 0.4805, 0.4807, 0.000501), (u2 SETUPHOLD setup @typ, 0.120502, 0.12, 0.000501), (u3 WIDTH @min, 0.095, 0.0951, 0.000501), (u4 RECREM removal @max, -0.031, -0.0312, 0.000501)], 0.001 | must fail | fail | 1 of 4 values differ: u2 SETUPHOLD setup @typ: SDF 0.120502 vs OpenSTA 0.12 |
| one value of four | -0.502 ps | [(u1 IOPATH rise @max, 0.4805, 0.4807, 0.000501), (u2 SETUPHOLD setup @typ, 0.119498, 0.12, 0.000501), (u3 WIDTH @min, 0.095, 0.0951, 0.000501), (u4 RECREM removal @max, -0.031, -0.0312, 0.000501)], 0.001 | must fail | fail | 1 of 4 values differ: u2 SETUPHOLD setup @typ: SDF 0.119498 vs OpenSTA 0.12 |

## `annotation_counts`: SDF annotation counts per kind

Bar: found = expected for each of IOPATH, SETUPHOLD, RECREM, WIDTH (Liberty vs SDF; OpenSTA total vs annotated). Input: expected counts per kind, found counts per kind.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| all kinds | equal | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must pass | pass | all equal: IOPATH 50, SETUPHOLD 8, RECREM 4, WIDTH 12 |
| IOPATH | IOPATH one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 51; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must fail | fail | IOPATH: 51 for 50 expected (+1) |
| IOPATH | IOPATH one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 49; SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must fail | fail | IOPATH: 49 for 50 expected (-1) |
| IOPATH | IOPATH found only (+1) | {SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {SETUPHOLD: 8; RECREM: 4; WIDTH: 12; IOPATH: 1} | must fail | fail | IOPATH: 1 for 0 expected (+1) |
| IOPATH | IOPATH expected only (-1) | {SETUPHOLD: 8; RECREM: 4; WIDTH: 12; IOPATH: 1}, {SETUPHOLD: 8; RECREM: 4; WIDTH: 12} | must fail | fail | IOPATH: 0 for 1 expected (-1) |
| IOPATH | IOPATH one on both sides | {SETUPHOLD: 8; RECREM: 4; WIDTH: 12; IOPATH: 1}, {SETUPHOLD: 8; RECREM: 4; WIDTH: 12; IOPATH: 1} | must pass | pass | all equal: SETUPHOLD 8, RECREM 4, WIDTH 12, IOPATH 1 |
| SETUPHOLD | SETUPHOLD one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 9; RECREM: 4; WIDTH: 12} | must fail | fail | SETUPHOLD: 9 for 8 expected (+1) |
| SETUPHOLD | SETUPHOLD one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 7; RECREM: 4; WIDTH: 12} | must fail | fail | SETUPHOLD: 7 for 8 expected (-1) |
| SETUPHOLD | SETUPHOLD found only (+1) | {IOPATH: 50; RECREM: 4; WIDTH: 12}, {IOPATH: 50; RECREM: 4; WIDTH: 12; SETUPHOLD: 1} | must fail | fail | SETUPHOLD: 1 for 0 expected (+1) |
| SETUPHOLD | SETUPHOLD expected only (-1) | {IOPATH: 50; RECREM: 4; WIDTH: 12; SETUPHOLD: 1}, {IOPATH: 50; RECREM: 4; WIDTH: 12} | must fail | fail | SETUPHOLD: 0 for 1 expected (-1) |
| SETUPHOLD | SETUPHOLD one on both sides | {IOPATH: 50; RECREM: 4; WIDTH: 12; SETUPHOLD: 1}, {IOPATH: 50; RECREM: 4; WIDTH: 12; SETUPHOLD: 1} | must pass | pass | all equal: IOPATH 50, RECREM 4, WIDTH 12, SETUPHOLD 1 |
| RECREM | RECREM one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 5; WIDTH: 12} | must fail | fail | RECREM: 5 for 4 expected (+1) |
| RECREM | RECREM one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 3; WIDTH: 12} | must fail | fail | RECREM: 3 for 4 expected (-1) |
| RECREM | RECREM found only (+1) | {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12; RECREM: 1} | must fail | fail | RECREM: 1 for 0 expected (+1) |
| RECREM | RECREM expected only (-1) | {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12; RECREM: 1}, {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12} | must fail | fail | RECREM: 0 for 1 expected (-1) |
| RECREM | RECREM one on both sides | {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12; RECREM: 1}, {IOPATH: 50; SETUPHOLD: 8; WIDTH: 12; RECREM: 1} | must pass | pass | all equal: IOPATH 50, SETUPHOLD 8, WIDTH 12, RECREM 1 |
| WIDTH | WIDTH one more | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 13} | must fail | fail | WIDTH: 13 for 12 expected (+1) |
| WIDTH | WIDTH one fewer | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 12}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 11} | must fail | fail | WIDTH: 11 for 12 expected (-1) |
| WIDTH | WIDTH found only (+1) | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 1} | must fail | fail | WIDTH: 1 for 0 expected (+1) |
| WIDTH | WIDTH expected only (-1) | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 1}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4} | must fail | fail | WIDTH: 0 for 1 expected (-1) |
| WIDTH | WIDTH one on both sides | {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 1}, {IOPATH: 50; SETUPHOLD: 8; RECREM: 4; WIDTH: 1} | must pass | pass | all equal: IOPATH 50, SETUPHOLD 8, RECREM 4, WIDTH 1 |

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
| left alone | faulted 4.9 %, correct 5.1 % (correct outside) | 4.9, 5.1, 5, False | must fail | fail | check: inside (faulted 4.9, tolerance 5, correct input 5.1 already outside) |

## `fault_suite`: a planted fault over every arc its check looks at

Bar: every arc that must catch it past its tolerance, every arc it must leave alone inside, every correct input inside (0 arcs failing), and at least one arc that must catch it. Input: (arc, faulted value, correct value or None, tolerance, must be caught) per arc.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| all arcs | every arc right | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| caught | CLK->Q fall: faulted 5.1 % | [(CLK->Q fall, 5.1, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| caught | CLK->Q fall: faulted 4.9 % (not caught) | [(CLK->Q fall, 4.9, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must fail | fail | 1 of 2 arcs that must catch it and 1 of 1 it must leave alone pass; CLK->Q fall: not caught (faulted 4.9, tolerance 5, correct input 0.7) |
| correct input | CLK->Q fall: correct 4.9 % | [(CLK->Q fall, 14.5, 4.9, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| correct input | CLK->Q fall: correct 5.1 % (already outside) | [(CLK->Q fall, 14.5, 5.1, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must fail | fail | 1 of 2 arcs that must catch it and 1 of 1 it must leave alone pass; CLK->Q fall: caught (faulted 14.5, tolerance 5, correct input 5.1 already outside) |
| caught | CLK->Q_N rise: faulted 5.1 % | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 5.1, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| caught | CLK->Q_N rise: faulted 4.9 % (not caught) | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 4.9, 1.2, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must fail | fail | 1 of 2 arcs that must catch it and 1 of 1 it must leave alone pass; CLK->Q_N rise: not caught (faulted 4.9, tolerance 5, correct input 1.2) |
| correct input | CLK->Q_N rise: correct 4.9 % | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 4.9, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| correct input | CLK->Q_N rise: correct 5.1 % (already outside) | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 5.1, 5, True), (CLK->Q rise, 0.9, 0.8, 5, False)] | must fail | fail | 1 of 2 arcs that must catch it and 1 of 1 it must leave alone pass; CLK->Q_N rise: caught (faulted 9, tolerance 5, correct input 5.1 already outside) |
| left alone | CLK->Q rise: faulted 4.9 % | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 4.9, 0.8, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| left alone | CLK->Q rise: faulted 5.1 % (moved outside) | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 5.1, 0.8, 5, False)] | must fail | fail | 2 of 2 arcs that must catch it and 0 of 1 it must leave alone pass; CLK->Q rise: moved outside (faulted 5.1, tolerance 5, correct input 0.8) |
| correct input | CLK->Q rise: correct 4.9 % | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 4.9, 5, False)] | must pass | pass | 2 of 2 arcs that must catch it and 1 of 1 it must leave alone pass |
| correct input | CLK->Q rise: correct 5.1 % (already outside) | [(CLK->Q fall, 14.5, 0.7, 5, True), (CLK->Q_N rise, 9, 1.2, 5, True), (CLK->Q rise, 0.9, 5.1, 5, False)] | must fail | fail | 2 of 2 arcs that must catch it and 0 of 1 it must leave alone pass; CLK->Q rise: inside (faulted 0.9, tolerance 5, correct input 5.1 already outside) |
| all arcs | no arc must catch it | [(CLK->Q fall, 14.5, 0.7, 5, False), (CLK->Q_N rise, 9, 1.2, 5, False), (CLK->Q rise, 0.9, 0.8, 5, False)] | must fail | fail | no arc is expected to catch the fault |

## `sdf_check_value`: SDF check-value proof: an SDF timing-check value equals the Liberty's

Bar: |SDF - Liberty| <= half a step of the SDF's written decimals + 1e-6 (OpenSTA's 6-decimal output). Input: SDF value, Liberty value interpolated at the corner's slews, tolerance (SDF time units).

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| half a step + OpenSTA's rounding | +0.500 ps | 0.1205, 0.12, 0.000501 | must pass | pass | check: SDF 0.1205 vs Liberty 0.12 (+0.0005, tolerance 0.000501) |
| half a step + OpenSTA's rounding | -0.500 ps | 0.1195, 0.12, 0.000501 | must pass | pass | check: SDF 0.1195 vs Liberty 0.12 (-0.0005, tolerance 0.000501) |
| half a step + OpenSTA's rounding | +0.502 ps | 0.120502, 0.12, 0.000501 | must fail | fail | check: SDF 0.120502 vs Liberty 0.12 (+0.000502, tolerance 0.000501) |
| half a step + OpenSTA's rounding | -0.502 ps | 0.119498, 0.12, 0.000501 | must fail | fail | check: SDF 0.119498 vs Liberty 0.12 (-0.000502, tolerance 0.000501) |

## `step_worst`: transient-step study: delays against the finest step

Bar: worst |error| <= 0.5 % (spec.STEP_DELAY_PCT). Input: (settings and arc, signed error %) pairs.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| delay | +0.49 % | [(tran 20 ps, dfrbp_2 CLK->Q, 0.49), (tran 5 ps, inv_1 A->Y, 0.1)] | must pass | pass | worst delay: tran 20 ps, dfrbp_2 CLK->Q +0.49 %; 0 of 2 values over 0.5 % |
| delay | -0.49 % | [(tran 20 ps, dfrbp_2 CLK->Q, -0.49), (tran 5 ps, inv_1 A->Y, 0.1)] | must pass | pass | worst delay: tran 20 ps, dfrbp_2 CLK->Q -0.49 %; 0 of 2 values over 0.5 % |
| delay | +0.51 % | [(tran 20 ps, dfrbp_2 CLK->Q, 0.51), (tran 5 ps, inv_1 A->Y, 0.1)] | must fail | fail | worst delay: tran 20 ps, dfrbp_2 CLK->Q +0.51 %; 1 of 2 values over 0.5 % |
| delay | -0.51 % | [(tran 20 ps, dfrbp_2 CLK->Q, -0.51), (tran 5 ps, inv_1 A->Y, 0.1)] | must fail | fail | worst delay: tran 20 ps, dfrbp_2 CLK->Q -0.51 %; 1 of 2 values over 0.5 % |

## `corner_temperatures`: the default corners' temperatures against the measured slowest / fastest

Bar: stated = measured for every default corner (0 contradicted). Input: (corner, stated C, measured C) per corner.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| all corners | both confirmed | [(slow ss_0p81V_m40C, -40, -40), (fast ff_0p99V_125C, 125, 125)] | must pass | pass | 2 of 2 corners confirmed |
| slow | slow ss_0p81V_m40C measured 25 C | [(slow ss_0p81V_m40C, -40, 25), (fast ff_0p99V_125C, 125, 125)] | must fail | fail | 1 of 2 corners confirmed; slow ss_0p81V_m40C: stated -40 C, measured 25 C |
| slow | slow ss_0p81V_m40C stated and measured 25 C | [(slow ss_0p81V_m40C, 25, 25), (fast ff_0p99V_125C, 125, 125)] | must pass | pass | 2 of 2 corners confirmed |
| fast | fast ff_0p99V_125C measured 25 C | [(slow ss_0p81V_m40C, -40, -40), (fast ff_0p99V_125C, 125, 25)] | must fail | fail | 1 of 2 corners confirmed; fast ff_0p99V_125C: stated 125 C, measured 25 C |
| fast | fast ff_0p99V_125C stated and measured 25 C | [(slow ss_0p81V_m40C, -40, -40), (fast ff_0p99V_125C, 25, 25)] | must pass | pass | 2 of 2 corners confirmed |

## `speed`: speed bench: wall time on a cold cache (a report figure, never asserted in a test)

Bar: <= 120 s for one cell's delay tables (spec.DELAY_SPEED_S), <= 300 s for its checks (spec.CHECK_SPEED_S). Input: wall s, target s.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| delay tables | 119.9 s | 119.9, 120, delay tables | must pass | pass | delay tables: 119.9 s wall, target 120 s |
| delay tables | 120.1 s | 120.1, 120, delay tables | must fail | fail | delay tables: 120.1 s wall, target 120 s |
| checks | 299.9 s | 299.9, 300, checks | must pass | pass | checks: 299.9 s wall, target 300 s |
| checks | 300.1 s | 300.1, 300, checks | must fail | fail | checks: 300.1 s wall, target 300 s |

## `runs_per_point`: ngspice runs per searched timing-check point

Bar: median <= 10 (spec.CHECK_RUNS_MEDIAN). Input: runs per point.

| kind | case | input | expected | verdict | detail |
|---|---|---|---|---|---|
| median | median of [9, 10, 30] | [9, 10, 30] | must pass | pass | median 10 runs per point over 3 points, max 30 |
| median | median of [10, 11] | [10, 11] | must fail | fail | median 10.5 runs per point over 2 points, max 11 |
| median | median of [10, 10, 11, 11] | [10, 10, 11, 11] | must fail | fail | median 10.5 runs per point over 4 points, max 11 |
| median | median of [10, 10, 10, 11] | [10, 10, 10, 11] | must pass | pass | median 10 runs per point over 4 points, max 11 |

## One-item cases per check over several items

A check over several items (corners, pins, arcs, kinds, ...) must fail when a single item is just past its limit while the rest pass, for each side of the limit and each term of the verdict, and pass when that item is just inside. For the gates above these are the cases that move one item (the rest inside); for the checks that live in tests (comparisons with the specification, the tools' readings, the list of unmet figures), the tests marked `one_item` (`@pytest.mark.one_item(check, planted)`), each run by CI.

### `median_arc_types` (over arc types)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| arc type | edge | median +24.9 % | must pass | pass |
| arc type | edge | median +25.1 % | must fail | fail |
| arc type | edge | median -24.9 % | must pass | pass |
| arc type | edge | median -25.1 % | must fail | fail |

### `median_check_types` (over check types, and values near zero or not)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| check type | setup | median +24.9 % (+ a near-zero value) | must pass | pass |
| check type | setup | median +25.1 % (+ a near-zero value) | must fail | fail |
| check type | setup | median -24.9 % (+ a near-zero value) | must pass | pass |
| check type | setup | median -25.1 % (+ a near-zero value) | must fail | fail |
| near-zero split | setup | +100 % at shipped +49.9 ps (left out) | must pass | pass |
| near-zero split | setup | +100 % at shipped +50.0 ps (counted) | must fail | fail |
| near-zero split | setup | +100 % at shipped -49.9 ps (left out) | must pass | pass |
| near-zero split | setup | +100 % at shipped -50.0 ps (counted) | must fail | fail |

### `offgrid_worst` (over arcs x off-grid points)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| delay | inv_1 A->Y | +4.9 % | must pass | pass |
| delay | inv_1 A->Y | -4.9 % | must pass | pass |
| delay | inv_1 A->Y | +5.1 % | must fail | fail |
| delay | inv_1 A->Y | -5.1 % | must fail | fail |
| transition | inv_1 A->Y | +4.9 % | must pass | pass |
| transition | inv_1 A->Y | -4.9 % | must pass | pass |
| transition | inv_1 A->Y | +5.1 % | must fail | fail |
| transition | inv_1 A->Y | -5.1 % | must fail | fail |

### `offgrid_checks` (over check values: near zero (ps) or not (%), either sign)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| pessimistic, ps rule | near-a | near-a just inside (+3.85 ps) | must pass | pass |
| pessimistic, ps rule | near-a | near-a just past (+3.95 ps) | must fail | fail |
| optimistic, ps rule | near-a | near-a just inside (-3.85 ps) | must pass | pass |
| optimistic, ps rule | near-a | near-a just past (-3.95 ps) | must fail | fail |
| pessimistic, % rule | far-a | far-a just inside (+9.80 ps) | must pass | pass |
| pessimistic, % rule | far-a | far-a just past (+10.20 ps) | must fail | fail |
| optimistic, % rule | far-a | far-a just inside (-9.80 ps) | must pass | pass |
| optimistic, % rule | far-a | far-a just past (-10.20 ps) | must fail | fail |
| pessimistic, ps rule | near-b | near-b just inside (+3.85 ps) | must pass | pass |
| pessimistic, ps rule | near-b | near-b just past (+3.95 ps) | must fail | fail |
| optimistic, ps rule | near-b | near-b just inside (-3.85 ps) | must pass | pass |
| optimistic, ps rule | near-b | near-b just past (-3.95 ps) | must fail | fail |
| pessimistic, % rule | far-b | far-b just inside (+19.60 ps) | must pass | pass |
| pessimistic, % rule | far-b | far-b just past (+20.40 ps) | must fail | fail |
| optimistic, % rule | far-b | far-b just inside (-19.60 ps) | must pass | pass |
| optimistic, % rule | far-b | far-b just past (-20.40 ps) | must fail | fail |

### `paths_worst` (over paths)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| path | clock_gate_to_flop | +9.9 % | must pass | pass |
| path | clock_gate_to_flop | -9.9 % | must pass | pass |
| path | clock_gate_to_flop | +10.1 % | must fail | fail |
| path | clock_gate_to_flop | -10.1 % | must fail | fail |

### `chains_worst` (over chains)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| chain | dfrbp_chain20_dlhq | +2.99 % | must pass | pass |
| chain | dfrbp_chain20_dlhq | -2.99 % | must pass | pass |
| chain | dfrbp_chain20_dlhq | +3.01 % | must fail | fail |
| chain | dfrbp_chain20_dlhq | -3.01 % | must fail | fail |

### `chains_slow_optimistic` (over chains)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| optimistic | dlhq_chain18_sdfrbp | -0.99 % | must pass | pass |
| optimistic | dlhq_chain18_sdfrbp | -1.01 % | must fail | fail |
| pessimistic | dlhq_chain18_sdfrbp | +2.9 % | must pass | pass |

### `sdf_opensta` (over values: instances x arcs x triplet positions)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| one value of four | u2 SETUPHOLD setup @typ | +0.500 ps | must pass | pass |
| one value of four | u2 SETUPHOLD setup @typ | -0.500 ps | must pass | pass |
| one value of four | u2 SETUPHOLD setup @typ | +0.502 ps | must fail | fail |
| one value of four | u2 SETUPHOLD setup @typ | -0.502 ps | must fail | fail |

### `annotation_counts` (over kinds: IOPATH, SETUPHOLD, RECREM, WIDTH)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| IOPATH | IOPATH | IOPATH one more | must fail | fail |
| IOPATH | IOPATH | IOPATH one fewer | must fail | fail |
| IOPATH | IOPATH | IOPATH found only (+1) | must fail | fail |
| IOPATH | IOPATH | IOPATH expected only (-1) | must fail | fail |
| IOPATH | IOPATH | IOPATH one on both sides | must pass | pass |
| SETUPHOLD | SETUPHOLD | SETUPHOLD one more | must fail | fail |
| SETUPHOLD | SETUPHOLD | SETUPHOLD one fewer | must fail | fail |
| SETUPHOLD | SETUPHOLD | SETUPHOLD found only (+1) | must fail | fail |
| SETUPHOLD | SETUPHOLD | SETUPHOLD expected only (-1) | must fail | fail |
| SETUPHOLD | SETUPHOLD | SETUPHOLD one on both sides | must pass | pass |
| RECREM | RECREM | RECREM one more | must fail | fail |
| RECREM | RECREM | RECREM one fewer | must fail | fail |
| RECREM | RECREM | RECREM found only (+1) | must fail | fail |
| RECREM | RECREM | RECREM expected only (-1) | must fail | fail |
| RECREM | RECREM | RECREM one on both sides | must pass | pass |
| WIDTH | WIDTH | WIDTH one more | must fail | fail |
| WIDTH | WIDTH | WIDTH one fewer | must fail | fail |
| WIDTH | WIDTH | WIDTH found only (+1) | must fail | fail |
| WIDTH | WIDTH | WIDTH expected only (-1) | must fail | fail |
| WIDTH | WIDTH | WIDTH one on both sides | must pass | pass |

### `fault_suite` (over arcs, each caught or left alone)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| caught | CLK->Q fall | CLK->Q fall: faulted 5.1 % | must pass | pass |
| caught | CLK->Q fall | CLK->Q fall: faulted 4.9 % (not caught) | must fail | fail |
| correct input | CLK->Q fall | CLK->Q fall: correct 4.9 % | must pass | pass |
| correct input | CLK->Q fall | CLK->Q fall: correct 5.1 % (already outside) | must fail | fail |
| caught | CLK->Q_N rise | CLK->Q_N rise: faulted 5.1 % | must pass | pass |
| caught | CLK->Q_N rise | CLK->Q_N rise: faulted 4.9 % (not caught) | must fail | fail |
| correct input | CLK->Q_N rise | CLK->Q_N rise: correct 4.9 % | must pass | pass |
| correct input | CLK->Q_N rise | CLK->Q_N rise: correct 5.1 % (already outside) | must fail | fail |
| left alone | CLK->Q rise | CLK->Q rise: faulted 4.9 % | must pass | pass |
| left alone | CLK->Q rise | CLK->Q rise: faulted 5.1 % (moved outside) | must fail | fail |
| correct input | CLK->Q rise | CLK->Q rise: correct 4.9 % | must pass | pass |
| correct input | CLK->Q rise | CLK->Q rise: correct 5.1 % (already outside) | must fail | fail |

### `step_worst` (over settings x arcs)

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| delay | tran 20 ps, dfrbp_2 CLK->Q | +0.49 % | must pass | pass |
| delay | tran 20 ps, dfrbp_2 CLK->Q | -0.49 % | must pass | pass |
| delay | tran 20 ps, dfrbp_2 CLK->Q | +0.51 % | must fail | fail |
| delay | tran 20 ps, dfrbp_2 CLK->Q | -0.51 % | must fail | fail |

### `corner_temperatures` (over default corners (slow, fast))

| term / side | one item | case | expected | verdict |
|---|---|---|---|---|
| slow | slow ss_0p81V_m40C | slow ss_0p81V_m40C measured 25 C | must fail | fail |
| slow | slow ss_0p81V_m40C | slow ss_0p81V_m40C stated and measured 25 C | must pass | pass |
| fast | fast ff_0p99V_125C | fast ff_0p99V_125C measured 25 C | must fail | fail |
| fast | fast ff_0p99V_125C | fast ff_0p99V_125C stated and measured 25 C | must pass | pass |

### corner file against the corners' names

| planted | test |
|---|---|
| one corner of ten with VDD +-1 mV, temperature +-1 C, another process or role; a name that does not parse | `tests/test_spec.py::test_one_corner_off_its_name_is_named` |

### header thresholds and slew derate

| planted | test |
|---|---|
| one of the nine thresholds / derate of one shipped header, and of the written header, +1 / -1 | `tests/test_spec.py::test_one_threshold_or_the_derate_off_by_one_digit_is_named` |

### Liberty check over several libraries

| planted | test |
|---|---|
| one planted library beside a clean one: only its row fails | `tests/test_liberty_tools.py::test_the_check_over_two_libraries_fails_the_planted_one_alone` |

### list of unmet figures against the reports (check_list)

| planted | test |
|---|---|
| each figure of each reader missing its bar while unlisted (named alone); listed (clean) | `tests/test_unmet.py::test_an_unlisted_miss_of_every_figure_is_named_alone_and_its_listed_twin_is_clean` |
| each figure met but still listed | `tests/test_unmet.py::test_a_met_figure_still_listed_is_named_alone` |
| each figure's row naming another report | `tests/test_unmet.py::test_a_listed_row_naming_another_report_is_named_alone` |
| each value of each figure +-2e-9 off (named), +-0.5e-9 (clean) | `tests/test_unmet.py::test_a_listed_value_just_past_1e_9_is_named_alone_and_just_inside_is_clean` |
| one value of a figure left out of its row | `tests/test_unmet.py::test_a_listed_value_left_out_is_named_alone` |
| one row whose figure no reader gives | `tests/test_unmet.py::test_a_row_naming_a_report_no_reader_gives_is_named_alone` |
| one figure read twice | `tests/test_unmet.py::test_a_figure_read_twice_is_named_alone` |
| one value missing from its row's measured text | `tests/test_unmet.py::test_a_measured_text_missing_one_listed_value_is_named_alone` |

### OpenSTA read-back against the held pins (annotation_problems)

| planted | test |
|---|---|
| one held arc left out of the expected list while the others are in it: that arc is named unexplained and its kind's count differs | `tests/test_sdf_constraints.py::test_tied_reset_leaves_out_its_arcs_and_checks_and_the_audit_expects_it` |

### per-pin max_capacitance against its row of unmet figures

| planted | test |
|---|---|
| the listed value or the shipped value twice the tolerance off either way (refused), half the tolerance (agrees) | `tests/test_spec.py::test_a_listed_pin_value_just_past_agree_is_named` |

### per-pin max_transition / max_capacitance

| planted | test |
|---|---|
| one pin's max_transition, max_capacitance or load-axis end at one corner, just above / just below the shipped value | `tests/test_spec.py::test_one_pin_limit_off_by_one_digit_is_named` |

### planted-fault suite

| planted | test |
|---|---|
| one arc of a fault not caught (faulted 4.9 % inside 5 %), or one arc it must leave alone moved outside (5.1 %), or one correct input outside (5.1 %), the other arcs right | `tests/test_faults.py::test_one_arc_of_a_fault_decides_the_fault` |

### reference libraries

| planted | test |
|---|---|
| one delay value just inside / just past 1e-5 relative, each sign | `tests/test_reference_libraries.py::test_one_delay_value_just_past_fails` |
| one pin capacitance just inside / just past 0.5 %, each sign | `tests/test_reference_libraries.py::test_one_capacitance_just_past_fails` |
| one timing-check value just inside / just past 3.9 ps, each sign | `tests/test_reference_libraries.py::test_one_check_value_just_past_fails` |

### release

| planted | test |
|---|---|
| the list emptied by hand: the figures and catalogue checks refuse, naming one figure and one row; one named proof removed: the catalogue check refuses naming that item alone | `tests/test_catalogue.py::test_the_release_checks_each_refuse_on_their_own` |

### SDC of the Liberty check script

| planted | test |
|---|---|
| the clock period, input or output delay +1 / -1 in the last digit | `tests/test_spec.py::test_one_liberty_check_sdc_value_off_by_one_digit_is_named` |
| one SDC line added, written twice or missing | `tests/test_spec.py::test_an_sdc_line_added_to_or_missing_from_the_liberty_check_script_is_named` |

### SDC of the path and SDF scripts

| planted | test |
|---|---|
| one clock slew, port load, prelude period or slew, SDF driver or load, or a derate, moved alone | `tests/test_spec.py::test_one_path_or_sdf_sdc_value_off_is_named` |

### SDF annotation audit

| planted | test |
|---|---|
| one entry of one instance deleted, added, moved to another COND or edge, or split: missing / extra counted apart | `tests/test_sdf_writer.py::test_audit_catches_altered_entries` |

### SDF check-value proof

| planted | test |
|---|---|
| one value of one SETUPHOLD triplet moved by one written step (+1 ps, -1 ps) while every other value stays | `tests/test_sdf_writer.py::test_check_values_equal_the_liberty_and_a_changed_value_is_caught` |

### SDF IOPATH value proof

| planted | test |
|---|---|
| one number (one corner of one transition of one arc) moved by one written step, up and down, in the 1ns SDF: it alone fails, the other corners and arcs pass | `tests/test_faults.py::test_iopath_value_proof_one_corner_of_one_arc_moved` |

### shipped operating_conditions against the corner file

| planted | test |
|---|---|
| one voltage or temperature (operating_conditions, nom_voltage, nom_temperature) of one shipped header, last digit +1 / -1 | `tests/test_spec.py::test_one_shipped_operating_value_off_by_one_digit_is_named` |
| one header's group named after another corner | `tests/test_spec.py::test_a_shipped_operating_conditions_group_of_another_corner_is_named` |

### the SDF against OpenSTA (sdf_opensta)

| planted | test |
|---|---|
| the design's SDF with one scan flop's CLK -> Q rise at MAX one step up, every other value as written: only that value fails | `tests/test_sdf_design.py::test_one_value_one_step_off_at_one_corner_is_caught` |
| one IOPATH value of one instance changed (MIN and MAX swapped, TYP doubled, MAX one step up) while every other value equals OpenSTA's: only that entry fails | `tests/test_sdf_reference.py::test_a_changed_iopath_value_is_caught_on_its_own_entry` |
| rise and fall swapped on one IOPATH, or one WIDTH value one step down at MIN, the rest equal: only that entry and position fail | `tests/test_sdf_reference.py::test_rise_and_fall_swapped_and_a_check_value_changed_are_caught` |

### timescale rules over every compiled module

| planted | test |
|---|---|
| one of four modules (testbench, netlist, two cell models) one step off in unit or precision, finer or coarser, while the rest are right | `tests/test_sdf_timescale.py::test_one_module_off_among_several` |

### validation, timing-check section

| planted | test |
|---|---|
| one of four values just inside / just past the rule, pessimistic and optimistic, ps (near zero) and % terms | `tests/test_validate_checks.py::test_section_one_value_past_the_rule_while_the_rest_pass` |

### Yosys reading a written library

| planted | test |
|---|---|
| one cell's next_state made to warn (counter and latch mappings name it); one unclosed parenthesis (the count reported) | `tests/test_liberty_tools.py::test_yosys_check_sees_a_warning` |

## Figures not yet met

The list as CI prints it (`osprey_latch.unmet.render()`, from `UNMET.toml`):

== Figures not yet met (UNMET.toml): 30 ==

| id | figure | bar | measured now | shown in | re-measure with | issue |
|---|---|---|---|---|---|---|
| checks-offgrid-tt_0p90V_25C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, tt_0p90V_25C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 29 of 300 over the rule (17 pessimistic, 12 optimistic); worst 12.60 % / 9.09 ps near zero | reports/validation_tt_0p90V_25C.md | `osprey-latch validate --corners tt_0p90V_25C --parts constraints` | 18 |
| checks-offgrid-ff_0p99V_125C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, ff_0p99V_125C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 16 of 300 over the rule (12 pessimistic, 4 optimistic); worst 19.09 % / 5.82 ps near zero | reports/validation_ff_0p99V_125C.md | `osprey-latch validate --corners ff_0p99V_125C --parts constraints` | 18 |
| checks-offgrid-ss_0p81V_m40C | timing checks of the written Liberty (through OpenSTA) against direct searches at off-grid points, ss_0p81V_m40C | every value within the rule: \|error\| <= 5 % where \|direct\| >= 78 ps, <= 3.9 ps near zero; none optimistic | 15 of 300 over the rule (8 pessimistic, 7 optimistic); worst 9.74 % / 36.64 ps near zero | reports/validation_ss_0p81V_m40C.md | `osprey-latch validate --corners ss_0p81V_m40C --parts constraints` | 18 |
| check-grid-study-tt_0p90V_25C | off-grid timing checks of sg13g2_dfrbp_2 and sg13g2_dlhq_1 on the product's 6x6 / 6 check grid, tt_0p90V_25C (grid study) | every value within the off-grid rule (5 % / 3.9 ps near zero) | 3 of 56 over the rule on the 6x6 / 6 grid (4x4 / 4: 15 of 56) | reports/check_grid_study.md | `osprey-latch check-grid-study --cells sg13g2_dfrbp_2,sg13g2_dlhq_1 --corners tt_0p90V_25C` | 18 |
| check-grid-study-ss_0p81V_m40C | off-grid timing checks of sg13g2_sdfbbp_1 and sg13g2_slgcp_1 on the product's 6x6 / 6 check grid, ss_0p81V_m40C (grid study; also the 8x8 / 8 study grid) | every value within the off-grid rule (5 % / 3.9 ps near zero) | 7 of 120 over the rule on the 6x6 / 6 grid; 3 of 120 on the 8x8 / 8 study grid | reports/check_grid_study_refined_dense.md | `osprey-latch check-grid-study --cells sg13g2_sdfbbp_1,sg13g2_slgcp_1 --corners ss_0p81V_m40C --coarse refined --fine dense` | 18 |
| chains-slow-optimistic-ss_0p81V_m40C | long mixed chains at the slow corner ss_0p81V_m40C: how early OpenSTA's arrival is against one transistor-level netlist | none more than 1 % optimistic (spec.CHAIN_SLOW_OPTIMISTIC_PCT) | most optimistic -1.17 % (dfrbp_chain20_dlhq, rise end, both clock slews); 2 of 12 more than 1 % early, the rest -0.16 .. +1.47 %. Pin capacitances are stage-matched over a driver population (osprey_latch/measure/pincap.py; before: charge capacitance, -2.72 %). What is left: a stage after a slow, heavily loaded net (o21ai_1 or xor2_1 with fanout 3, 0.44-0.50 ns slews) runs 6-25 % slower in SPICE than its table, one number of slew carrying no waveform tail; and the population's composition moves every ss chain by 1-2 % (measured: all ten combinational cells as drivers -1.3 to -1.9 %; fanout-16 input slews added, in an earlier form of the model, -2.1 to -2.4 %) | reports/paths.md | `osprey-latch paths-report` | - |
| max-capacitance-sg13g2_dfrbp_2 | sg13g2_dfrbp_2 Q and Q_N: load axis and max_capacitance of the written Liberty | max_capacitance equal to the kit's shipped per-pin value (0.6 pF), the pin's load axis reaching it | 0.3 pF on Q and Q_N against the kit's 0.6 pF (every output uses the header's 7x7 load axis, which ends at 0.3 pF) | tests/test_spec.py::test_max_capacitance_per_pin | `.venv/bin/python -m pytest tests/test_spec.py -k max_capacitance` | 18 |
| capacitance-independent | input pin capacitance of the written Liberty against an ngspice measurement by a method different from the product's, in decks written for the test that share no code with the product, every pin (tests/test_pincap.py repeats the product's own method for one member of two pins only) | within the off-grid bar (5 %) of a deck in tests/cases/ that shares no code with the product | none yet | - | `(to be built: independent reference decks)` | 16 |
| verilog-playback | the generated Verilog simulation models played back against the kit's transistor netlists | no output difference at any cycle's sample point, every cell, every state transition its function allows | none yet | - | `(to be built: models played back against the transistor netlists)` | 22 |
| chain-model-ss_0p81V_m40C | the product's stage model (ramp-written: ramp in, the written pin capacitances as loads) predicting a 12-gate fanout-1 chain stage by stage with exact decks (no table interpolation), ss_0p81V_m40C (chain model study) | worst \|chain error\| <= 3 % (spec.CHAIN_WORST_PCT) | 3.07 % (fall at node 0, the prediction early; rise -0.27 %) | reports/chain_models.md | `osprey-latch chain-model-study` | - |
| chain-model-slow-optimistic-ss_0p81V_m40C | the product's stage model predicting the 12-gate chain at the slow corner ss_0p81V_m40C: how early the prediction is (chain model study) | none more than 1 % optimistic (spec.CHAIN_SLOW_OPTIMISTIC_PCT) | 3.07 % early (fall at node 0) | reports/chain_models.md | `osprey-latch chain-model-study` | - |
| cost-bench-cpu | INV+DFF benchmark (inv_1 + dfrbp_2, typ_1p20V_25C, the product's grids, empty cache, 4 workers): CPU seconds of the whole process tree | <= 300 CPU-s (spec.COST_BENCH_MAX_CPU_S) | 379 CPU-s against 417 before the cost work (201f52a; the same machine, command and report run); 217 CPU-s of it the timing-check searches, whose probes cost what they did: a cheaper probe needs a step study of the constraint decks' tolerances, fewer probes better seeds (measured at tt: edge seeds 18-24 ps off, corner seeds about 430 ps) | reports/cost.md | `osprey-latch cost-report --parts bench --cpus 0-3 (the report: osprey-latch cost-report --cpus 0-3 --gate-cost <a CI run's build/gate/cost.json>)` | 32 |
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
| ci-capacitance-fast-slow | the written pin capacitance (stage-matched search, osprey_latch/measure/pincap.py) run by CI at the fast and slow default corners | CI runs every written method at every default corner it writes a library for | none yet | - | `(CI runs it at tt_0p90V_25C and typ_1p20V_25C on the gate's 11 cells; the SDF cases' libraries at ff_0p99V_125C / ss_0p81V_m40C carry the charge capacitance since issue 32, and make all runs the written method at every default corner)` | 32 |
