# Validation at `ss_0p81V_m40C`

Made by `osprey-latch validate --corners ss_0p81V_m40C`. Corner: ss_0p81V_m40C (mos_ss, 0.81 V, -40 C, slow). Library: `osprey_latch_ss_0p81V_m40C.lib`. Liberty values are what OpenSTA computes from it (`report_dcalc`, `report_checks`): this project does not interpolate its own tables for the reference.

## Delays and transitions at off-grid points

Worst |error|: delays **1.68 %**, transitions **3.04 %** over 1552 values — within the 5 % bar.

Points per arc and output: 8 (seeded, log-uniform inside the 7x7 grid, at least 3 % from every grid line). Bar: worst |error| <= 5 %. Error = (OpenSTA from Liberty - ngspice) / ngspice.

| cell | arc | output | kind | values | median abs % | worst % | at slew / load |
|---|---|---|---|---:|---:|---:|---|
| sg13g2_a21oi_1 | A1.combinational.any | Y | delay | 16 | 0.02 | +0.52 | 0.04132 ns / 0.04747 pF |
| sg13g2_a21oi_1 | A1.combinational.any | Y | transition | 16 | 0.01 | +0.65 | 0.76874 ns / 0.016093 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | delay | 16 | 0.04 | -0.57 | 2.10253 ns / 0.011409 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | transition | 16 | 0.02 | +1.66 | 2.10253 ns / 0.011409 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.03 | -1.46 | 1.54856 ns / 0.016505 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.02 | +2.67 | 0.48112 ns / 0.001309 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.01 | -0.73 | 0.72377 ns / 0.006955 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 0.01 | +2.32 | 0.2078 ns / 0.002592 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | delay | 16 | 0.03 | -1.10 | 0.90707 ns / 0.003812 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | transition | 16 | 0.02 | -0.76 | 1.38368 ns / 0.002696 pF |
| sg13g2_and2_1 | A.combinational.any | X | delay | 16 | 0.04 | -0.51 | 2.24876 ns / 0.003121 pF |
| sg13g2_and2_1 | A.combinational.any | X | transition | 16 | 0.04 | +0.36 | 2.24876 ns / 0.003121 pF |
| sg13g2_and2_1 | B.combinational.any | X | delay | 16 | 0.15 | -0.96 | 1.73993 ns / 0.003008 pF |
| sg13g2_and2_1 | B.combinational.any | X | transition | 16 | 0.04 | +0.21 | 1.73993 ns / 0.003008 pF |
| sg13g2_buf_1 | A.combinational.any | X | delay | 16 | 0.01 | -0.80 | 2.05318 ns / 0.0014 pF |
| sg13g2_buf_1 | A.combinational.any | X | transition | 16 | 0.01 | +0.72 | 1.10162 ns / 0.009701 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | delay | 16 | 0.03 | -0.41 | 2.19292 ns / 0.00238 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | transition | 16 | 0.04 | +0.57 | 2.19292 ns / 0.00238 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | delay | 16 | 0.11 | -0.48 | 2.19292 ns / 0.00238 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | transition | 16 | 0.14 | -0.33 | 0.19927 ns / 0.020832 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | delay | 8 | 0.01 | -0.04 | 0.7251 ns / 0.001763 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | transition | 8 | 0.06 | +0.20 | 0.34632 ns / 0.016419 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | delay | 8 | 0.03 | -0.17 | 0.0397 ns / 0.028022 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | transition | 8 | 0.09 | -0.51 | 0.34632 ns / 0.016419 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | delay | 16 | 0.19 | -0.65 | 1.87419 ns / 0.00473 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | transition | 16 | 0.03 | +0.17 | 0.06027 ns / 0.004862 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | delay | 16 | 0.04 | -0.23 | 2.19621 ns / 0.122514 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | transition | 16 | 0.05 | +0.47 | 1.3135 ns / 0.002065 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | delay | 16 | 0.05 | -0.16 | 1.18839 ns / 0.016697 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | transition | 16 | 0.08 | +0.31 | 0.07521 ns / 0.01579 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | delay | 16 | 0.02 | -0.24 | 2.30615 ns / 0.024626 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | transition | 16 | 0.03 | +0.55 | 0.08985 ns / 0.001526 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | delay | 8 | 0.04 | -0.60 | 0.9941 ns / 0.001114 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | transition | 8 | 0.09 | +2.55 | 0.9941 ns / 0.001114 pF |
| sg13g2_inv_1 | A.combinational.any | Y | delay | 16 | 0.02 | -1.18 | 1.83839 ns / 0.006887 pF |
| sg13g2_inv_1 | A.combinational.any | Y | transition | 16 | 0.19 | +2.26 | 1.876 ns / 0.057632 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.05 | -0.18 | 1.18916 ns / 0.025621 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.02 | -0.34 | 0.02265 ns / 0.002252 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | delay | 16 | 0.02 | -1.05 | 0.44403 ns / 0.002134 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | transition | 16 | 0.06 | +2.41 | 0.44403 ns / 0.002134 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | delay | 16 | 0.04 | -1.26 | 2.10294 ns / 0.018484 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | transition | 16 | 0.01 | +2.35 | 0.48563 ns / 0.001508 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | delay | 16 | 0.03 | -1.38 | 1.72078 ns / 0.019465 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | transition | 16 | 0.03 | +2.52 | 1.72078 ns / 0.019465 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | delay | 16 | 0.01 | -1.24 | 0.85247 ns / 0.009701 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | transition | 16 | 0.01 | +3.04 | 0.85247 ns / 0.009701 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | delay | 16 | 0.01 | -0.06 | 1.15367 ns / 0.052577 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | transition | 16 | 0.00 | +0.14 | 0.06722 ns / 0.001287 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | delay | 16 | 0.02 | -0.60 | 2.402 ns / 0.008856 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | transition | 16 | 0.02 | +2.29 | 0.4774 ns / 0.002736 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | delay | 16 | 0.24 | -1.68 | 1.81158 ns / 0.017363 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | transition | 16 | 1.12 | +2.41 | 0.93194 ns / 0.011915 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.01 | -0.49 | 0.39699 ns / 0.004461 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.02 | +2.37 | 0.39699 ns / 0.004461 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.01 | -0.22 | 0.03781 ns / 0.050797 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 0.01 | +1.96 | 0.94948 ns / 0.022644 pF |
| sg13g2_or2_1 | A.combinational.any | X | delay | 16 | 0.06 | -0.97 | 1.70628 ns / 0.001283 pF |
| sg13g2_or2_1 | A.combinational.any | X | transition | 16 | 0.06 | +0.50 | 1.70628 ns / 0.001283 pF |
| sg13g2_or2_1 | B.combinational.any | X | delay | 16 | 0.02 | -0.65 | 0.78559 ns / 0.001204 pF |
| sg13g2_or2_1 | B.combinational.any | X | transition | 16 | 0.02 | +2.87 | 0.78559 ns / 0.001204 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.04 | -0.43 | 1.58754 ns / 0.00507 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.12 | +0.35 | 1.58754 ns / 0.00507 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.14 | -0.51 | 1.58754 ns / 0.00507 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.17 | -0.93 | 1.58754 ns / 0.00507 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.01 | -0.28 | 0.88058 ns / 0.001443 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.13 | +0.44 | 0.51914 ns / 0.001189 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.05 | -0.33 | 0.88058 ns / 0.001443 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.11 | +0.52 | 0.35994 ns / 0.001131 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.03 | -0.08 | 0.0283 ns / 0.004523 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.03 | +0.16 | 0.67676 ns / 0.008762 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.04 | -0.18 | 0.67676 ns / 0.008762 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.09 | -0.40 | 0.0283 ns / 0.004523 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | delay | 8 | 0.01 | -0.51 | 2.0303 ns / 0.029874 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | transition | 8 | 0.01 | -0.08 | 0.24511 ns / 0.019158 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | delay | 8 | 0.22 | -0.53 | 2.0303 ns / 0.029874 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | transition | 8 | 0.06 | +0.33 | 2.0303 ns / 0.029874 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.01 | -0.03 | 0.48943 ns / 0.028337 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.05 | +0.33 | 0.45622 ns / 0.008422 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.06 | -0.28 | 0.45622 ns / 0.008422 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.16 | -0.69 | 0.45622 ns / 0.008422 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.02 | -0.27 | 2.23066 ns / 0.071746 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.14 | +0.34 | 0.02471 ns / 0.001228 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.11 | -0.50 | 0.79447 ns / 0.015805 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.12 | -0.59 | 0.02471 ns / 0.001228 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.03 | -0.26 | 2.22624 ns / 0.040362 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.03 | +0.25 | 0.02462 ns / 0.00497 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.12 | -0.27 | 2.22624 ns / 0.040362 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.18 | -0.89 | 0.02462 ns / 0.00497 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.06 | -0.74 | 1.86215 ns / 0.029982 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.05 | -0.60 | 0.07142 ns / 0.001456 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | delay | 16 | 0.05 | -0.55 | 1.47025 ns / 0.006249 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | transition | 16 | 0.03 | +0.49 | 1.47025 ns / 0.006249 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | delay | 16 | 0.02 | -0.39 | 0.95386 ns / 0.00368 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | transition | 16 | 0.00 | +2.25 | 0.95386 ns / 0.00368 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | delay | 16 | 0.01 | -0.06 | 0.02072 ns / 0.004156 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | transition | 16 | 0.01 | +0.12 | 0.02072 ns / 0.004156 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | delay | 16 | 0.01 | +0.37 | 0.03954 ns / 0.045953 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | transition | 16 | 0.01 | +1.01 | 0.93688 ns / 0.017004 pF |
| sg13g2_xor2_1 | A.combinational.B | X | delay | 16 | 0.01 | +0.07 | 0.0253 ns / 0.04043 pF |
| sg13g2_xor2_1 | A.combinational.B | X | transition | 16 | 0.00 | +0.08 | 0.02209 ns / 0.001314 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | delay | 16 | 0.18 | -0.71 | 1.52356 ns / 0.001198 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | transition | 16 | 0.03 | +0.62 | 1.52356 ns / 0.001198 pF |
| sg13g2_xor2_1 | B.combinational.A | X | delay | 16 | 0.04 | -0.64 | 2.31171 ns / 0.016369 pF |
| sg13g2_xor2_1 | B.combinational.A | X | transition | 16 | 0.01 | +1.88 | 2.31171 ns / 0.016369 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | delay | 16 | 0.01 | -0.84 | 1.63095 ns / 0.001564 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | transition | 16 | 0.01 | +1.05 | 1.63095 ns / 0.001564 pF |

![error vs slew and load](validation_ss_0p81V_m40C.png)

## Timing checks at off-grid points

300 values in 75 tables: worst |error| **9.74 %** over 284 values not near zero, **36.64 ps** over 16 near-zero values -- **not all within** the rule below.

- **Points.** 4 per table: (constrained-pin slew, related-pin slew) for setup, hold, recovery and removal, the pin's slew for min_pulse_width; seeded per corner, cell, check and table, log-uniform inside the check grid and at least 3 % from every grid line.
- **Direct value.** The table's own root search at that point (osprey_latch/measure/constraint.py: pushout X = 10 %, 2 ps resolution, the same transient settings), each side-input case searched and the largest kept, as for a table point; each point measures its own relaxed reference and starts from the same first guess as a table corner (zero separation; a pulse width at its full-ramp floor): the Liberty under test does not steer the search.
- **Liberty value.** OpenSTA's `report_dcalc -min/-max -from u1/<related> -to u1/<pin>` `Check` value after `set_input_transition` on both ports, from a one-check view of the written library.
- **Rule.** Error = Liberty - direct. Where |direct| >= 78 ps: |error| <= 5 % of the direct value (the delay bar). Below it (near zero): |error| <= **3.9 ps**, from measured figures (reports/constraints_typ_1p20V_25C.md): both values are the passing end of a <= 2 ps bracket on the same side of the same criterion's crossing (2 ps), plus on each value the largest transient-step difference against a 2 ps-step reference, 0.70 ps, and that study's own 0.25 ps resolution (2 x 0.95 ps). That bound is the measurement's own; it does not cover interpolation error where the check value bows away from the bilinear surface between grid lines (measured: up to 21.5 ps of bow inside one related-slew interval near zero at ss_0p81V_m40C, and a kink where two side-input cases swap as the larger; `compare/checks.py`), so a miss here is the grid's, not the search's. 78 ps is where 5 % equals that bound (never below the 50 ps used against the shipped tables). The step study was made at typ_1p20V_25C.
- **Sign.** Error > 0 (Liberty larger) is pessimistic for every check type here (setup, hold, recovery, removal, pulse width all demand more margin); error < 0 is optimistic. Over the rule: **8** pessimistic and **7** optimistic values (worst optimistic: sg13g2_sdfbbp_1 SCE vs CLK hold_rising fall -8.15 ps).

| cell | check | table | values | median abs % | worst % | near zero | worst ps | at constrained / related slew | floor | runs | over: pess. / opt. | rule |
|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 4 | 0.10 | +1.73 | 0 | - | 0.76935 ns | 3 | 28 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 4 | 0.63 | +3.23 | 0 | - | 0.27341 ns | 0 | 73 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 4 | - | - | 4 | +0.67 | 0.02868 / 0.096008 ns | 0 | 27 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 4 | 4.24 | -9.74 | 1 | -1.15 | 0.47438 / 0.870782 ns | 0 | 33 | 0 / 1 | **over** |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 4 | 0.13 | +4.32 | 0 | - | 0.03351 / 0.692554 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 4 | 0.09 | +1.40 | 0 | - | 0.08257 / 0.234621 ns | 0 | 38 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 4 | 0.06 | +0.76 | 0 | - | 0.87376 ns | 0 | 28 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 4 | 0.58 | +1.30 | 0 | - | 0.27365 / 0.266654 ns | 0 | 36 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 4 | 0.21 | -1.08 | 0 | - | 0.03203 / 1.10707 ns | 0 | 45 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 4 | 0.44 | -1.57 | 0 | - | 1.73498 / 1.34467 ns | 0 | 42 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 4 | 0.51 | +0.70 | 1 | -6.92 | 0.12733 / 1.71105 ns | 0 | 41 | 0 / 1 | **over** |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 4 | 0.66 | -1.04 | 0 | - | 0.04067 / 1.33423 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 4 | 0.41 | -0.81 | 0 | - | 0.07277 / 0.814102 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 4 | 0.90 | +4.45 | 0 | - | 0.22594 ns | 1 | 46 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 4 | 0.31 | +5.54 | 0 | - | 0.05422 / 0.818992 ns | 0 | 40 | 0 / 1 | **over** |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 4 | 0.54 | -1.04 | 0 | - | 1.71667 / 0.431471 ns | 0 | 44 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 4 | 1.07 | +4.98 | 0 | - | 0.19415 / 0.31723 ns | 0 | 36 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 4 | 0.30 | +1.57 | 0 | - | 0.61595 / 0.673289 ns | 0 | 27 | 0 / 0 | pass |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 4 | 0.05 | +4.66 | 0 | - | 0.19298 ns | 0 | 67 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 4 | 2.44 | +2.60 | 0 | - | 0.37958 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 4 | 0.61 | -0.61 | 3 | +4.05 | 1.3637 / 1.10997 ns | 0 | 30 | 1 / 0 | **over** |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 4 | 0.14 | -0.97 | 0 | - | 0.04365 / 1.80815 ns | 0 | 43 | 0 / 0 | pass |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 4 | 0.13 | -0.46 | 0 | - | 0.11858 ns | 1 | 27 | 0 / 0 | pass |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 4 | 0.89 | +1.18 | 0 | - | 0.10828 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 4 | 1.87 | -2.36 | 0 | - | 0.03235 / 0.727029 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 4 | 1.07 | -1.88 | 0 | - | 0.14769 / 2.09606 ns | 0 | 43 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 4 | 0.65 | -0.66 | 2 | +7.03 | 0.4605 / 0.820316 ns | 0 | 35 | 1 / 0 | **over** |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 4 | 1.89 | -6.87 | 0 | - | 0.05336 / 0.693325 ns | 0 | 24 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 4 | 0.04 | +0.09 | 0 | - | 0.38868 ns | 0 | 81 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 4 | 1.58 | +4.05 | 0 | - | 0.44148 ns | 1 | 34 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 1.08 | -1.76 | 0 | - | 0.0211 / 2.01784 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 0.55 | +0.95 | 0 | - | 0.33617 / 0.294828 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 0.23 | +2.13 | 0 | - | 0.24754 / 0.988415 ns | 0 | 38 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 0.24 | +3.25 | 0 | - | 0.46264 / 1.78401 ns | 0 | 38 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 4 | 2.66 | +4.23 | 0 | - | 0.90997 ns | 1 | 30 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.30 | +0.42 | 0 | - | 0.20594 / 0.406312 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 0.14 | -0.40 | 0 | - | 1.39319 / 0.033387 ns | 0 | 42 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 0.26 | +1.31 | 0 | - | 0.63217 / 1.20921 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 0.15 | +0.42 | 0 | - | 0.06606 / 0.085488 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 0.24 | +0.92 | 0 | - | 0.30717 / 1.38747 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 0.33 | +1.49 | 0 | - | 0.1874 / 0.723193 ns | 0 | 37 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 4 | 1.10 | +1.12 | 1 | -8.15 | 0.15259 / 0.812306 ns | 0 | 67 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 4 | 0.31 | -1.37 | 0 | - | 1.81077 / 2.32219 ns | 0 | 69 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 4 | 0.02 | +0.18 | 0 | - | 0.04272 / 1.10187 ns | 0 | 78 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 4 | 0.10 | -0.42 | 1 | +36.64 | 0.04064 / 2.08529 ns | 0 | 63 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 4 | 0.05 | +1.24 | 0 | - | 1.12645 ns | 2 | 20 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 4 | 0.27 | -1.82 | 0 | - | 0.26684 / 1.7387 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 4 | 1.74 | +3.03 | 0 | - | 1.33096 / 0.697347 ns | 0 | 43 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 4 | 0.01 | +3.34 | 0 | - | 0.56559 ns | 2 | 51 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 4 | 2.24 | +4.47 | 0 | - | 0.22089 ns | 0 | 57 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 1.13 | -3.67 | 0 | - | 0.20296 / 1.6186 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 0.39 | +3.60 | 0 | - | 1.68914 / 2.15568 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 0.16 | +0.77 | 0 | - | 1.01948 / 0.653161 ns | 0 | 45 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 0.13 | +1.61 | 0 | - | 0.39412 / 1.75605 ns | 0 | 38 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 4 | 0.03 | -0.07 | 0 | - | 0.10019 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.27 | +0.82 | 0 | - | 0.04366 / 0.20486 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 0.45 | +0.96 | 0 | - | 0.02223 / 0.202936 ns | 0 | 45 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 0.28 | -2.21 | 0 | - | 0.20306 / 1.96702 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 0.12 | -0.18 | 0 | - | 0.15711 / 0.020219 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 0.24 | +2.02 | 0 | - | 0.27207 / 0.943771 ns | 0 | 46 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 0.22 | +1.81 | 0 | - | 0.27041 / 2.06919 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 4 | 0.09 | -5.66 | 0 | - | 0.39312 / 1.73477 ns | 0 | 80 | 0 / 1 | **over** |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 4 | 2.36 | +5.95 | 0 | - | 0.23569 / 0.714918 ns | 0 | 82 | 0 / 1 | **over** |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 4 | 0.35 | +0.78 | 0 | - | 0.03303 / 1.44916 ns | 0 | 79 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 4 | 0.23 | -0.42 | 0 | - | 0.80644 / 0.154648 ns | 0 | 88 | 0 / 0 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 4 | 0.32 | +8.67 | 0 | - | 0.29182 ns | 0 | 29 | 1 / 0 | **over** |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 4 | 0.21 | +1.30 | 0 | - | 0.11031 ns | 2 | 18 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 4 | 0.37 | -0.45 | 2 | +20.07 | 0.07647 / 0.616412 ns | 0 | 31 | 2 / 0 | **over** |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 4 | 0.39 | +2.15 | 0 | - | 0.02997 / 0.079897 ns | 0 | 42 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 4 | 0.18 | +0.39 | 1 | +10.17 | 0.07954 / 0.766942 ns | 0 | 35 | 1 / 0 | **over** |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 4 | 0.59 | +3.02 | 0 | - | 0.14747 / 0.195698 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 4 | 1.93 | -4.83 | 0 | - | 0.61193 / 1.19697 ns | 0 | 27 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 4 | 2.21 | +3.03 | 0 | - | 0.03249 / 0.119464 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 4 | 0.19 | -0.30 | 0 | - | 1.54897 / 0.095937 ns | 0 | 43 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 4 | 1.73 | +9.06 | 0 | - | 0.04519 / 0.314491 ns | 0 | 28 | 1 / 0 | **over** |

ngspice decks per value (summed over side-input cases): median 10, max 25; 0 ran, 3353 cache hits; 7 s wall for this section.

<details><summary>every value</summary>

| cell | check | table | constrained slew | related slew | direct | Liberty | error | floor |
|---|---|---|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.02993 | 0.02993 | 0.88391 | 0.88444 | +0.06 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.76935 | 0.76935 | 1.28225 | 1.30447 | +1.73 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 1.19982 | 1.19982 | 1.99970 | 2.00254 | +0.14 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 1.33008 | 1.33008 | 2.21680 | 2.21680 | -0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.06868 | 0.06868 | 0.79403 | 0.79500 | +0.12 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.09165 | 0.09165 | 0.79173 | 0.79380 | +0.26 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.19658 | 0.19658 | 0.79141 | 0.79928 | +0.99 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.27341 | 0.27341 | 0.80170 | 0.82757 | +3.23 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.02868 | 0.096008 | 0.00470 | 0.00537 | +0.67 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.06239 | 0.092214 | -0.01633 | -0.01598 | +0.35 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.1283 | 0.121256 | -0.03880 | -0.03924 | -0.44 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.18517 | 0.317407 | 0.03612 | 0.03603 | -0.08 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.06123 | 0.160527 | 0.03024 | 0.02909 | -1.15 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.09837 | 0.586952 | 0.23315 | 0.22661 | -2.80 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.29058 | 2.12793 | 0.76179 | 0.72948 | -4.24 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.47438 | 0.870782 | 0.16755 | 0.15124 | -9.74 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.03351 | 0.692554 | 0.30799 | 0.32131 | +4.32 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.11972 | 0.031952 | 0.80426 | 0.80409 | -0.02 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.22834 | 0.053468 | 0.85651 | 0.85707 | +0.07 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 2.15653 | 0.019545 | 2.04370 | 2.03973 | -0.19 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.03116 | 0.041591 | 0.84255 | 0.84280 | +0.03 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.08257 | 0.234621 | 0.72335 | 0.73347 | +1.40 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 1.07324 | 0.026431 | 1.44669 | 1.44672 | +0.00 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 2.04147 | 0.036261 | 1.99058 | 1.98772 | -0.14 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.03222 | 0.03222 | 0.55789 | 0.55822 | +0.06 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.04004 | 0.04004 | 0.56774 | 0.56804 | +0.05 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.06485 | 0.06485 | 0.59950 | 0.59937 | -0.02 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.87376 | 0.87376 | 1.60004 | 1.61224 | +0.76 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.04014 | 0.900543 | 0.46620 | 0.46107 | -1.10 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.27365 | 0.266654 | 0.86391 | 0.87515 | +1.30 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.31958 | 1.33848 | 0.48636 | 0.48665 | +0.06 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.64106 | 0.046132 | 1.24737 | 1.24698 | -0.03 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.03203 | 1.10707 | -0.25118 | -0.24846 | -1.08 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.13756 | 0.077441 | -0.70711 | -0.70836 | +0.18 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.4029 | 0.132081 | -0.82970 | -0.83165 | +0.24 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.98352 | 0.064547 | -1.21812 | -1.21741 | -0.06 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.12669 | 0.030086 | -0.24031 | -0.24035 | +0.02 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.40676 | 0.212837 | -0.30792 | -0.30808 | +0.05 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 1.49311 | 0.211193 | -0.90881 | -0.90132 | -0.82 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 1.73498 | 1.34467 | -0.43421 | -0.42739 | -1.57 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.03339 | 0.077612 | -0.41015 | -0.41095 | +0.20 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.04653 | 0.353935 | -0.36429 | -0.36614 | +0.51 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.12733 | 1.71105 | -0.01451 | -0.02143 | -6.92 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.43657 | 0.325447 | -0.60425 | -0.60849 | +0.70 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.02155 | 0.104306 | 0.22984 | 0.23170 | +0.81 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.04067 | 1.33423 | -0.41948 | -0.41513 | -1.04 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.04122 | 0.026074 | 0.29540 | 0.29547 | +0.02 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 1.43455 | 0.133839 | 0.99039 | 0.98539 | -0.50 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.02708 | 1.1895 | 0.75949 | 0.75707 | -0.32 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.03514 | 0.078773 | 0.46929 | 0.47148 | +0.47 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.07277 | 0.814102 | 0.61303 | 0.60809 | -0.81 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.47522 | 1.74316 | 1.21731 | 1.21294 | -0.36 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.04247 | 0.04247 | 0.40914 | 0.40912 | -0.00 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.08221 | 0.08221 | 0.40983 | 0.41718 | +1.79 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.22594 | 0.22594 | 0.49123 | 0.51308 | +4.45 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 2.3065 | 2.3065 | 3.84417 | 3.84417 | -0.00 % | yes |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.03027 | 0.543595 | -0.29100 | -0.29182 | +0.28 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.05422 | 0.818992 | -0.20565 | -0.21705 | +5.54 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.07968 | 0.026962 | -0.46263 | -0.46284 | +0.05 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.13832 | 0.065964 | -0.46763 | -0.46926 | +0.35 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.81322 | 0.681914 | -0.39919 | -0.39904 | -0.04 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 1.06684 | 0.151919 | -0.85874 | -0.85248 | -0.73 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 1.63945 | 1.56429 | -0.41073 | -0.41216 | +0.35 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 1.71667 | 0.431471 | -1.02858 | -1.01787 | -1.04 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.03304 | 1.06802 | 0.66274 | 0.65986 | -0.44 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.12606 | 0.190566 | 0.45890 | 0.46621 | +1.59 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.19415 | 0.31723 | 0.47913 | 0.50297 | +4.98 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.20764 | 0.149326 | 0.52450 | 0.52740 | +0.55 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.01917 | 0.045316 | 0.40961 | 0.40960 | -0.00 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.1642 | 0.404901 | 0.26349 | 0.26452 | +0.39 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.61595 | 0.673289 | 0.36903 | 0.37482 | +1.57 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.81174 | 0.655385 | 0.49257 | 0.49363 | +0.21 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.02371 | 0.02371 | 0.53664 | 0.53647 | -0.03 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.09286 | 0.09286 | 0.53156 | 0.53125 | -0.06 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.14097 | 0.14097 | 0.52719 | 0.52725 | +0.01 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.19298 | 0.19298 | 0.52314 | 0.54752 | +4.66 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.06906 | 0.06906 | 0.36407 | 0.36620 | +0.58 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.27631 | 0.27631 | 0.56443 | 0.57834 | +2.46 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.28878 | 0.28878 | 0.57904 | 0.59300 | +2.41 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.37958 | 0.37958 | 0.68202 | 0.69977 | +2.60 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.07319 | 0.06523 | -0.05659 | -0.05772 | -1.13 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.20292 | 0.027416 | 0.03519 | 0.03417 | -1.02 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.44484 | 0.11966 | 0.09813 | 0.09753 | -0.61 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 1.3637 | 1.10997 | -0.06779 | -0.06374 | +4.05 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.02177 | 0.142282 | 0.29384 | 0.29388 | +0.01 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.04365 | 1.80815 | 1.21077 | 1.19907 | -0.97 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.1005 | 2.34634 | 1.42233 | 1.41942 | -0.20 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.21799 | 2.38155 | 1.35891 | 1.36002 | +0.08 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.02401 | 0.02401 | 0.59031 | 0.58996 | -0.06 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.11858 | 0.11858 | 0.58530 | 0.58261 | -0.46 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.13181 | 0.13181 | 0.58099 | 0.57988 | -0.19 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.69756 | 0.69756 | 1.16260 | 1.16260 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.03422 | 0.03422 | 0.34630 | 0.34887 | +0.74 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.10024 | 0.10024 | 0.39640 | 0.40054 | +1.05 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.10828 | 0.10828 | 0.40317 | 0.40793 | +1.18 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.35207 | 0.35207 | 0.68618 | 0.68570 | -0.07 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.03235 | 0.727029 | 0.27961 | 0.27301 | -2.36 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.03662 | 0.665186 | 0.24395 | 0.23892 | -2.06 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 1.89463 | 0.080259 | -1.00004 | -0.99815 | -0.19 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 1.99837 | 1.10123 | -0.58781 | -0.57790 | -1.68 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.05832 | 0.159852 | -0.22246 | -0.22501 | +1.14 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.14769 | 2.09606 | 0.29408 | 0.28855 | -1.88 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.39606 | 0.020504 | -0.50700 | -0.50708 | +0.02 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 2.17336 | 1.54895 | -0.99790 | -0.98797 | -0.99 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.04466 | 0.296944 | 0.03038 | 0.03050 | +0.12 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.28264 | 0.021073 | 0.34343 | 0.34116 | -0.66 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.40187 | 0.424152 | 0.17145 | 0.17036 | -0.64 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.4605 | 0.820316 | -0.00980 | -0.00276 | +7.03 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.02749 | 0.965007 | 0.11915 | 0.11733 | -1.53 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.04413 | 0.187689 | 0.38389 | 0.39250 | +2.24 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.05336 | 0.693325 | 0.24239 | 0.22574 | -6.87 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 1.96539 | 0.021291 | 1.60759 | 1.59936 | -0.51 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.02063 | 0.02063 | 1.01607 | 1.01610 | +0.00 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.03655 | 0.03655 | 1.01502 | 1.01488 | -0.01 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.09344 | 0.09344 | 1.01012 | 1.01075 | +0.06 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.38868 | 0.38868 | 0.98976 | 0.99067 | +0.09 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.03675 | 0.03675 | 0.59637 | 0.59736 | +0.17 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.19854 | 0.19854 | 0.60281 | 0.62087 | +3.00 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.44148 | 0.44148 | 0.77279 | 0.80412 | +4.05 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.9895 | 0.9895 | 1.64917 | 1.64917 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.0211 | 2.01784 | 0.59585 | 0.58536 | -1.76 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.0535 | 2.06765 | 0.60348 | 0.59369 | -1.62 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.59929 | 0.047444 | -0.78967 | -0.79017 | +0.06 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.94196 | 0.34189 | -0.79008 | -0.79433 | +0.54 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.22523 | 0.047482 | -0.62157 | -0.62226 | +0.11 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.2699 | 0.147211 | -0.59078 | -0.59326 | +0.42 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.33617 | 0.294828 | -0.56741 | -0.57277 | +0.95 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.66653 | 0.286604 | -0.75687 | -0.76208 | +0.69 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.02722 | 0.072588 | 0.99161 | 0.99326 | +0.17 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.24754 | 0.988415 | 0.49107 | 0.50153 | +2.13 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 1.66944 | 0.928278 | 1.32571 | 1.32953 | +0.29 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 2.23982 | 0.033855 | 2.24126 | 2.23798 | -0.15 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.02601 | 0.019403 | 0.84708 | 0.84729 | +0.02 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.46264 | 1.78401 | 0.33393 | 0.34479 | +3.25 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.54791 | 0.040065 | 1.12335 | 1.12291 | -0.04 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 1.03142 | 0.229233 | 1.27686 | 1.28251 | +0.44 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.08485 | 0.08485 | 0.70858 | 0.71336 | +0.67 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.23166 | 0.23166 | 0.75853 | 0.77617 | +2.33 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.26929 | 0.26929 | 0.78193 | 0.80528 | +2.99 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.90997 | 0.90997 | 1.51662 | 1.58083 | +4.23 % | yes |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.05063 | 0.204265 | 0.31696 | 0.31805 | +0.34 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.20594 | 0.406312 | 0.29055 | 0.29177 | +0.42 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.33915 | 0.100065 | 0.56196 | 0.56212 | +0.03 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 1.34809 | 0.021509 | 1.24323 | 1.23994 | -0.26 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.03599 | 0.024269 | -0.23230 | -0.23199 | -0.13 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.77164 | 0.059915 | -0.66340 | -0.66249 | -0.14 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.30327 | 0.020462 | -1.01739 | -1.01644 | -0.09 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.39319 | 0.033387 | -1.06198 | -1.05771 | -0.40 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.26856 | 0.203509 | -0.61759 | -0.61539 | -0.36 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.63217 | 1.20921 | -0.24113 | -0.24428 | +1.31 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.66168 | 0.12658 | -0.89331 | -0.89177 | -0.17 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 1.40781 | 0.076297 | -1.34883 | -1.34753 | -0.10 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.06606 | 0.085488 | -0.60384 | -0.60636 | +0.42 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.47433 | 0.062299 | -0.86601 | -0.86660 | +0.07 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.61383 | 0.135523 | -0.90860 | -0.91075 | +0.24 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 1.8786 | 0.036739 | -1.71156 | -1.71041 | -0.07 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.05157 | 0.021865 | 1.20718 | 1.20737 | +0.02 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.06365 | 0.32456 | 1.01258 | 1.01214 | -0.04 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.30717 | 1.38747 | 0.47037 | 0.47468 | +0.92 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 1.07317 | 0.826976 | 1.26416 | 1.26968 | +0.44 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.14733 | 1.10432 | 0.50876 | 0.51197 | +0.63 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.16364 | 0.073172 | 1.00479 | 1.00506 | +0.03 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.1874 | 0.723193 | 0.67250 | 0.68253 | +1.49 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.90737 | 0.074701 | 1.45145 | 1.45092 | -0.04 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.03064 | 0.093624 | -0.43956 | -0.43836 | -0.27 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.0396 | 0.353988 | -0.27496 | -0.27803 | +1.12 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.09329 | 0.353552 | -0.30778 | -0.31117 | +1.10 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.15259 | 0.812306 | -0.07281 | -0.08097 | -8.15 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.02364 | 0.225971 | -0.42610 | -0.42613 | +0.01 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.04165 | 0.195009 | -0.44767 | -0.44843 | +0.17 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.07602 | 0.142367 | -0.48973 | -0.49192 | +0.45 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 1.81077 | 2.32219 | -0.40792 | -0.40232 | -1.37 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.02916 | 0.052597 | 1.00789 | 1.00821 | +0.03 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.04272 | 1.10187 | 0.48718 | 0.48809 | +0.18 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.12475 | 0.101362 | 1.03428 | 1.03419 | -0.01 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.16278 | 0.045128 | 1.09480 | 1.09475 | -0.00 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.03506 | 0.273582 | 1.02685 | 1.02588 | -0.10 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.03848 | 0.459339 | 0.90350 | 0.90257 | -0.10 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.04064 | 2.08529 | 0.02479 | 0.06144 | +36.64 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 2.03914 | 0.571524 | 1.93201 | 1.92390 | -0.42 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.14229 | 0.14229 | 0.52729 | 0.52690 | -0.07 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.34629 | 0.34629 | 0.77853 | 0.77870 | +0.02 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 1.12645 | 1.12645 | 1.87742 | 1.90063 | +1.24 % | yes |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 1.98465 | 1.98465 | 3.30775 | 3.30775 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.07797 | 0.162253 | 0.22170 | 0.22205 | +0.16 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.24171 | 0.021168 | 0.41529 | 0.41373 | -0.37 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.26684 | 1.7387 | -0.66725 | -0.65508 | -1.82 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.45051 | 0.025445 | 0.53467 | 0.53444 | -0.04 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.1323 | 0.045548 | 0.11017 | 0.10787 | -2.09 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.14426 | 0.7476 | 0.53916 | 0.53162 | -1.40 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.40842 | 0.604057 | 0.29750 | 0.29446 | -1.02 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 1.33096 | 0.697347 | -0.12040 | -0.12405 | +3.03 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.03108 | 0.03108 | 0.88197 | 0.88202 | +0.01 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.09855 | 0.09855 | 0.88001 | 0.87984 | -0.02 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.56559 | 0.56559 | 0.94265 | 0.97411 | +3.34 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 1.62758 | 1.62758 | 2.71263 | 2.71263 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.01952 | 0.01952 | 0.62513 | 0.62464 | -0.08 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.06391 | 0.06391 | 0.61991 | 0.62060 | +0.11 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.22089 | 0.22089 | 0.62956 | 0.65769 | +4.47 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.42129 | 0.42129 | 0.77222 | 0.80592 | +4.36 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.05349 | 1.38544 | 0.15246 | 0.14910 | -2.20 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.20296 | 1.6186 | 0.18759 | 0.18071 | -3.67 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.21442 | 0.053576 | -0.64001 | -0.64033 | +0.05 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.96472 | 0.061103 | -1.04940 | -1.05009 | +0.07 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.11226 | 0.081483 | -0.47291 | -0.47398 | +0.23 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.49781 | 0.089685 | -0.68323 | -0.68397 | +0.11 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 1.4834 | 0.102899 | -1.23496 | -1.22814 | -0.55 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 1.68914 | 2.15568 | -0.61210 | -0.63411 | +3.60 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.24525 | 0.050425 | 1.41122 | 1.41217 | +0.07 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.98985 | 0.177486 | 1.74251 | 1.74277 | +0.02 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 1.01948 | 0.653161 | 1.43291 | 1.44398 | +0.77 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 2.19051 | 1.22038 | 1.70904 | 1.70456 | -0.26 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.06709 | 0.562775 | 0.97341 | 0.97538 | +0.20 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.09492 | 0.023171 | 1.32299 | 1.32211 | -0.07 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.37572 | 0.061719 | 1.44909 | 1.44962 | +0.04 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.39412 | 1.75605 | 0.74425 | 0.75622 | +1.61 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.02713 | 0.02713 | 0.54679 | 0.54655 | -0.04 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.035 | 0.035 | 0.55665 | 0.55663 | -0.00 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.10019 | 0.10019 | 0.64004 | 0.63962 | -0.07 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.42348 | 0.42348 | 1.04169 | 1.04144 | -0.02 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.04366 | 0.20486 | 0.77943 | 0.78581 | +0.82 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.92964 | 0.661175 | 1.07621 | 1.07938 | +0.29 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.93952 | 1.44019 | 0.82255 | 0.82451 | +0.24 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 1.60421 | 1.47217 | 1.19455 | 1.19333 | -0.10 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.0204 | 0.185512 | -0.56980 | -0.57248 | +0.47 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.02223 | 0.202936 | -0.56125 | -0.56664 | +0.96 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 1.06135 | 0.02101 | -1.29360 | -1.29315 | -0.03 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 1.13533 | 1.46876 | -0.78831 | -0.79172 | +0.43 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.10445 | 0.026021 | -0.59812 | -0.59916 | +0.17 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.11693 | 0.085065 | -0.57110 | -0.57204 | +0.16 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.20306 | 1.96702 | 0.35086 | 0.34309 | -2.21 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 2.28661 | 0.143211 | -1.71298 | -1.70651 | -0.38 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.15711 | 0.020219 | -0.52491 | -0.52394 | -0.18 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.18874 | 0.042936 | -0.53141 | -0.53185 | +0.08 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.40522 | 0.493541 | -0.43135 | -0.43089 | -0.11 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.49694 | 0.071075 | -0.69028 | -0.69121 | +0.13 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.27207 | 0.943771 | 0.82693 | 0.84362 | +2.02 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.44734 | 0.108193 | 1.48411 | 1.48499 | +0.06 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 1.14904 | 0.131443 | 1.86068 | 1.86070 | +0.00 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 2.05693 | 0.047696 | 2.40685 | 2.39684 | -0.42 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.0317 | 0.616148 | 0.93276 | 0.93640 | +0.39 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.17598 | 0.130411 | 1.28200 | 1.28257 | +0.05 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.27041 | 2.06919 | 0.57236 | 0.58270 | +1.81 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 1.06023 | 0.036795 | 1.85640 | 1.85533 | -0.06 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.03648 | 0.125827 | -0.52182 | -0.52256 | +0.14 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.11427 | 0.287011 | -0.48058 | -0.48039 | -0.04 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.39312 | 1.73477 | 0.10530 | 0.09934 | -5.66 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.72407 | 0.044092 | -0.96611 | -0.96637 | +0.03 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.03653 | 1.90629 | 0.32205 | 0.33621 | +4.40 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.23569 | 0.714918 | -0.23685 | -0.25093 | +5.95 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.308 | 0.058725 | -0.61244 | -0.61267 | +0.04 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 1.32371 | 0.276718 | -1.09896 | -1.09539 | -0.33 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.03303 | 1.44916 | 0.81762 | 0.82396 | +0.78 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.06809 | 0.561972 | 1.14133 | 1.14383 | +0.22 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.11003 | 0.083475 | 1.45566 | 1.45441 | -0.09 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 1.68387 | 0.103829 | 2.31805 | 2.30678 | -0.49 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.02382 | 0.073403 | 1.41727 | 1.41662 | -0.05 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.38342 | 0.192959 | 1.56242 | 1.56237 | -0.00 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.80644 | 0.154648 | 1.84620 | 1.83846 | -0.42 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 2.01257 | 0.019741 | 2.56886 | 2.55836 | -0.41 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.03023 | 0.03023 | 0.58094 | 0.58047 | -0.08 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.05158 | 0.05158 | 0.58424 | 0.58415 | -0.02 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.07227 | 0.07227 | 0.58513 | 0.58185 | -0.56 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.29182 | 0.29182 | 0.61392 | 0.66716 | +8.67 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.11031 | 0.11031 | 0.40474 | 0.41000 | +1.30 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.17663 | 0.17663 | 0.47124 | 0.47262 | +0.29 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 1.1849 | 1.1849 | 1.97483 | 1.97739 | +0.13 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 2.22889 | 2.22889 | 3.71482 | 3.71482 | -0.00 % | yes |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.07647 | 0.616412 | -0.02031 | -0.00024 | +20.07 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.1063 | 0.020562 | -0.27094 | -0.27176 | +0.30 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.27311 | 1.10835 | 0.07374 | 0.08395 | +10.21 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.81327 | 0.033711 | -0.64352 | -0.64065 | -0.45 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.02997 | 0.079897 | -0.26408 | -0.26975 | +2.15 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.208 | 0.064216 | -0.38442 | -0.38680 | +0.62 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.91151 | 0.158317 | -0.77639 | -0.77556 | -0.11 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 1.04579 | 0.074236 | -0.89328 | -0.89468 | +0.16 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.03071 | 0.148054 | 0.43088 | 0.43073 | -0.04 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.07954 | 0.766942 | 0.06711 | 0.07728 | +10.17 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 1.48202 | 0.603828 | 0.93084 | 0.93445 | +0.39 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 2.35457 | 0.2169 | 1.65672 | 1.65381 | -0.18 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.14747 | 0.195698 | 0.46014 | 0.47406 | +3.02 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.23151 | 0.048576 | 0.62550 | 0.62592 | +0.07 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.48007 | 1.12415 | 0.36484 | 0.36078 | -1.11 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.56157 | 0.022914 | 0.83896 | 0.83840 | -0.07 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.02449 | 0.211179 | -0.12869 | -0.13210 | +2.65 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.07123 | 0.145547 | -0.18719 | -0.18946 | +1.21 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.25742 | 0.022257 | -0.38133 | -0.38200 | +0.18 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.61193 | 1.19697 | -0.10983 | -0.10452 | -4.83 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.02114 | 1.79564 | 0.20319 | 0.19811 | -2.50 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.03249 | 0.119464 | -0.26502 | -0.27305 | +3.03 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.18999 | 0.031429 | -0.41640 | -0.41702 | +0.15 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.2527 | 0.412197 | -0.34350 | -0.33690 | -1.92 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.55 | 0.061866 | 0.82317 | 0.82288 | -0.04 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 1.54897 | 0.095937 | 1.36600 | 1.36186 | -0.30 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 2.0347 | 0.176321 | 1.57935 | 1.57521 | -0.26 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 2.31929 | 0.019503 | 1.83575 | 1.83341 | -0.13 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.04519 | 0.314491 | 0.35236 | 0.38428 | +9.06 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.07649 | 0.972263 | 0.17639 | 0.17446 | -1.09 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.24387 | 0.048025 | 0.65269 | 0.65278 | +0.01 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.5008 | 0.810566 | 0.50147 | 0.48965 | -2.36 % |  |

</details>

## Whole timed paths

Each path simulated as one transistor-level netlist (ngspice) and timed by OpenSTA from the written Liberty with a propagated clock; arrival at the path end from the clock port's 50 % crossing. Bar: |error| <= 10 %.

- `flop_to_latch`: dfrbp_2 CLK->Q, inv_1, nand2_1 (B=1), nor2_1 (B=0), buf_1, into dlhq_1 D (latch closed); end `ulat/D`
- `clock_gate_to_flop`: lgcp_1 CLK->GCLK (GATE=1) clocks dfrbp_2, then inv_1, inv_1 to an output with 20 fF; end `out`

| path | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| flop_to_latch | 0.2 | fall | 1.9318 | 1.9210 | -0.56 |
| flop_to_latch | 0.2 | rise | 2.0798 | 2.0875 | +0.37 |
| flop_to_latch | 0.9 | fall | 2.3687 | 2.3522 | -0.70 |
| flop_to_latch | 0.9 | rise | 2.5140 | 2.5167 | +0.11 |
| clock_gate_to_flop | 0.2 | rise | 2.1573 | 2.1574 | +0.00 |
| clock_gate_to_flop | 0.2 | fall | 2.0235 | 2.0247 | +0.06 |
| clock_gate_to_flop | 0.9 | rise | 2.5637 | 2.5658 | +0.08 |
| clock_gate_to_flop | 0.9 | fall | 2.4300 | 2.4331 | +0.13 |

Worst |error| over whole paths: **0.70 %** — within the 10 % bar.

