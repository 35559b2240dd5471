# Validation at `ff_0p99V_125C`

Made by `osprey-latch validate --corners ff_0p99V_125C`. Corner: ff_0p99V_125C (mos_ff, 0.99 V, 125 C, fast). Library: `osprey_latch_ff_0p99V_125C.lib`. Liberty values are what OpenSTA computes from it (`report_dcalc`, `report_checks`): this project does not interpolate its own tables for the reference.

## Delays and transitions at off-grid points

Worst |error|: delays **2.63 %**, transitions **1.99 %** over 1552 values — within the 5 % bar.

Points per arc and output: 8 (seeded, log-uniform inside the 7x7 grid, at least 3 % from every grid line). Bar: worst |error| <= 5 %. Error = (OpenSTA from Liberty - ngspice) / ngspice.

| cell | arc | output | kind | values | median abs % | worst % | at slew / load |
|---|---|---|---|---:|---:|---:|---|
| sg13g2_a21oi_1 | A1.combinational.any | Y | delay | 16 | 0.14 | -1.73 | 0.51751 ns / 0.009701 pF |
| sg13g2_a21oi_1 | A1.combinational.any | Y | transition | 16 | 0.62 | +1.40 | 2.15024 ns / 0.1449 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | delay | 16 | 0.07 | -1.47 | 0.73313 ns / 0.016213 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | transition | 16 | 0.57 | -1.06 | 1.55309 ns / 0.001044 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.03 | -2.12 | 0.84056 ns / 0.007821 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.21 | -1.43 | 0.84056 ns / 0.007821 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.28 | -1.72 | 0.11988 ns / 0.005187 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 0.91 | +1.99 | 0.22196 ns / 0.032386 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | delay | 16 | 0.93 | -2.07 | 0.87226 ns / 0.093189 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | transition | 16 | 0.83 | -1.72 | 0.12991 ns / 0.004012 pF |
| sg13g2_and2_1 | A.combinational.any | X | delay | 16 | 0.37 | -1.32 | 2.05554 ns / 0.0335 pF |
| sg13g2_and2_1 | A.combinational.any | X | transition | 16 | 0.18 | -0.70 | 0.5799 ns / 0.003166 pF |
| sg13g2_and2_1 | B.combinational.any | X | delay | 16 | 0.10 | -0.98 | 0.12267 ns / 0.001798 pF |
| sg13g2_and2_1 | B.combinational.any | X | transition | 16 | 0.03 | +1.45 | 0.12267 ns / 0.001798 pF |
| sg13g2_buf_1 | A.combinational.any | X | delay | 16 | 0.27 | -1.79 | 1.80052 ns / 0.001216 pF |
| sg13g2_buf_1 | A.combinational.any | X | transition | 16 | 0.10 | -1.07 | 1.80052 ns / 0.001216 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | delay | 16 | 0.37 | -0.70 | 1.61997 ns / 0.061126 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | transition | 16 | 0.06 | -0.56 | 0.07938 ns / 0.002587 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | delay | 16 | 0.43 | -0.81 | 1.61997 ns / 0.061126 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | transition | 16 | 0.22 | +1.06 | 1.06982 ns / 0.001555 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | delay | 8 | 0.04 | -0.36 | 0.71335 ns / 0.009042 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | transition | 8 | 0.15 | +0.84 | 0.1162 ns / 0.001548 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | delay | 8 | 0.18 | -0.49 | 0.71335 ns / 0.009042 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | transition | 8 | 0.17 | +0.57 | 0.1162 ns / 0.001548 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | delay | 16 | 0.31 | -0.68 | 0.9203 ns / 0.043237 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | transition | 16 | 0.07 | +0.32 | 2.0984 ns / 0.070703 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | delay | 16 | 0.41 | -0.93 | 2.03752 ns / 0.019757 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | transition | 16 | 0.09 | +0.33 | 2.03752 ns / 0.019757 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | delay | 16 | 0.21 | -0.76 | 2.18948 ns / 0.001459 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | transition | 16 | 0.08 | -0.57 | 2.18948 ns / 0.001459 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | delay | 16 | 0.52 | -0.82 | 0.9178 ns / 0.021575 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | transition | 16 | 0.13 | +0.37 | 0.22065 ns / 0.01497 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | delay | 8 | 1.33 | -1.81 | 1.92062 ns / 0.015024 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | transition | 8 | 0.32 | -1.44 | 2.13289 ns / 0.004513 pF |
| sg13g2_inv_1 | A.combinational.any | Y | delay | 16 | 0.47 | -2.56 | 1.81217 ns / 0.045291 pF |
| sg13g2_inv_1 | A.combinational.any | Y | transition | 16 | 1.37 | -1.86 | 1.81217 ns / 0.045291 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.75 | -1.32 | 0.52195 ns / 0.005765 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.20 | +1.08 | 0.13177 ns / 0.004655 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | delay | 16 | 0.04 | -2.63 | 1.74335 ns / 0.125731 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | transition | 16 | 0.22 | +1.64 | 1.74335 ns / 0.125731 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | delay | 16 | 0.06 | -2.18 | 0.43047 ns / 0.007877 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | transition | 16 | 0.56 | -1.68 | 0.43047 ns / 0.007877 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | delay | 16 | 0.32 | -2.22 | 1.64876 ns / 0.074206 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | transition | 16 | 0.82 | +1.86 | 0.14617 ns / 0.016136 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | delay | 16 | 1.45 | -2.63 | 0.95204 ns / 0.016127 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | transition | 16 | 1.05 | -1.92 | 0.95204 ns / 0.016127 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | delay | 16 | 0.05 | -1.75 | 1.74036 ns / 0.013188 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | transition | 16 | 0.24 | -1.23 | 1.74036 ns / 0.013188 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | delay | 16 | 0.03 | -0.49 | 0.88304 ns / 0.088808 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | transition | 16 | 0.03 | +1.40 | 0.88304 ns / 0.088808 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | delay | 16 | 0.07 | -2.09 | 1.9525 ns / 0.098158 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | transition | 16 | 0.79 | +1.51 | 0.11724 ns / 0.018882 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.75 | -1.92 | 0.2378 ns / 0.011106 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.61 | +1.30 | 0.11737 ns / 0.005043 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.82 | -2.18 | 1.00293 ns / 0.028171 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 1.06 | -1.76 | 1.00293 ns / 0.028171 pF |
| sg13g2_or2_1 | A.combinational.any | X | delay | 16 | 0.35 | -1.47 | 1.68572 ns / 0.006282 pF |
| sg13g2_or2_1 | A.combinational.any | X | transition | 16 | 0.11 | -1.08 | 1.68572 ns / 0.006282 pF |
| sg13g2_or2_1 | B.combinational.any | X | delay | 16 | 0.29 | -0.92 | 2.21562 ns / 0.003267 pF |
| sg13g2_or2_1 | B.combinational.any | X | transition | 16 | 0.12 | -0.82 | 2.21562 ns / 0.003267 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.07 | -0.40 | 0.56203 ns / 0.005888 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.12 | +0.55 | 0.56203 ns / 0.005888 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.18 | -0.48 | 0.56203 ns / 0.005888 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.09 | -0.45 | 0.56203 ns / 0.005888 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.27 | -0.75 | 0.91 ns / 0.003024 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.30 | -0.54 | 0.19582 ns / 0.003015 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.38 | -0.86 | 0.91 ns / 0.003024 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.24 | -0.68 | 0.07354 ns / 0.001497 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.13 | -0.96 | 2.09462 ns / 0.002542 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.21 | +0.54 | 2.09462 ns / 0.002542 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.20 | -1.11 | 2.09462 ns / 0.002542 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.09 | +0.14 | 0.05257 ns / 0.074496 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | delay | 8 | 0.04 | -0.82 | 0.28072 ns / 0.002914 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | transition | 8 | 0.14 | +0.54 | 0.28072 ns / 0.002914 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | delay | 8 | 0.15 | -1.09 | 0.28072 ns / 0.002914 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | transition | 8 | 0.16 | -0.54 | 0.28072 ns / 0.002914 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.35 | -0.64 | 0.74517 ns / 0.001408 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.11 | +0.41 | 0.74517 ns / 0.001408 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.42 | -0.74 | 0.74517 ns / 0.001408 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.09 | -0.64 | 0.74517 ns / 0.001408 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.13 | -0.85 | 2.03826 ns / 0.008229 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.08 | +0.73 | 2.03826 ns / 0.008229 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.21 | -1.01 | 2.03826 ns / 0.008229 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.15 | -0.60 | 0.02916 ns / 0.009156 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.14 | -0.64 | 1.89342 ns / 0.042971 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.09 | +0.43 | 0.31903 ns / 0.007854 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.20 | -0.69 | 1.89342 ns / 0.042971 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.21 | +0.69 | 0.18649 ns / 0.001105 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.42 | -1.73 | 1.74296 ns / 0.016096 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.36 | +1.41 | 0.04742 ns / 0.001065 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | delay | 16 | 0.29 | -1.26 | 0.4183 ns / 0.001086 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | transition | 16 | 0.12 | -0.72 | 0.4183 ns / 0.001086 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | delay | 16 | 0.28 | -1.32 | 1.47439 ns / 0.002436 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | transition | 16 | 0.78 | -1.08 | 1.47439 ns / 0.002436 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | delay | 16 | 0.71 | -1.52 | 0.9209 ns / 0.002398 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | transition | 16 | 0.22 | -1.12 | 0.9209 ns / 0.002398 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | delay | 16 | 0.05 | -1.79 | 0.44337 ns / 0.007647 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | transition | 16 | 0.38 | -1.40 | 0.44337 ns / 0.007647 pF |
| sg13g2_xor2_1 | A.combinational.B | X | delay | 16 | 0.04 | -1.06 | 2.31443 ns / 0.005541 pF |
| sg13g2_xor2_1 | A.combinational.B | X | transition | 16 | 0.04 | -0.68 | 2.31443 ns / 0.005541 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | delay | 16 | 0.46 | -1.36 | 0.8656 ns / 0.002302 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | transition | 16 | 0.16 | +1.00 | 0.14131 ns / 0.006095 pF |
| sg13g2_xor2_1 | B.combinational.A | X | delay | 16 | 1.54 | -2.15 | 1.50307 ns / 0.016118 pF |
| sg13g2_xor2_1 | B.combinational.A | X | transition | 16 | 0.64 | -1.50 | 1.50307 ns / 0.016118 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | delay | 16 | 0.41 | -1.18 | 0.49997 ns / 0.005643 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | transition | 16 | 0.14 | +0.49 | 0.39511 ns / 0.004513 pF |

![error vs slew and load](validation_ff_0p99V_125C.png)

## Timing checks at off-grid points

300 values in 75 tables: worst |error| **19.09 %** over 242 values not near zero, **5.82 ps** over 58 near-zero values -- **not all within** the rule below.

- **Points.** 4 per table: (constrained-pin slew, related-pin slew) for setup, hold, recovery and removal, the pin's slew for min_pulse_width; seeded per corner, cell, check and table, log-uniform inside the check grid and at least 3 % from every grid line.
- **Direct value.** The table's own root search at that point (osprey_latch/measure/constraint.py: pushout X = 10 %, 2 ps resolution, the same transient settings), each side-input case searched and the largest kept, as for a table point; each point measures its own relaxed reference and starts from the same first guess as a table corner (zero separation; a pulse width at its full-ramp floor): the Liberty under test does not steer the search.
- **Liberty value.** OpenSTA's `report_dcalc -min/-max -from u1/<related> -to u1/<pin>` `Check` value after `set_input_transition` on both ports, from a one-check view of the written library.
- **Rule.** Error = Liberty - direct. Where |direct| >= 78 ps: |error| <= 5 % of the direct value (the delay bar). Below it (near zero): |error| <= **3.9 ps**, from measured figures (reports/constraints_typ_1p20V_25C.md): both values are the passing end of a <= 2 ps bracket on the same side of the same criterion's crossing (2 ps), plus on each value the largest transient-step difference against a 2 ps-step reference, 0.70 ps, and that study's own 0.25 ps resolution (2 x 0.95 ps). That bound is the measurement's own; it does not cover interpolation error where the check value bows away from the bilinear surface between grid lines (measured: up to 21.5 ps of bow inside one related-slew interval near zero at ss_0p81V_m40C, and a kink where two side-input cases swap as the larger; `compare/checks.py`), so a miss here is the grid's, not the search's. 78 ps is where 5 % equals that bound (never below the 50 ps used against the shipped tables). The step study was made at typ_1p20V_25C.
- **Sign.** Error > 0 (Liberty larger) is pessimistic for every check type here (setup, hold, recovery, removal, pulse width all demand more margin); error < 0 is optimistic. Over the rule: **12** pessimistic and **4** optimistic values (worst optimistic: sg13g2_sdfbbp_1 D vs CLK hold_rising when !SCE fall -5.60 ps).

| cell | check | table | values | median abs % | worst % | near zero | worst ps | at constrained / related slew | floor | runs | over: pess. / opt. | rule |
|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 4 | 0.00 | +2.97 | 0 | - | 0.06131 ns | 3 | 17 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 4 | 0.19 | +11.88 | 0 | - | 0.12956 ns | 3 | 19 | 1 / 0 | **over** |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 4 | 1.81 | -4.90 | 1 | -1.32 | 0.79475 / 0.119551 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 4 | 4.35 | -4.56 | 2 | +0.24 | 0.29517 / 0.13078 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 4 | 1.44 | -2.42 | 2 | +1.54 | 0.30844 / 0.027426 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 4 | 0.80 | -1.32 | 0 | - | 0.41687 / 0.038682 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 4 | 0.00 | +1.86 | 0 | - | 0.06585 ns | 3 | 8 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 4 | 0.08 | +0.41 | 0 | - | 0.26852 / 0.21982 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 4 | 0.70 | -0.85 | 1 | -1.10 | 0.02272 / 1.47342 ns | 0 | 43 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 4 | 4.37 | -4.37 | 3 | -4.76 | 0.02886 / 0.395664 ns | 0 | 40 | 0 / 1 | **over** |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 4 | 1.41 | -1.62 | 0 | - | 0.82504 / 0.03165 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 4 | 1.19 | -1.19 | 3 | +1.87 | 0.68107 / 0.388822 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 4 | 0.24 | +0.33 | 0 | - | 0.06092 / 1.33571 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 4 | 0.06 | +0.32 | 0 | - | 0.1536 ns | 4 | 8 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 4 | 1.36 | -1.97 | 0 | - | 0.20738 / 0.649849 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 4 | 3.16 | -3.16 | 3 | -2.34 | 0.32281 / 0.154647 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 4 | 0.17 | +1.41 | 0 | - | 0.06012 / 0.091709 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 4 | 0.45 | -1.69 | 1 | +2.16 | 0.0275 / 0.085099 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 4 | 0.51 | +1.96 | 0 | - | 0.14167 ns | 3 | 16 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 4 | 0.19 | +3.60 | 0 | - | 0.10518 ns | 3 | 10 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 4 | 3.07 | -4.33 | 2 | +1.48 | 0.01963 / 0.261288 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 4 | 1.79 | -2.53 | 1 | -0.32 | 0.03588 / 0.253269 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 4 | 3.80 | +16.68 | 0 | - | 0.07728 ns | 3 | 9 | 2 / 0 | **over** |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 4 | 0.00 | +0.00 | 0 | - | 0.23335 ns | 4 | 4 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 4 | 0.62 | -0.62 | 3 | -2.42 | 0.12938 / 0.129773 ns | 0 | 37 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 4 | 1.36 | -2.43 | 1 | -1.34 | 0.3752 / 0.027588 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 4 | - | - | 4 | +2.25 | 0.0537 / 1.12125 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 4 | 0.71 | -1.18 | 0 | - | 0.58768 / 0.052039 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 4 | 0.00 | +0.00 | 0 | - | 0.35583 ns | 4 | 8 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 4 | 0.19 | +19.09 | 0 | - | 0.08565 ns | 3 | 18 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 3.22 | -3.26 | 2 | -5.60 | 0.03673 / 0.824779 ns | 0 | 31 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 0.42 | +1.68 | 0 | - | 0.02899 / 0.079083 ns | 0 | 36 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 1.47 | +1.56 | 1 | +5.82 | 0.06632 / 0.748084 ns | 0 | 31 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 1.32 | -1.70 | 0 | - | 0.25352 / 0.027579 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 4 | 0.15 | +12.15 | 0 | - | 0.07922 ns | 2 | 15 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.85 | -1.56 | 0 | - | 0.71821 / 0.077125 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 1.49 | -2.69 | 2 | -1.94 | 0.38518 / 0.229516 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 0.69 | +1.05 | 2 | -4.12 | 0.08262 / 0.321892 ns | 0 | 28 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 0.65 | -0.90 | 0 | - | 1.06816 / 0.073864 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 1.26 | +3.25 | 0 | - | 0.10235 / 0.315709 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 1.18 | -1.78 | 0 | - | 0.8585 / 0.021312 ns | 0 | 38 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 4 | 0.53 | -1.77 | 1 | -2.24 | 0.10104 / 1.10522 ns | 0 | 66 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 4 | 0.83 | +0.96 | 1 | -1.22 | 0.21546 / 1.65234 ns | 0 | 70 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 4 | 1.72 | +4.70 | 0 | - | 0.48217 / 0.301596 ns | 0 | 67 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 4 | 0.87 | +2.72 | 0 | - | 0.04411 / 0.253315 ns | 0 | 65 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 4 | 0.49 | +1.96 | 0 | - | 0.15035 ns | 2 | 16 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 4 | 0.36 | +0.36 | 3 | +4.49 | 0.09632 / 0.362903 ns | 0 | 26 | 2 / 0 | **over** |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 4 | 0.48 | -0.48 | 3 | +1.90 | 0.43263 / 0.024421 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 4 | 0.30 | +12.14 | 0 | - | 0.13149 ns | 3 | 18 | 1 / 0 | **over** |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 4 | 0.06 | +18.27 | 0 | - | 0.08418 ns | 2 | 22 | 1 / 0 | **over** |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 0.84 | -1.17 | 2 | -3.99 | 0.05141 / 0.301461 ns | 0 | 32 | 0 / 1 | **over** |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 1.06 | -2.21 | 0 | - | 0.75195 / 0.481465 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 0.78 | +1.09 | 1 | +4.32 | 0.04123 / 1.79938 ns | 0 | 29 | 1 / 0 | **over** |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 1.36 | -1.59 | 0 | - | 0.33941 / 0.159864 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 4 | 0.09 | +0.19 | 0 | - | 0.04667 ns | 2 | 12 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.73 | +2.94 | 0 | - | 0.10948 / 1.04234 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 0.64 | +1.41 | 1 | -1.99 | 0.08107 / 0.952212 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 1.68 | -3.28 | 2 | -2.76 | 0.04701 / 0.420926 ns | 0 | 35 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 1.27 | -2.32 | 0 | - | 0.83441 / 1.15512 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 1.68 | +5.73 | 0 | - | 0.0389 / 0.776938 ns | 0 | 35 | 1 / 0 | **over** |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 1.32 | +1.98 | 0 | - | 0.04491 / 0.875558 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 4 | 0.58 | -1.83 | 0 | - | 0.86242 / 0.189 ns | 0 | 60 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 4 | 0.44 | -0.86 | 1 | -1.14 | 0.48392 / 2.18622 ns | 0 | 65 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 4 | 0.67 | -0.99 | 0 | - | 0.64005 / 1.32112 ns | 0 | 65 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 4 | 0.94 | +1.31 | 0 | - | 0.02691 / 1.42453 ns | 0 | 63 | 0 / 0 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 4 | 0.00 | +0.30 | 0 | - | 0.02423 ns | 3 | 6 | 0 / 0 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 4 | 0.12 | +2.00 | 0 | - | 0.02149 ns | 2 | 15 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 4 | 3.10 | -3.18 | 2 | -3.22 | 0.10387 / 0.620333 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 4 | 1.27 | -1.90 | 1 | -1.21 | 0.6946 / 0.111487 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 4 | 0.83 | -1.22 | 2 | +3.80 | 0.02801 / 1.93324 ns | 0 | 37 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 4 | 0.92 | -1.22 | 0 | - | 0.04743 / 1.84253 ns | 0 | 36 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 4 | 3.01 | -3.11 | 1 | +0.96 | 0.34127 / 0.022442 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 4 | 1.02 | -1.36 | 0 | - | 0.95112 / 0.375234 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 4 | 0.84 | +0.84 | 3 | +3.12 | 0.04203 / 0.937203 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 4 | 0.52 | -3.42 | 0 | - | 0.28198 / 0.620567 ns | 0 | 28 | 0 / 0 | pass |

ngspice decks per value (summed over side-input cases): median 8, max 19; 0 ran, 2685 cache hits; 6 s wall for this section.

<details><summary>every value</summary>

| cell | check | table | constrained slew | related slew | direct | Liberty | error | floor |
|---|---|---|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.06131 | 0.06131 | 0.17249 | 0.17762 | +2.97 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.25664 | 0.25664 | 0.42773 | 0.42773 | +0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.38879 | 0.38879 | 0.64798 | 0.64798 | +0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.39671 | 0.39671 | 0.66118 | 0.66118 | +0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.0273 | 0.0273 | 0.16112 | 0.16173 | +0.38 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.12956 | 0.12956 | 0.21593 | 0.24158 | +11.88 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.18734 | 0.18734 | 0.31223 | 0.31223 | +0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.67481 | 0.67481 | 1.12468 | 1.12468 | +0.00 % | yes |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.01977 | 0.092036 | 0.00930 | 0.00799 | -1.32 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.60793 | 0.372874 | -0.08564 | -0.08423 | -1.64 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.60869 | 0.357713 | -0.08780 | -0.08621 | -1.81 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.79475 | 0.119551 | -0.14175 | -0.13481 | -4.90 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.02538 | 0.198861 | -0.02696 | -0.02717 | -0.21 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.04331 | 0.334819 | -0.02597 | -0.02573 | +0.24 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.27944 | 0.021315 | -0.11120 | -0.10660 | -4.14 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.29517 | 0.13078 | -0.10547 | -0.10066 | -4.56 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.12679 | 0.032835 | 0.16783 | 0.16707 | -0.46 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.13666 | 0.582444 | 0.04088 | 0.04242 | +1.54 ps |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.2936 | 2.20882 | -0.05756 | -0.05910 | -1.54 ps |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.30844 | 0.027426 | 0.23419 | 0.22851 | -2.42 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.25354 | 0.048651 | 0.23665 | 0.23357 | -1.30 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.41349 | 0.312349 | 0.22622 | 0.22611 | -0.05 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.41687 | 0.038682 | 0.29086 | 0.28702 | -1.32 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 1.20009 | 1.33204 | 0.27607 | 0.27526 | -0.29 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.06585 | 0.06585 | 0.16233 | 0.16535 | +1.86 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.69062 | 0.69062 | 1.15103 | 1.15103 | +0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 1.0572 | 1.0572 | 1.76200 | 1.76200 | +0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 2.18067 | 2.18067 | 3.63445 | 3.63445 | -0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.0201 | 0.052207 | 0.16525 | 0.16516 | -0.06 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.26852 | 0.21982 | 0.20133 | 0.20216 | +0.41 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.38194 | 0.231971 | 0.23273 | 0.23258 | -0.06 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.64335 | 0.41419 | 0.27314 | 0.27289 | -0.09 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.02272 | 1.47342 | -0.01871 | -0.01981 | -1.10 ps |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.80295 | 0.137088 | -0.30567 | -0.30307 | -0.85 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 1.54375 | 0.375585 | -0.40946 | -0.40840 | -0.26 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 2.06738 | 0.140536 | -0.52224 | -0.51857 | -0.70 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.02886 | 0.395664 | 0.03860 | 0.03384 | -4.76 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.05217 | 0.200881 | -0.00533 | -0.00715 | -1.82 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.31228 | 0.024957 | -0.12034 | -0.11509 | -4.37 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.44963 | 0.636064 | -0.01280 | -0.01394 | -1.14 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.09149 | 0.368838 | -0.10922 | -0.10751 | -1.56 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.48745 | 0.643597 | -0.18381 | -0.18322 | -0.32 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.82504 | 0.03165 | -0.25452 | -0.25040 | -1.62 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.98274 | 0.392644 | -0.24554 | -0.24246 | -1.25 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.02892 | 0.488502 | -0.04102 | -0.03972 | +1.30 ps |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.61262 | 0.087152 | 0.13684 | 0.13521 | -1.19 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.68107 | 0.388822 | 0.07040 | 0.07227 | +1.87 ps |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 1.0165 | 0.710081 | 0.05129 | 0.05237 | +1.07 ps |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.06092 | 1.33571 | 0.21614 | 0.21686 | +0.33 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.09065 | 0.078537 | 0.12575 | 0.12541 | -0.28 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.13632 | 0.104246 | 0.13871 | 0.13877 | +0.04 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.58628 | 0.352935 | 0.21696 | 0.21738 | +0.19 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.1536 | 0.1536 | 0.25600 | 0.25682 | +0.32 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.16373 | 0.16373 | 0.27288 | 0.27321 | +0.12 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 1.71648 | 1.71648 | 2.86080 | 2.86080 | -0.00 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 2.14995 | 2.14995 | 3.58325 | 3.58325 | -0.00 % | yes |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.20738 | 0.649849 | -0.13715 | -0.13445 | -1.97 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.84079 | 0.582526 | -0.19384 | -0.19072 | -1.61 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.99834 | 0.082575 | -0.21757 | -0.21513 | -1.12 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 1.14124 | 0.148827 | -0.21855 | -0.21722 | -0.61 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.03639 | 0.443381 | 0.01251 | 0.01018 | -2.34 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.30866 | 1.62729 | 0.02240 | 0.02214 | -0.26 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.31213 | 0.893827 | -0.01842 | -0.01988 | -1.46 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.32281 | 0.154647 | -0.11306 | -0.10949 | -3.16 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.02608 | 1.86297 | 0.28366 | 0.28421 | +0.19 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.06012 | 0.091709 | 0.11518 | 0.11681 | +1.41 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.11749 | 0.086286 | 0.13273 | 0.13253 | -0.15 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.17918 | 0.030551 | 0.15555 | 0.15572 | +0.11 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.0275 | 0.085099 | 0.06618 | 0.06834 | +2.16 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.07984 | 0.072796 | 0.09051 | 0.09092 | +0.45 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.08398 | 0.038534 | 0.10759 | 0.10577 | -1.69 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.44166 | 0.087364 | 0.16263 | 0.16261 | -0.02 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.04266 | 0.04266 | 0.11167 | 0.11281 | +1.02 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.14167 | 0.14167 | 0.23612 | 0.24074 | +1.96 % | yes |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.67262 | 0.67262 | 1.12103 | 1.12103 | +0.00 % | yes |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 2.00963 | 2.00963 | 3.34938 | 3.34938 | +0.00 % | yes |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.0256 | 0.0256 | 0.08812 | 0.08846 | +0.39 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.10518 | 0.10518 | 0.17530 | 0.18160 | +3.60 % | yes |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.33006 | 0.33006 | 0.55010 | 0.55010 | +0.00 % | yes |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.91698 | 0.91698 | 1.52830 | 1.52830 | +0.00 % | yes |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.01963 | 0.261288 | -0.09375 | -0.08969 | -4.33 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.03201 | 0.196971 | -0.07743 | -0.07595 | +1.48 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.08219 | 0.981328 | -0.15862 | -0.15576 | -1.80 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.39649 | 0.083828 | 0.00184 | 0.00269 | +0.85 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.03095 | 2.27355 | 0.26692 | 0.26513 | -0.67 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.03588 | 0.253269 | 0.10962 | 0.10685 | -2.53 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.19448 | 0.083477 | 0.03793 | 0.03762 | -0.32 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.22065 | 0.983223 | 0.16197 | 0.15908 | -1.79 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.07728 | 0.07728 | 0.13887 | 0.16203 | +16.68 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.12582 | 0.12582 | 0.20970 | 0.22563 | +7.59 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.3737 | 0.3737 | 0.62283 | 0.62283 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.72102 | 0.72102 | 1.20170 | 1.20170 | -0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.23335 | 0.23335 | 0.38892 | 0.38892 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.57838 | 0.57838 | 0.96397 | 0.96397 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.66126 | 0.66126 | 1.10210 | 1.10210 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 1.00517 | 1.00517 | 1.67528 | 1.67528 | +0.00 % | yes |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.10845 | 0.028297 | -0.05833 | -0.05766 | +0.67 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.12938 | 0.129773 | -0.02817 | -0.03060 | -2.42 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.15144 | 0.447457 | 0.02157 | 0.01952 | -2.05 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 2.38733 | 0.069997 | -0.16610 | -0.16507 | -0.62 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.03708 | 0.037793 | -0.06821 | -0.06955 | -1.34 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.1042 | 0.070541 | -0.08426 | -0.08536 | +1.31 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.3752 | 0.027588 | -0.16166 | -0.15773 | -2.43 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.87533 | 0.540196 | -0.19826 | -0.19556 | -1.36 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.04566 | 0.145874 | 0.02848 | 0.02994 | +1.45 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.0537 | 1.12125 | -0.06616 | -0.06390 | +2.25 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.44964 | 1.81679 | -0.04631 | -0.04505 | +1.26 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 1.05702 | 1.975 | -0.01833 | -0.01849 | -0.17 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.05141 | 0.061073 | 0.11216 | 0.11200 | -0.15 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.1286 | 0.822666 | 0.12733 | 0.12595 | -1.08 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.58768 | 0.052039 | 0.24477 | 0.24189 | -1.18 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 1.39188 | 0.067167 | 0.35527 | 0.35405 | -0.34 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.35583 | 0.35583 | 0.59305 | 0.59305 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.37753 | 0.37753 | 0.62922 | 0.62922 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 1.14111 | 1.14111 | 1.90185 | 1.90185 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 1.69866 | 1.69866 | 2.83110 | 2.83110 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.02886 | 0.02886 | 0.13002 | 0.13051 | +0.38 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.08565 | 0.08565 | 0.14275 | 0.17000 | +19.09 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.61632 | 0.61632 | 1.02720 | 1.02720 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 1.86045 | 1.86045 | 3.10075 | 3.10075 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.02635 | 0.213222 | -0.04235 | -0.04517 | -2.81 ps |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.03673 | 0.824779 | 0.04976 | 0.04416 | -5.60 ps |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.06614 | 1.91697 | 0.13581 | 0.13138 | -3.26 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.27978 | 0.126208 | -0.14656 | -0.14191 | -3.18 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.02899 | 0.079083 | -0.10117 | -0.10287 | +1.68 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.46753 | 0.786437 | -0.17557 | -0.17481 | -0.43 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 1.33615 | 0.024477 | -0.39643 | -0.39504 | -0.35 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 1.37036 | 1.41345 | -0.30013 | -0.29892 | -0.40 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.02216 | 0.043627 | 0.19283 | 0.19296 | +0.07 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.06632 | 0.748084 | 0.05573 | 0.06154 | +5.82 ps |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.12376 | 0.135059 | 0.18592 | 0.18882 | +1.56 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 1.86803 | 0.04787 | 0.49167 | 0.48445 | -1.47 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.02265 | 0.575925 | 0.08131 | 0.08187 | +0.69 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.04868 | 0.073165 | 0.15820 | 0.16023 | +1.29 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.25352 | 0.027579 | 0.24916 | 0.24492 | -1.70 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.39293 | 0.069301 | 0.27421 | 0.27052 | -1.35 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.03431 | 0.03431 | 0.15876 | 0.15924 | +0.30 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.07922 | 0.07922 | 0.16584 | 0.18599 | +12.15 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.63761 | 0.63761 | 1.06268 | 1.06268 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 1.19718 | 1.19718 | 1.99530 | 1.99530 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.04091 | 0.029814 | 0.09344 | 0.09341 | -0.04 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.08885 | 0.033986 | 0.11187 | 0.11068 | -1.06 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.11247 | 0.03515 | 0.12024 | 0.11948 | -0.63 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.71821 | 0.077125 | 0.24704 | 0.24319 | -1.56 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.03339 | 0.021838 | -0.05254 | -0.05134 | +1.20 ps |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.03698 | 0.581272 | 0.06411 | 0.06217 | -1.94 ps |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.38518 | 0.229516 | -0.09936 | -0.09669 | -2.69 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.35201 | 0.109264 | -0.26856 | -0.26935 | +0.29 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.02523 | 0.090369 | -0.11384 | -0.11503 | +1.05 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.08262 | 0.321892 | -0.07485 | -0.07897 | -4.12 ps |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.49722 | 2.12536 | 0.00361 | 0.00185 | -1.76 ps |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.60637 | 0.401559 | -0.18224 | -0.18162 | -0.34 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.03171 | 0.030116 | -0.15125 | -0.15090 | -0.23 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.43385 | 0.338134 | -0.23462 | -0.23286 | -0.75 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 1.06816 | 0.073864 | -0.39402 | -0.39049 | -0.90 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 2.17044 | 0.110081 | -0.54298 | -0.54005 | -0.54 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.02393 | 0.585528 | 0.10322 | 0.10561 | +2.32 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.10235 | 0.315709 | 0.17151 | 0.17708 | +3.25 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.12387 | 0.061689 | 0.25404 | 0.25427 | +0.09 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.71987 | 0.797643 | 0.23288 | 0.23332 | +0.19 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.13995 | 1.47173 | 0.10869 | 0.10996 | +1.18 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.23603 | 0.460539 | 0.19777 | 0.19768 | -0.05 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.8585 | 0.021312 | 0.44013 | 0.43231 | -1.78 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.99124 | 0.153618 | 0.42058 | 0.41558 | -1.19 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.10104 | 1.10522 | 0.05603 | 0.05378 | -2.24 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.29091 | 0.344184 | -0.08817 | -0.08842 | +0.28 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.41435 | 0.205157 | -0.14253 | -0.14000 | -1.77 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.46816 | 0.077026 | -0.18784 | -0.18685 | -0.53 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.21546 | 1.65234 | 0.02710 | 0.02588 | -1.22 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.33816 | 0.692896 | -0.08720 | -0.08804 | +0.96 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 1.1654 | 0.267607 | -0.25807 | -0.26021 | +0.83 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 1.88238 | 0.020781 | -0.39349 | -0.39069 | -0.71 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.04163 | 0.059556 | 0.19783 | 0.19815 | +0.16 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.06327 | 0.342312 | 0.15113 | 0.15454 | +2.26 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.48217 | 0.301596 | 0.22406 | 0.23460 | +4.70 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.63764 | 0.065121 | 0.31726 | 0.31351 | -1.18 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.04411 | 0.253315 | 0.17652 | 0.18133 | +2.72 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.47163 | 1.95485 | 0.16849 | 0.16878 | +0.17 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.80149 | 0.035227 | 0.41279 | 0.40839 | -1.06 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 1.49036 | 1.94357 | 0.36924 | 0.36678 | -0.67 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.0273 | 0.0273 | 0.09728 | 0.09798 | +0.71 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.05033 | 0.05033 | 0.11652 | 0.11683 | +0.27 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.15035 | 0.15035 | 0.25058 | 0.25550 | +1.96 % | yes |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.32641 | 0.32641 | 0.54402 | 0.54402 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.08339 | 0.088055 | 0.03932 | 0.04032 | +1.01 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.09632 | 0.362903 | -0.03727 | -0.03279 | +4.49 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.10179 | 0.237294 | -0.00616 | -0.00222 | +3.93 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 1.5253 | 0.026484 | 0.60725 | 0.60946 | +0.36 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.0342 | 0.147215 | 0.07665 | 0.07638 | -0.26 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.08667 | 0.026685 | 0.01525 | 0.01602 | +0.77 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.30582 | 1.74501 | 0.23275 | 0.23163 | -0.48 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.43263 | 0.024421 | -0.04068 | -0.03878 | +1.90 ps |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.04668 | 0.04668 | 0.17138 | 0.17240 | +0.60 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.13149 | 0.13149 | 0.21915 | 0.24576 | +12.14 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.77757 | 0.77757 | 1.29595 | 1.29595 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.83163 | 0.83163 | 1.38605 | 1.38605 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.05297 | 0.05297 | 0.12961 | 0.12976 | +0.12 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.08418 | 0.08418 | 0.14200 | 0.16794 | +18.27 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.74861 | 0.74861 | 1.24768 | 1.24768 | -0.00 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.81649 | 0.81649 | 1.36082 | 1.36082 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.02927 | 0.405199 | -0.04947 | -0.05261 | -3.14 ps |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.04006 | 0.046812 | -0.12618 | -0.12680 | +0.50 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.05141 | 0.301461 | -0.07116 | -0.07516 | -3.99 ps |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 1.08409 | 0.03819 | -0.31826 | -0.31452 | -1.17 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.02449 | 0.124475 | -0.13588 | -0.13725 | +1.01 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.05079 | 0.053212 | -0.15288 | -0.15280 | -0.06 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.75195 | 0.481465 | -0.28291 | -0.27667 | -2.21 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 1.06594 | 0.028103 | -0.35595 | -0.35200 | -1.11 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.03049 | 0.035458 | 0.24217 | 0.24178 | -0.16 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.03308 | 0.535759 | 0.11968 | 0.12098 | +1.09 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.04123 | 1.79938 | -0.00485 | -0.00053 | +4.32 ps |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.23309 | 0.080814 | 0.28380 | 0.28158 | -0.78 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.02869 | 0.708416 | 0.16856 | 0.17053 | +1.17 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.08486 | 0.206081 | 0.23713 | 0.23921 | +0.88 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.33941 | 0.159864 | 0.32067 | 0.31556 | -1.59 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.36715 | 0.05285 | 0.35716 | 0.35164 | -1.55 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.03657 | 0.03657 | 0.13698 | 0.13723 | +0.18 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.04667 | 0.04667 | 0.14492 | 0.14520 | +0.19 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.31221 | 0.31221 | 0.52035 | 0.52035 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 1.06436 | 1.06436 | 1.77393 | 1.77393 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.10948 | 1.04234 | 0.08194 | 0.08435 | +2.94 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.21449 | 0.026114 | 0.23823 | 0.23691 | -0.55 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.54008 | 0.163614 | 0.28508 | 0.28482 | -0.09 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.92206 | 0.145552 | 0.37559 | 0.37215 | -0.92 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.08107 | 0.952212 | -0.06126 | -0.06326 | -1.99 ps |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.12004 | 0.13412 | -0.13560 | -0.13751 | +1.41 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.13289 | 0.046158 | -0.15941 | -0.15929 | -0.07 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.74608 | 0.341596 | -0.26714 | -0.26543 | -0.64 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.02 | 2.06867 | 0.09626 | 0.09310 | -3.28 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.04701 | 0.420926 | -0.05224 | -0.05500 | -2.76 ps |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.08344 | 0.03944 | -0.14242 | -0.14231 | -0.07 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.10803 | 2.06019 | 0.06826 | 0.06596 | -2.30 ps |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.04289 | 0.020716 | -0.15643 | -0.15646 | +0.02 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.08559 | 0.106498 | -0.15776 | -0.15950 | +1.10 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.83441 | 1.15512 | -0.26071 | -0.25467 | -2.32 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.99299 | 0.068272 | -0.34041 | -0.33549 | -1.45 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.0389 | 0.776938 | 0.08953 | 0.09466 | +5.73 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.05396 | 0.266876 | 0.17350 | 0.17828 | +2.75 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.23657 | 0.117439 | 0.27068 | 0.26905 | -0.60 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.63306 | 0.286044 | 0.30075 | 0.30155 | +0.27 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.02949 | 0.448335 | 0.18984 | 0.19181 | +1.03 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.04491 | 0.875558 | 0.16101 | 0.16420 | +1.98 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.0969 | 0.073952 | 0.27164 | 0.27376 | +0.78 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.29236 | 0.024021 | 0.35317 | 0.34750 | -1.60 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.03212 | 0.085083 | -0.12278 | -0.12371 | +0.76 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.06815 | 0.031006 | -0.15116 | -0.15177 | +0.40 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.07845 | 0.020741 | -0.15762 | -0.15814 | +0.33 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.86242 | 0.189 | -0.23909 | -0.23472 | -1.83 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.02168 | 0.065741 | -0.14456 | -0.14484 | +0.19 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.06289 | 0.137689 | -0.15192 | -0.15062 | -0.86 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.06968 | 0.124752 | -0.15504 | -0.15436 | -0.44 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.48392 | 2.18622 | -0.05112 | -0.05226 | -1.14 ps |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.23436 | 0.270224 | 0.30458 | 0.30485 | +0.09 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.39399 | 0.425367 | 0.31036 | 0.30902 | -0.43 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.64005 | 1.32112 | 0.27281 | 0.27012 | -0.99 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.9964 | 0.045623 | 0.42784 | 0.42393 | -0.91 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.02691 | 1.42453 | 0.12718 | 0.12885 | +1.31 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.15625 | 0.676941 | 0.21598 | 0.21815 | +1.00 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.22759 | 0.394239 | 0.26032 | 0.26258 | +0.87 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.66076 | 0.042958 | 0.41529 | 0.41228 | -0.72 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.02423 | 0.02423 | 0.12964 | 0.13003 | +0.30 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.31828 | 0.31828 | 0.53047 | 0.53047 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.68831 | 0.68831 | 1.14718 | 1.14718 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 2.32909 | 2.32909 | 3.88182 | 3.88182 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.02149 | 0.02149 | 0.08433 | 0.08602 | +2.00 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.05284 | 0.05284 | 0.10171 | 0.10195 | +0.24 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.2455 | 0.2455 | 0.40917 | 0.40917 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.24948 | 0.24948 | 0.41580 | 0.41580 | +0.00 % | yes |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.10387 | 0.620333 | -0.00725 | -0.01047 | -3.22 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.22067 | 0.463497 | -0.06379 | -0.06241 | +1.39 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.23373 | 0.03498 | -0.13699 | -0.13263 | -3.18 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.74876 | 0.072124 | -0.21491 | -0.20843 | -3.01 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.14044 | 0.81649 | -0.06559 | -0.06679 | -1.21 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.18123 | 0.099688 | -0.11004 | -0.11040 | +0.33 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.44401 | 0.04959 | -0.18307 | -0.18074 | -1.27 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.6946 | 0.111487 | -0.21691 | -0.21279 | -1.90 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.02801 | 1.93324 | -0.06975 | -0.06595 | +3.80 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.05118 | 0.809314 | 0.00843 | 0.01104 | +2.61 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.70266 | 0.079326 | 0.23806 | 0.23516 | -1.22 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 1.48159 | 0.184357 | 0.30518 | 0.30381 | -0.45 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.04743 | 1.84253 | 0.09362 | 0.09248 | -1.22 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.23775 | 0.122953 | 0.16382 | 0.16244 | -0.84 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.40824 | 0.084997 | 0.21480 | 0.21266 | -1.00 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.59932 | 0.145248 | 0.24347 | 0.24255 | -0.38 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.2181 | 0.456082 | -0.06343 | -0.06247 | +0.96 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.3268 | 0.032021 | -0.15362 | -0.14900 | -3.01 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.34127 | 0.022442 | -0.15820 | -0.15329 | -3.11 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.38073 | 0.084251 | -0.15345 | -0.14906 | -2.86 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.0732 | 0.036207 | -0.08549 | -0.08648 | +1.16 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.11348 | 0.022635 | -0.10688 | -0.10598 | -0.84 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.95112 | 0.375234 | -0.25806 | -0.25455 | -1.36 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 1.69679 | 0.76307 | -0.33494 | -0.33198 | -0.88 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.02189 | 1.09418 | -0.01285 | -0.01102 | +1.83 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.02367 | 0.20277 | 0.06810 | 0.06911 | +1.01 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.04203 | 0.937203 | 0.00465 | 0.00777 | +3.12 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.09056 | 0.072268 | 0.11126 | 0.11220 | +0.84 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.0197 | 0.028531 | 0.11352 | 0.11428 | +0.67 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.02634 | 2.34686 | 0.09104 | 0.09133 | +0.32 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.03132 | 0.549166 | 0.08917 | 0.08951 | +0.37 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.28198 | 0.620567 | 0.18013 | 0.17397 | -3.42 % |  |

</details>

## Whole timed paths

Each path simulated as one transistor-level netlist (ngspice) and timed by OpenSTA from the written Liberty with a propagated clock; arrival at the path end from the clock port's 50 % crossing. Bar: |error| <= 10 %.

- `flop_to_latch`: dfrbp_2 CLK->Q, inv_1, nand2_1 (B=1), nor2_1 (B=0), buf_1, into dlhq_1 D (latch closed); end `ulat/D`
- `clock_gate_to_flop`: lgcp_1 CLK->GCLK (GATE=1) clocks dfrbp_2, then inv_1, inv_1 to an output with 20 fF; end `out`

| path | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| flop_to_latch | 0.2 | fall | 0.4912 | 0.4881 | -0.63 |
| flop_to_latch | 0.2 | rise | 0.5237 | 0.5226 | -0.21 |
| flop_to_latch | 0.9 | fall | 0.6241 | 0.6182 | -0.94 |
| flop_to_latch | 0.9 | rise | 0.6463 | 0.6422 | -0.64 |
| clock_gate_to_flop | 0.2 | rise | 0.5307 | 0.5296 | -0.21 |
| clock_gate_to_flop | 0.2 | fall | 0.5056 | 0.5040 | -0.33 |
| clock_gate_to_flop | 0.9 | rise | 0.6441 | 0.6433 | -0.12 |
| clock_gate_to_flop | 0.9 | fall | 0.6190 | 0.6178 | -0.20 |

Worst |error| over whole paths: **0.94 %** — within the 10 % bar.

