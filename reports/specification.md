# The osprey-latch specification, item by item

Made by `osprey-latch spec-report` from `CATALOGUE.toml` (each item in the project's words, its proof) and `UNMET.toml` (the list of figures not yet met, which CI prints at the start and end of every run).

41 items: **30 met** (proved by the tests and lines named), **6 partly met** (built, with figures or parts not yet met) and **5 not built**.  The 11 items not yet met stand as **30 rows** of `UNMET.toml`; the list holds 30 rows, each named by one item.

| item | what it asks, in the project's words | status | proof | rows of the list (issue) |
|---|---|---|---|---|
| 1.1 | The first ring of seven state-holding cells (lgcp_1, slgcp_1, dlhq_1, dllrq_1, sdfrbp_1, sdfbbp_1, dfrbp_2), each description confirmed against the kit's cell list and .subckt pin order, characterised into every default corner's library. | met | `tests/test_foundation_kit.py::test_seven_cells_match_kit`<br>`tests/test_foundation_kit.py::test_wrong_pin_order_refused`<br>`reports/foundation.md`: \| sg13g2_sdfbbp_1 (target) \| ff \| Q Q_N CLK D RESET_B SCD SCE SET_B \| 8 \|<br>`reports/liberty.md`: \| `osprey_latch_ss_0p81V_m40C.lib` \| 17 \| 109 \| 0; 0 \| 0 \| | - |
| 1.2 | The second ring's enable flops: the kit has no cell with an enable pin and a clock; the README says so, with the search that found it. | not built | - | `enable-flop-answer` (20) |
| 1.3 | The second ring's drive and output variants, each characterised and validated as the first ring is: dfrbp_1, dfrbpq_1, dfrbpq_2, sdfrbp_2, sdfrbpq_1, sdfrbpq_2, dlhr_1, dlhrq_1, dllr_1. | not built | - | `second-ring-sg13g2_dfrbp_1` (20)<br>`second-ring-sg13g2_dfrbpq_1` (20)<br>`second-ring-sg13g2_dfrbpq_2` (20)<br>`second-ring-sg13g2_sdfrbp_2` (20)<br>`second-ring-sg13g2_sdfrbpq_1` (20)<br>`second-ring-sg13g2_sdfrbpq_2` (20)<br>`second-ring-sg13g2_dlhr_1` (20)<br>`second-ring-sg13g2_dlhrq_1` (20)<br>`second-ring-sg13g2_dllr_1` (20) |
| 1.4 | A combinational set at the same corners (inv, buf, nand2, nor2, and2, or2, xor2, xnor2, a21oi, o21ai), so that designs map onto the libraries and paths time through them. | met | `tests/test_gate.py::test_counter_maps_onto_the_written_library_with_dfrbp_2`<br>`tests/test_gate.py::test_long_chain_within_3_percent_at_tt`<br>`reports/foundation.md`: \| sg13g2_nand2_1 \| combinational \| Y A B \| 2 \| | - |
| 2.1 | The new corners ff_0p99V_125C (fast), tt_0p90V_25C (typical) and ss_0p81V_m40C (slow), set through cornerMOSlv's sections with supply and temperature named in the corner file; the slowest and fastest temperature at each supply measured, not assumed. | met | `tests/test_foundation_kit.py::test_corner_file_defaults`<br>`tests/test_spec.py::test_every_corner_is_what_its_name_says`<br>`tests/test_spec.py::test_default_corners_are_the_specifications`<br>`reports/corners.md`: - slow corner `ss_0p81V_m40C` at -40 C: measurement says the slowest temperature at mos_ss 0.81 V is -40 C — **confirmed** | - |
| 2.2 | A hot corner, ss_0p81V_125C by default, written and validated as the other corners are. | not built | - | `hot-corner-ss_0p81V_125C` (20) |
| 2.3 | A temperature outside -40..125 C is flagged as extrapolated in five places: the Liberty, the SDF header comment, the run log, every report naming the corner, and the command's summary line. | partly met | `tests/test_foundation_kit.py::test_extrapolated_corner_flagged`<br>`tests/test_liberty_writer.py::test_extrapolated_corner_says_so`<br>`tests/test_sdf_writer.py::test_extrapolated_corner_is_named_and_bad_input_is_refused` | `extrapolated-run-log` (20)<br>`extrapolated-reports` (20)<br>`extrapolated-summary-line` (20) |
| 2.4 | The kit's shipped corner typ_1p20V_25C re-characterised with the project's own runs, to compare with the kit's tables. | met | `tests/test_gate.py::test_shipped_corner_median_per_arc_type`<br>`tests/test_spec.py::test_shipped_corners_match_the_shipped_operating_conditions`<br>`reports/shipped_typ_1p20V_25C.md`: Made by `osprey-latch compare-shipped --corners typ_1p20V_25C`. Corner: typ_1p20V_25C (mos_tt, 1.2 V, 25 C, typ). | - |
| 3.1 | ngspice 45 deck templates with PDK=ihp-sg13g2 and the kit's .spiceinit; thresholds, slew derate, units and index grids read from the shipped Liberty headers, and the written headers equal to them. | met | `tests/test_foundation_kit.py::test_header_facts_from_shipped_libraries`<br>`tests/test_spec.py::test_thresholds_and_derate_against_every_shipped_header`<br>`tests/test_spec.py::test_written_library_header_equals_the_shipped_one`<br>`tests/test_foundation_spice.py::test_ramp_slew_equals_grid`<br>`reports/foundation.md`: - slew thresholds: 20-80 % rise, 20-80 % fall; slew_derate_from_library 1 | - |
| 3.2 | A joblib pool whose cache key hashes the rendered deck, every model file the deck pulls in and the simulator (ngspice's version and its shared library): any change re-runs the deck. | met | `tests/test_foundation_spice.py::test_cache_hit_and_reruns`<br>`tests/test_foundation_spice.py::test_model_file_change_reruns`<br>`tests/test_foundation_spice.py::test_failed_deck_raises_and_is_not_cached`<br>`tests/test_foundation_spice.py::test_concurrent_runs_equal_serial_runs` | - |
| 4.1 | Setup and hold by a root search with a stated pushout criterion: D, SCD and SCE against CLK; GATE against the clock gate's clock; D against the latch's closing edge. | met | `tests/test_constraints.py::test_search_converges_to_known_root`<br>`tests/test_constraints.py::test_direct_run_inside_passes_outside_fails`<br>`tests/test_gate.py::test_shipped_corner_checks_median_per_check_type`<br>`tests/test_liberty_writer.py::test_check_sense`<br>`reports/constraints_typ_1p20V_25C.md`: - **Pushout criterion, X = 10 %.**<br>`reports/constraints_typ_1p20V_25C.md`: \| setup \| 343 \| 5.2 \| | - |
| 4.2 | Recovery and removal on every asynchronous reset and set. | met | `tests/test_liberty_writer.py::test_constraint_groups_written_when_present`<br>`tests/test_gate.py::test_shipped_corner_checks_median_per_check_type`<br>`reports/constraints_typ_1p20V_25C.md`: \| recovery \| 66 \| 6.7 \| | - |
| 4.3 | Minimum pulse width on the clock and the reset. | met | `tests/test_liberty_writer.py::test_constraint_groups_written_when_present`<br>`tests/test_gate.py::test_shipped_corner_checks_median_per_check_type`<br>`reports/constraints_typ_1p20V_25C.md`: \| mpw \| 16 \| 9.6 \| | - |
| 5.1 | Latch groups with transparent D->Q arcs and setup / hold on the closing edge. | met | `tests/test_liberty_writer.py::test_latch_groups`<br>`tests/test_liberty_tools.py::test_latches_map_onto_dlhq_and_dllrq`<br>`samples/tt_0p90V_25C_sg13g2_dlhq_1.lib`: latch (IQ, IQN) { | - |
| 5.2 | clock_gating_integrated_cell with its statetable and enable checks. | met | `tests/test_liberty_writer.py::test_clock_gate` | - |
| 5.3 | test_cell with the scan pins marked. | met | `tests/test_liberty_writer.py::test_ff_test_cell_and_scan_marks` | - |
| 5.4 | when, related_pin, timing_type, timing_sense and pg_pin written on every arc and pin. | met | `tests/test_liberty_writer.py::test_every_description_arc_written_once`<br>`tests/test_liberty_writer.py::test_pg_pins_and_related_power_on_every_signal_pin`<br>`tests/test_liberty_writer.py::test_sdf_cond_verbatim_from_description`<br>`tests/test_liberty_writer.py::test_refuses_flipped_sense` | - |
| 5.5 | Liberty written one fragment per cell and corner, merged by make (parsed, not pasted), only what changed rebuilt. | met | `tests/test_liberty_tools.py::test_make_lib_rebuilds_only_changed_fragments`<br>`tests/test_liberty_writer.py::test_merge_keeps_every_cell_group`<br>`tests/test_liberty_writer.py::test_merge_refuses_other_corner_and_duplicates` | - |
| 6.1 | The fast, typical and slow new corners merged into (MIN:TYP:MAX) triplets. | met | `tests/test_sdf_writer.py::test_triplets_are_fast_typ_slow`<br>`tests/test_sdf_counter.py::test_ci_case_is_the_samples_design_at_the_default_corners`<br>`tests/test_sdf_design.py::test_design_sdf_equals_opensta_on_a_sample_at_every_corner`<br>`tests/test_sdf_constraints.py::test_the_sdc_sets_the_slews_and_without_one_the_defaults_are_stated`<br>`tests/test_sdf_design.py::test_a_library_for_the_wrong_corner_is_refused`<br>`reports/sdf_audit.md`: PROCESS "ff_0p99V_125C:tt_0p90V_25C:ss_0p81V_m40C"<br>`reports/user_design.md`: \| ss_0p81V_m40C (max) \| 54 \| 280 \| 460 \| 0.499 \|<br>`reports/user_design.md`: SDF against OpenSTA: worst 0.499 steps over 1380 values (bar 0.501 steps); audit: missing 0, extra 0, other 0, unannotated not explained by a held pin 0; wrong-corner libraries refused 3 of 3. | - |
| 6.2 | The SDF header: SDFVERSION, DESIGN, PROCESS, VOLTAGE, TEMPERATURE, DIVIDER, TIMESCALE. | met | `tests/test_sdf_writer.py::test_header_and_structure`<br>`tests/test_sdf_counter.py::test_sample_header_names_the_default_corners` | - |
| 6.3 | Delays written as IOPATH, checks as SETUPHOLD, RECREM and WIDTH. | met | `tests/test_sdf_writer.py::test_audit_and_opensta_accept_the_written_sdf`<br>`tests/test_sdf_counter.py::test_counter_sdf_on_the_ci_libraries_passes_the_full_audit`<br>`reports/sdf_audit.md`: \| **all** \| \| IOPATH 50/50, SETUPHOLD 8/8, RECREM 4/4, WIDTH 12/12 \| 74 \| 0 \| 74 \| \|<br>`reports/user_design.md`: \| **all** \| \| IOPATH 188/188, SETUPHOLD 42/42, RECREM 8/8, WIDTH 42/42 \| 280 \| 40 \| 280 \| \| | - |
| 7.1 | Time-borrowing reports through OpenSTA on a latch pipeline, per latch (borrow, allowance, slack), with the minimum period, proved against a transistor-level run of the same pipeline. | not built | - | `time-borrowing-report` (19)<br>`time-borrowing-spice` (19) |
| 8.1 | The re-characterised shipped corner against the kit's tables: median \|error\| per arc type and per check type within 25 % from plain netlists (within 10 % from extracted ones), with a histogram per arc type. | partly met | `tests/test_gate.py::test_shipped_corner_median_per_arc_type`<br>`tests/test_gate.py::test_shipped_corner_checks_median_per_check_type`<br>`reports/shipped_typ_1p20V_25C.md`: \| capacitance \| 88 \| 16.0 \| 29.8 \| +52.3 \| +9.8 \| pass \|<br>`reports/shipped_typ_1p20V_25C.md`: ![transition](shipped_typ_1p20V_25C_transition.png) | `shipped-median-extracted` (21) |
| 8.2 | The new corners against direct ngspice runs off the grid: worst \|error\| within 5 % on every entry type (delay, transition, capacitance, each check kind); a check value near zero within an absolute bound in ps with its measured reason. | partly met | `tests/test_gate.py::test_offgrid_delays_and_transitions_within_5_percent`<br>`tests/test_validate_checks.py::test_rule_near_zero_and_relative`<br>`reports/validation_ss_0p81V_m40C.md`: Worst \|error\|: delays **1.68 %**, transitions **3.04 %** over 1552 values — within the 5 % bar. | `checks-offgrid-tt_0p90V_25C` (18)<br>`checks-offgrid-ff_0p99V_125C` (18)<br>`checks-offgrid-ss_0p81V_m40C` (18)<br>`check-grid-study-tt_0p90V_25C` (18)<br>`check-grid-study-ss_0p81V_m40C` (18)<br>`max-capacitance-sg13g2_dfrbp_2` (18)<br>`capacitance-independent` (16) |
| 8.3 | Whole timed paths against one transistor-level netlist, worst \|error\| within 10 %; long mixed chains between state elements within the project's 3 % (and at the slow corner none more than 1 % optimistic). | partly met | `tests/test_gate.py::test_whole_paths_within_10_percent`<br>`tests/test_gate.py::test_long_chain_within_3_percent_at_tt`<br>`reports/validation_tt_0p90V_25C.md`: Worst \|error\| over whole paths: **1.00 %** — within the 10 % bar. | `chains-slow-optimistic-ss_0p81V_m40C`<br>`chain-model-ss_0p81V_m40C`<br>`chain-model-slow-optimistic-ss_0p81V_m40C` |
| 8.4 | An annotation audit counts every IOPATH and check of the SDF against the Liberty arcs, and OpenSTA's read_sdf annotates them all (report_annotated_delay, report_annotated_check). | met | `tests/test_sdf_counter.py::test_counter_sdf_on_the_ci_libraries_passes_the_full_audit`<br>`tests/test_sdf_writer.py::test_audit_catches_altered_entries`<br>`tests/test_sdf_design.py::test_design_sdf_from_its_sdc_passes_the_full_audit`<br>`tests/test_sdf_constraints.py::test_tied_reset_leaves_out_its_arcs_and_checks_and_the_audit_expects_it`<br>`tests/test_sdf_constraints.py::test_sdf_audit_command_with_the_sdc_passes_and_counts_the_held`<br>`reports/sdf_audit.md`: Missing: 0; extra: 0; other problems: 0.<br>`reports/sdf_audit.md`: Unannotated arcs listed: 0; warnings/errors printed: 0.<br>`reports/user_design.md`: Warnings/errors printed: 0; unannotated arcs listed 36, all explained by a held pin: yes. | - |
| 8.5 | The documented example (SDF back-annotation guide, example cell entry): IOPATH A Y (95:112:148) (88:105:139) selected at MAXIMUM yields 148 and 139. | met | `tests/test_sdf_doc_example.py::test_min_typ_max_select_the_documented_values`<br>`reports/sdf_audit.md`: \| max \| 148 \| 148.000 \| 139 \| 139.000 \| equal \| | - |
| 8.6 | A counter mapped by Yosys, simulated in Icarus with -gspecify and -T min, typ and max: the measured edge equals the selected triplet value. | met | `tests/test_sdf_counter.py::test_icarus_min_typ_max_equal_the_triplet_of_the_probed_flop`<br>`reports/sdf_audit.md`: \| max \| 1.349 \| 1.349 \| 1.218 \| 1.218 \| equal \| | - |
| 8.7 | A testbench timescale coarser than the SDF's TIMESCALE resolution is refused. | met | `tests/test_sdf_timescale.py::test_refuses_testbench_coarser_than_sdf`<br>`tests/test_sdf_timescale.py::test_cli_exits_non_zero_with_message`<br>`reports/sdf_audit.md`: - counter4 SDF with a testbench at `timescale 1ns/1ns: **refused** | - |
| 8.8 | Timing-check values are proved by parsing (each recomputed from its corner's Liberty table at the instance's slews), never by Icarus. | met | `tests/test_sdf_writer.py::test_check_values_equal_the_liberty_and_a_changed_value_is_caught`<br>`reports/sdf_audit.md`: ## Timing-check values, proved by parsing (Icarus ignores checks) | - |
| 8.9 | Planted faults, each caught on its own arc: (a) SDF MIN and MAX swapped; (b) rise and fall swapped on dfrbp_2 CLK->Q; (c) TIMESCALE 1ns over values in ps; (d) SCE given the wrong sense; (e) the latch's Q-driving pull-down length doubled. | met | `tests/test_faults.py::test_fault1_min_max_swap_caught_on_every_arc_where_fast_differs_from_slow`<br>`tests/test_faults.py::test_fault2_sdf_rise_fall_swap_caught_on_clk_q_only`<br>`tests/test_faults.py::test_fault3_timescale_1ns_over_ps_is_caught_by_values_and_in_icarus`<br>`tests/test_faults.py::test_fault5_wrong_sce_polarity_is_refused_by_the_level_checks`<br>`tests/test_faults.py::test_fault6_latch_q_pull_down_doubled_caught_on_q_fall_only`<br>`reports/faults.md`: \| 1. MIN and MAX swapped in every SDF IOPATH triplet \| | - |
| 9.1 | CI runs ngspice on a fixed sample of cells and writes the models afresh. | partly met | `tests/test_gate.py::test_sta_and_yosys_read_the_written_library`<br>`tests/test_sdf_counter.py::test_counter_sdf_on_the_ci_libraries_passes_the_full_audit`<br>`tests/test_reference_libraries.py::test_gate_library_equals_its_reference_entry_by_entry` | `ci-capacitance-fast-slow` (32) |
| 9.2 | OpenSTA reads every Liberty and SDF file written with no error or warning (the project writes no SPEF). | met | `tests/test_gate.py::test_sta_and_yosys_read_the_written_library`<br>`tests/test_liberty_tools.py::test_sta_check_sees_a_warning`<br>`tests/test_sdf_writer.py::test_audit_and_opensta_accept_the_written_sdf`<br>`reports/liberty.md`: \| `osprey_latch_tt_0p90V_25C.lib` \| 17 \| 109 \| 0; 0 \| 0 \| | - |
| 9.3 | Yosys maps a small design onto each library written. | met | `tests/test_gate.py::test_counter_maps_onto_the_written_library_with_dfrbp_2`<br>`tests/test_liberty_tools.py::test_counter_maps_onto_dfrbp_2`<br>`tests/test_liberty_tools.py::test_yosys_check_sees_a_warning` | - |
| 9.4 | The models neither tool reads (the Verilog simulation models) are played back in ngspice against the transistor netlists. | not built | - | `verilog-playback` (22) |
| 9.5 | The bars of 8.1 to 8.3 hold on the CI sample; a wider bound needs a measured reason. | met | `tests/test_gate.py::test_shipped_corner_median_per_arc_type`<br>`tests/test_gate.py::test_offgrid_delays_and_transitions_within_5_percent`<br>`tests/test_gate.py::test_whole_paths_within_10_percent`<br>`tests/test_gates.py::test_the_cases_sit_just_beside_the_bars_of_spec` | - |
| 9.6 | Planted faults caught by a value outside its tolerance on their own arc, not by a simulator error: (a) rise and fall swapped where they differ by more than the tolerance; (b) a unit off by 1000; (c) a wrong timing sense; (d) one transistor's length doubled. | met | `tests/test_faults.py::test_fault2_liberty_rise_fall_swap_fails_the_direct_comparison`<br>`tests/test_faults.py::test_fault4_liberty_unit_off_by_1000_is_caught_on_clk_q`<br>`tests/test_faults.py::test_fault5_wrong_sce_polarity_is_refused_by_the_level_checks`<br>`tests/test_delay.py::test_wrong_sense_is_refused`<br>`tests/test_faults.py::test_fault7_flop_q_pull_down_doubled_caught_on_q_fall_arcs` | - |
| 9.7 | CI ends within 60 minutes on 2 cores, from a fresh clone (the project's target: 20 minutes, with the INV+DFF benchmark's cost bars, reports/cost.md). | partly met | `tests/test_unmet.py::test_ci_time_is_a_figure`<br>`README.md`: CI time on 2 cores from a fresh clone, `HOME` empty:<br>`reports/cost.md`: ## INV+DFF benchmark | `cost-bench-cpu` (32) |
| 10.1 | Test inputs the project writes itself live in tests/cases/; files taken from elsewhere in tests/fixtures/, each with its origin. | met | `tests/test_catalogue.py::test_every_fixture_states_its_origin` | - |
| 10.2 | The libraries are numpy, scipy, pandas, joblib, jinja2, liberty-parser, matplotlib and pytest (any other said in the README with its reason). | met | `tests/test_catalogue.py::test_dependencies_are_the_named_libraries` | - |
| 10.3 | Out of scope, and kept out: a copied or lightly edited shipped Liberty, other processes and kits, commercial simulators, a general simulator or place-and-route tool as the product, committed waveforms or bulk results, web dashboards and servers. | met | `tests/test_nokit.py::test_nokit_pdk_refused`<br>`tests/test_liberty_writer.py::test_values_written_as_measured`<br>`tests/test_catalogue.py::test_no_waveform_or_bulk_result_is_committed` | - |
