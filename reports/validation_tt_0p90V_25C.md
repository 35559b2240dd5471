# Validation at `tt_0p90V_25C`

Made by `osprey-latch validate --corners tt_0p90V_25C`. Corner: tt_0p90V_25C (mos_tt, 0.9 V, 25 C, typ). Library: `osprey_latch_tt_0p90V_25C.lib`. Liberty values are what OpenSTA computes from it (`report_dcalc`, `report_checks`): this project does not interpolate its own tables for the reference.

## Delays and transitions at off-grid points

Worst |error|: delays **2.52 %**, transitions **2.33 %** over 1552 values — within the 5 % bar.

Points per arc and output: 8 (seeded, log-uniform inside the 7x7 grid, at least 3 % from every grid line). Bar: worst |error| <= 5 %. Error = (OpenSTA from Liberty - ngspice) / ngspice.

| cell | arc | output | kind | values | median abs % | worst % | at slew / load |
|---|---|---|---|---:|---:|---:|---|
| sg13g2_a21oi_1 | A1.combinational.any | Y | delay | 16 | 0.99 | -1.60 | 0.81561 ns / 0.005829 pF |
| sg13g2_a21oi_1 | A1.combinational.any | Y | transition | 16 | 0.97 | +2.04 | 1.9002 ns / 0.053726 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | delay | 16 | 0.08 | -1.09 | 2.30145 ns / 0.005687 pF |
| sg13g2_a21oi_1 | A2.combinational.any | Y | transition | 16 | 0.08 | +1.42 | 1.57414 ns / 0.069476 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.15 | -1.51 | 0.23581 ns / 0.00149 pF |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.76 | +2.33 | 0.116 ns / 0.002508 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.96 | -2.52 | 1.99301 ns / 0.017984 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 0.87 | -1.68 | 1.63659 ns / 0.002103 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | delay | 16 | 0.51 | -2.03 | 0.876 ns / 0.005983 pF |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | transition | 16 | 0.77 | +1.86 | 0.52701 ns / 0.041815 pF |
| sg13g2_and2_1 | A.combinational.any | X | delay | 16 | 0.14 | -0.81 | 0.23599 ns / 0.004875 pF |
| sg13g2_and2_1 | A.combinational.any | X | transition | 16 | 0.04 | +1.68 | 0.23599 ns / 0.004875 pF |
| sg13g2_and2_1 | B.combinational.any | X | delay | 16 | 0.16 | -1.62 | 1.5812 ns / 0.001383 pF |
| sg13g2_and2_1 | B.combinational.any | X | transition | 16 | 0.13 | -0.83 | 2.09579 ns / 0.001272 pF |
| sg13g2_buf_1 | A.combinational.any | X | delay | 16 | 0.23 | -1.54 | 0.86692 ns / 0.007728 pF |
| sg13g2_buf_1 | A.combinational.any | X | transition | 16 | 0.20 | +1.12 | 0.26951 ns / 0.004583 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | delay | 16 | 0.04 | -0.64 | 0.75314 ns / 0.00325 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | transition | 16 | 0.14 | +0.35 | 0.31895 ns / 0.016171 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | delay | 16 | 0.16 | -0.80 | 0.5089 ns / 0.002819 pF |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | transition | 16 | 0.15 | -0.50 | 0.31895 ns / 0.016171 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | delay | 8 | 0.52 | -0.91 | 1.90004 ns / 0.007362 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | transition | 8 | 0.13 | +0.21 | 0.08898 ns / 0.011634 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | delay | 8 | 0.67 | -1.06 | 1.90004 ns / 0.007362 pF |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | transition | 8 | 0.20 | +0.95 | 0.94583 ns / 0.001288 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | delay | 16 | 0.21 | -0.62 | 1.50482 ns / 0.095499 pF |
| sg13g2_dlhq_1 | D.combinational.any | Q | transition | 16 | 0.04 | +0.38 | 0.02834 ns / 0.003299 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | delay | 16 | 0.38 | -1.24 | 1.79089 ns / 0.009094 pF |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | transition | 16 | 0.12 | +0.56 | 1.79089 ns / 0.009094 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | delay | 16 | 0.45 | -0.59 | 0.73944 ns / 0.017582 pF |
| sg13g2_dllrq_1 | D.combinational.any | Q | transition | 16 | 0.10 | +0.34 | 0.09984 ns / 0.020518 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | delay | 16 | 0.27 | -0.71 | 1.5105 ns / 0.08221 pF |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | transition | 16 | 0.05 | +0.38 | 0.22162 ns / 0.002329 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | delay | 8 | 0.26 | -1.13 | 2.22978 ns / 0.002736 pF |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | transition | 8 | 0.12 | -0.39 | 2.22978 ns / 0.002736 pF |
| sg13g2_inv_1 | A.combinational.any | Y | delay | 16 | 0.17 | -2.11 | 0.40216 ns / 0.008651 pF |
| sg13g2_inv_1 | A.combinational.any | Y | transition | 16 | 0.99 | +1.38 | 2.21985 ns / 0.088583 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.11 | -1.13 | 1.90594 ns / 0.071658 pF |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.09 | -1.09 | 2.23795 ns / 0.004774 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | delay | 16 | 0.06 | -1.17 | 0.27432 ns / 0.006848 pF |
| sg13g2_nand2_1 | A.combinational.any | Y | transition | 16 | 0.04 | +2.05 | 0.22293 ns / 0.013717 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | delay | 16 | 0.02 | -1.16 | 0.35404 ns / 0.008939 pF |
| sg13g2_nand2_1 | B.combinational.any | Y | transition | 16 | 0.01 | +1.78 | 0.4037 ns / 0.02467 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | delay | 16 | 0.01 | -1.16 | 0.26618 ns / 0.00118 pF |
| sg13g2_nor2_1 | A.combinational.any | Y | transition | 16 | 0.01 | +1.54 | 0.18751 ns / 0.007768 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | delay | 16 | 0.02 | -2.04 | 1.01882 ns / 0.007957 pF |
| sg13g2_nor2_1 | B.combinational.any | Y | transition | 16 | 0.03 | +1.61 | 0.90015 ns / 0.020916 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | delay | 16 | 0.64 | -2.08 | 1.8235 ns / 0.004991 pF |
| sg13g2_o21ai_1 | A1.combinational.any | Y | transition | 16 | 0.21 | +1.78 | 0.44657 ns / 0.017478 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | delay | 16 | 0.04 | -1.90 | 1.55817 ns / 0.0027 pF |
| sg13g2_o21ai_1 | A2.combinational.any | Y | transition | 16 | 0.01 | -1.62 | 1.55817 ns / 0.0027 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | delay | 16 | 0.01 | -1.96 | 0.97194 ns / 0.00404 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | transition | 16 | 0.10 | -1.32 | 0.97194 ns / 0.00404 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | delay | 16 | 0.50 | -1.76 | 0.98031 ns / 0.002096 pF |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | transition | 16 | 0.73 | +2.27 | 1.54186 ns / 0.083888 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | delay | 16 | 0.02 | -1.96 | 1.50572 ns / 0.00447 pF |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | transition | 16 | 0.07 | -1.68 | 1.50572 ns / 0.00447 pF |
| sg13g2_or2_1 | A.combinational.any | X | delay | 16 | 0.36 | -1.04 | 2.23483 ns / 0.002318 pF |
| sg13g2_or2_1 | A.combinational.any | X | transition | 16 | 0.06 | -0.63 | 2.23483 ns / 0.002318 pF |
| sg13g2_or2_1 | B.combinational.any | X | delay | 16 | 0.51 | -1.69 | 1.69281 ns / 0.010115 pF |
| sg13g2_or2_1 | B.combinational.any | X | transition | 16 | 0.36 | +1.47 | 0.20504 ns / 0.002455 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.29 | -1.03 | 1.8794 ns / 0.002929 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.14 | +0.79 | 0.11535 ns / 0.001519 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.35 | -1.13 | 1.8794 ns / 0.002929 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.24 | -0.64 | 0.13035 ns / 0.005213 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.31 | -0.68 | 0.99022 ns / 0.010097 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.07 | -0.58 | 1.174 ns / 0.001366 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.35 | -0.84 | 0.99022 ns / 0.010097 pF |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.09 | +0.62 | 1.174 ns / 0.001366 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.05 | -0.53 | 0.75576 ns / 0.035028 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.06 | -0.16 | 0.18797 ns / 0.001121 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.12 | -0.57 | 0.75576 ns / 0.035028 pF |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.15 | -0.35 | 0.13182 ns / 0.004501 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | delay | 8 | 0.16 | -1.43 | 1.60582 ns / 0.00241 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | transition | 8 | 0.05 | +0.36 | 1.35488 ns / 0.008263 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | delay | 8 | 0.19 | -1.61 | 1.60582 ns / 0.00241 pF |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | transition | 8 | 0.06 | +0.36 | 1.44779 ns / 0.030832 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | delay | 16 | 0.02 | -0.52 | 0.39642 ns / 0.018836 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | transition | 16 | 0.05 | +0.38 | 0.07467 ns / 0.004904 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | delay | 16 | 0.08 | -0.75 | 0.39642 ns / 0.018836 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | transition | 16 | 0.04 | -0.79 | 0.07467 ns / 0.004904 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | delay | 16 | 0.02 | -0.41 | 2.33726 ns / 0.027694 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | transition | 16 | 0.06 | +1.05 | 0.08805 ns / 0.001342 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | delay | 16 | 0.05 | -0.50 | 0.37894 ns / 0.031585 pF |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | transition | 16 | 0.25 | -0.82 | 0.08677 ns / 0.001721 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | delay | 8 | 0.03 | -0.45 | 0.38738 ns / 0.002378 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | transition | 8 | 0.15 | +0.25 | 0.02219 ns / 0.006019 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | delay | 8 | 0.10 | -0.56 | 0.38738 ns / 0.002378 pF |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | transition | 8 | 0.23 | -1.62 | 0.04689 ns / 0.001299 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | delay | 16 | 0.11 | -1.47 | 0.85687 ns / 0.009547 pF |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | transition | 16 | 0.15 | -0.56 | 0.51485 ns / 0.001356 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | delay | 16 | 0.23 | -1.35 | 0.95815 ns / 0.003756 pF |
| sg13g2_xnor2_1 | A.combinational.B | Y | transition | 16 | 0.07 | +0.81 | 0.29601 ns / 0.001386 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | delay | 16 | 0.56 | -1.73 | 1.76045 ns / 0.011695 pF |
| sg13g2_xnor2_1 | A.combinational.nB | Y | transition | 16 | 0.37 | +0.88 | 0.54893 ns / 0.026235 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | delay | 16 | 0.45 | -1.48 | 0.86038 ns / 0.001142 pF |
| sg13g2_xnor2_1 | B.combinational.A | Y | transition | 16 | 0.20 | +1.91 | 0.25254 ns / 0.001054 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | delay | 16 | 0.12 | -2.02 | 0.90637 ns / 0.017116 pF |
| sg13g2_xnor2_1 | B.combinational.nA | Y | transition | 16 | 0.39 | +1.41 | 0.90637 ns / 0.017116 pF |
| sg13g2_xor2_1 | A.combinational.B | X | delay | 16 | 0.04 | -1.22 | 0.46783 ns / 0.00517 pF |
| sg13g2_xor2_1 | A.combinational.B | X | transition | 16 | 0.02 | +1.04 | 0.46783 ns / 0.00517 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | delay | 16 | 0.08 | -1.78 | 1.86564 ns / 0.002877 pF |
| sg13g2_xor2_1 | A.combinational.nB | X | transition | 16 | 0.02 | +0.85 | 0.98965 ns / 0.002741 pF |
| sg13g2_xor2_1 | B.combinational.A | X | delay | 16 | 0.13 | -1.80 | 0.95847 ns / 0.001228 pF |
| sg13g2_xor2_1 | B.combinational.A | X | transition | 16 | 0.23 | +1.54 | 0.28291 ns / 0.008907 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | delay | 16 | 0.21 | -1.17 | 0.81525 ns / 0.013601 pF |
| sg13g2_xor2_1 | B.combinational.nA | X | transition | 16 | 0.05 | +0.47 | 0.43088 ns / 0.034434 pF |

![error vs slew and load](validation_tt_0p90V_25C.png)

## Timing checks at off-grid points

300 values in 75 tables: worst |error| **12.60 %** over 267 values not near zero, **9.09 ps** over 33 near-zero values -- **not all within** the rule below.

- **Points.** 4 per table: (constrained-pin slew, related-pin slew) for setup, hold, recovery and removal, the pin's slew for min_pulse_width; seeded per corner, cell, check and table, log-uniform inside the check grid and at least 3 % from every grid line.
- **Direct value.** The table's own root search at that point (osprey_latch/measure/constraint.py: pushout X = 10 %, 2 ps resolution, the same transient settings), each side-input case searched and the largest kept, as for a table point; each point measures its own relaxed reference and starts from the same first guess as a table corner (zero separation; a pulse width at its full-ramp floor): the Liberty under test does not steer the search.
- **Liberty value.** OpenSTA's `report_dcalc -min/-max -from u1/<related> -to u1/<pin>` `Check` value after `set_input_transition` on both ports, from a one-check view of the written library.
- **Rule.** Error = Liberty - direct. Where |direct| >= 78 ps: |error| <= 5 % of the direct value (the delay bar). Below it (near zero): |error| <= **3.9 ps**, from measured figures (reports/constraints_typ_1p20V_25C.md): both values are the passing end of a <= 2 ps bracket on the same side of the same criterion's crossing (2 ps), plus on each value the largest transient-step difference against a 2 ps-step reference, 0.70 ps, and that study's own 0.25 ps resolution (2 x 0.95 ps). That bound is the measurement's own; it does not cover interpolation error where the check value bows away from the bilinear surface between grid lines (measured: up to 21.5 ps of bow inside one related-slew interval near zero at ss_0p81V_m40C, and a kink where two side-input cases swap as the larger; `compare/checks.py`), so a miss here is the grid's, not the search's. 78 ps is where 5 % equals that bound (never below the 50 ps used against the shipped tables). The step study was made at typ_1p20V_25C.
- **Sign.** Error > 0 (Liberty larger) is pessimistic for every check type here (setup, hold, recovery, removal, pulse width all demand more margin); error < 0 is optimistic. Over the rule: **17** pessimistic and **12** optimistic values (worst optimistic: sg13g2_sdfbbp_1 SCE vs CLK hold_rising fall -7.39 ps).

| cell | check | table | values | median abs % | worst % | near zero | worst ps | at constrained / related slew | floor | runs | over: pess. / opt. | rule |
|---|---|---|---:|---:|---:|---:|---:|---|---:|---:|---|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 4 | 0.05 | -0.10 | 0 | - | 0.09971 ns | 2 | 36 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 4 | 1.82 | +9.03 | 0 | - | 0.25258 ns | 3 | 14 | 1 / 0 | **over** |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 4 | 3.35 | -4.64 | 2 | -3.36 | 0.6009 / 0.551312 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 4 | 2.52 | -3.51 | 2 | -6.07 | 0.18527 / 0.290658 ns | 0 | 29 | 0 / 1 | **over** |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 4 | 0.38 | -1.37 | 0 | - | 1.69855 / 0.069208 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 4 | 1.15 | +3.61 | 0 | - | 0.08524 / 0.837868 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 4 | 0.00 | -0.04 | 0 | - | 0.06184 ns | 3 | 8 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 4 | 0.36 | +0.73 | 1 | +3.54 | 0.20692 / 2.10981 ns | 0 | 25 | 0 / 0 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 4 | 1.32 | +2.15 | 0 | - | 0.22612 / 1.04669 ns | 0 | 42 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 4 | 2.48 | -3.91 | 2 | -4.76 | 0.60372 / 0.977854 ns | 0 | 42 | 0 / 1 | **over** |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 4 | 1.55 | -2.33 | 0 | - | 0.23698 / 1.32225 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 4 | 1.91 | -2.93 | 1 | +6.18 | 0.21774 / 0.759787 ns | 0 | 30 | 1 / 0 | **over** |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 4 | 0.65 | +2.35 | 0 | - | 0.03526 / 0.366505 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 4 | 0.00 | +0.80 | 0 | - | 0.04263 ns | 3 | 16 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 4 | 0.51 | +1.45 | 1 | -2.19 | 0.03736 / 1.75711 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 4 | 0.77 | -1.26 | 2 | -5.91 | 0.03369 / 0.249108 ns | 0 | 42 | 0 / 1 | **over** |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 4 | 0.95 | +1.67 | 0 | - | 0.11165 / 0.078077 ns | 0 | 39 | 0 / 0 | pass |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 4 | 0.54 | -0.80 | 0 | - | 0.78128 / 0.2399 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 4 | 5.81 | +12.60 | 0 | - | 0.10904 ns | 0 | 47 | 2 / 0 | **over** |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 4 | 0.22 | +2.55 | 0 | - | 0.07655 ns | 2 | 16 | 0 / 0 | pass |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 4 | 4.48 | -5.56 | 0 | - | 0.39783 / 0.023334 ns | 0 | 29 | 0 / 2 | **over** |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 4 | 2.90 | -3.05 | 2 | +2.68 | 0.20695 / 0.06753 ns | 0 | 40 | 0 / 0 | pass |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 4 | 1.30 | +7.19 | 0 | - | 0.09905 ns | 0 | 27 | 1 / 0 | **over** |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 4 | 1.39 | +6.80 | 0 | - | 0.12376 ns | 3 | 10 | 1 / 0 | **over** |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 4 | 2.94 | -3.15 | 1 | -4.11 | 0.11337 / 0.220716 ns | 0 | 37 | 0 / 1 | **over** |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 4 | 1.31 | +2.32 | 1 | -0.78 | 0.05107 / 0.092388 ns | 0 | 42 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 4 | 1.56 | -4.34 | 1 | +0.70 | 0.66229 / 0.541929 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 4 | 0.61 | +1.32 | 1 | +1.91 | 0.06692 / 1.48683 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 4 | 0.04 | +8.26 | 0 | - | 0.35082 ns | 1 | 50 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 4 | 0.07 | +8.40 | 0 | - | 0.10025 ns | 1 | 36 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 4.30 | +7.77 | 1 | -3.31 | 0.47134 / 0.704879 ns | 0 | 32 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 1.65 | +1.71 | 1 | -4.18 | 0.047 / 0.968005 ns | 0 | 40 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 0.28 | -0.46 | 0 | - | 1.05673 / 0.615914 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 1.05 | +4.64 | 0 | - | 0.10089 / 0.312908 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 4 | 1.11 | +2.34 | 0 | - | 0.40043 ns | 4 | 4 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.25 | -1.55 | 1 | +5.09 | 0.11175 / 0.605046 ns | 0 | 32 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 1.75 | +6.59 | 1 | -0.84 | 0.80946 / 2.38666 ns | 0 | 42 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 1.07 | +2.82 | 0 | - | 0.18421 / 0.252785 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 0.09 | -0.74 | 1 | -4.01 | 0.05975 / 1.05339 ns | 0 | 37 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 0.21 | +1.59 | 0 | - | 0.032 / 0.245502 ns | 0 | 27 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 0.95 | -1.11 | 0 | - | 1.71709 / 0.01965 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 4 | 0.45 | +4.47 | 1 | -7.39 | 0.05191 / 0.300489 ns | 0 | 70 | 0 / 1 | **over** |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 4 | 2.98 | +5.95 | 1 | +6.03 | 0.31055 / 1.22177 ns | 0 | 71 | 1 / 1 | **over** |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 4 | 0.71 | +4.58 | 0 | - | 0.04578 / 0.420631 ns | 0 | 58 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 4 | 1.53 | +5.82 | 0 | - | 0.67252 / 0.607228 ns | 0 | 64 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 4 | 0.28 | +0.56 | 0 | - | 0.02805 ns | 2 | 16 | 0 / 0 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 4 | 0.68 | +7.54 | 0 | - | 1.13414 / 0.873321 ns | 0 | 33 | 1 / 0 | **over** |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 4 | 3.60 | -3.62 | 1 | -0.25 | 0.11017 / 0.331243 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 4 | 0.08 | +4.05 | 0 | - | 0.32655 ns | 1 | 46 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 4 | 0.08 | +0.21 | 0 | - | 0.03004 ns | 2 | 32 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 4 | 0.40 | -2.08 | 0 | - | 0.72497 / 0.060241 ns | 0 | 31 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 4 | 1.03 | +2.16 | 0 | - | 0.04333 / 0.251459 ns | 0 | 30 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 4 | 4.61 | +7.99 | 2 | +9.09 | 0.39694 / 1.90704 ns | 0 | 30 | 2 / 0 | **over** |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 4 | 0.56 | +1.54 | 0 | - | 0.20314 / 0.368955 ns | 0 | 33 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 4 | 1.39 | +8.40 | 0 | - | 0.30963 ns | 2 | 14 | 1 / 0 | **over** |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 4 | 0.26 | +1.00 | 0 | - | 0.27991 / 0.706276 ns | 0 | 28 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 4 | 0.46 | +1.59 | 0 | - | 0.24255 / 0.677714 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 4 | 1.48 | +3.47 | 0 | - | 0.15958 / 0.428718 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 4 | 0.72 | -1.06 | 0 | - | 0.31138 / 0.041233 ns | 0 | 22 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 4 | 0.36 | -0.48 | 0 | - | 0.3219 / 0.149017 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 4 | 1.03 | +1.50 | 0 | - | 0.08493 / 1.46161 ns | 0 | 32 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 4 | 0.49 | -2.33 | 1 | -1.61 | 0.81392 / 0.1505 ns | 0 | 62 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 4 | 0.88 | -2.02 | 0 | - | 1.63051 / 0.108657 ns | 0 | 66 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 4 | 0.80 | +2.42 | 0 | - | 0.07888 / 2.00666 ns | 0 | 65 | 0 / 0 | pass |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 4 | 0.81 | +0.98 | 0 | - | 0.07522 / 1.44352 ns | 0 | 67 | 0 / 0 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 4 | 0.15 | +1.13 | 0 | - | 0.06114 ns | 2 | 17 | 0 / 0 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 4 | 0.08 | +1.32 | 0 | - | 0.0315 ns | 2 | 15 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 4 | 0.92 | -1.81 | 0 | - | 2.23138 / 0.396696 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 4 | 0.44 | -2.85 | 1 | -2.67 | 0.099 / 0.761273 ns | 0 | 41 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 4 | 2.59 | +3.63 | 0 | - | 0.13883 / 0.234243 ns | 0 | 34 | 0 / 0 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 4 | 1.36 | +3.73 | 0 | - | 0.0408 / 0.255821 ns | 0 | 29 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 4 | 1.29 | -2.32 | 0 | - | 0.70428 / 0.113852 ns | 0 | 36 | 0 / 0 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 4 | 0.32 | -0.32 | 3 | -4.08 | 0.02808 / 1.75923 ns | 0 | 42 | 0 / 1 | **over** |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 4 | 0.46 | -1.62 | 1 | +5.55 | 0.15497 / 0.666399 ns | 0 | 33 | 1 / 0 | **over** |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 4 | 0.72 | +2.33 | 0 | - | 0.17605 / 0.130108 ns | 0 | 31 | 0 / 0 | pass |

ngspice decks per value (summed over side-input cases): median 9, max 24; 0 ran, 2864 cache hits; 6 s wall for this section.

<details><summary>every value</summary>

| cell | check | table | constrained slew | related slew | direct | Liberty | error | floor |
|---|---|---|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.02187 | 0.02187 | 0.33373 | 0.33339 | -0.10 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.09971 | 0.09971 | 0.32962 | 0.32927 | -0.10 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.91269 | 0.91269 | 1.52115 | 1.52115 | -0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 2.22727 | 2.22727 | 3.71212 | 3.71212 | -0.00 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.16108 | 0.16108 | 0.33042 | 0.33196 | +0.47 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.25258 | 0.25258 | 0.42097 | 0.45898 | +9.03 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.37769 | 0.37769 | 0.62948 | 0.64947 | +3.17 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.6032 | 0.6032 | 1.00533 | 1.00533 | +0.00 % | yes |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.18884 | 0.237121 | -0.00957 | -0.01292 | -3.36 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.19413 | 0.573678 | 0.10006 | 0.09800 | -2.06 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.23119 | 0.271175 | -0.01675 | -0.01900 | -2.25 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.6009 | 0.551312 | -0.08054 | -0.07681 | -4.64 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.0416 | 1.38509 | 0.12102 | 0.11918 | -1.52 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.13459 | 0.087205 | -0.06955 | -0.06968 | -0.13 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.18527 | 0.290658 | -0.04380 | -0.04987 | -6.07 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.26261 | 0.159431 | -0.09706 | -0.09365 | -3.51 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.02152 | 0.023018 | 0.27354 | 0.27343 | -0.04 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.1531 | 0.050585 | 0.32433 | 0.32449 | +0.05 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 1.03765 | 0.221951 | 0.63456 | 0.63001 | -0.72 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 1.69855 | 0.069208 | 0.95110 | 0.93807 | -1.37 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.08524 | 0.837868 | 0.12161 | 0.12601 | +3.61 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.31788 | 1.00829 | 0.20361 | 0.20603 | +1.19 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 1.15455 | 0.022588 | 0.78737 | 0.78265 | -0.60 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 2.0185 | 0.051723 | 1.05210 | 1.04039 | -1.11 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.06184 | 0.06184 | 0.27086 | 0.27074 | -0.04 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.54226 | 0.54226 | 0.90377 | 0.90377 | +0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.6133 | 0.6133 | 1.02217 | 1.02217 | +0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.67709 | 0.67709 | 1.12848 | 1.12848 | +0.00 % | yes |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.04663 | 0.068286 | 0.30313 | 0.30421 | +0.36 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.16249 | 0.09163 | 0.34534 | 0.34787 | +0.73 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.20692 | 2.10981 | 0.05617 | 0.05971 | +3.54 ps |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.46774 | 0.065741 | 0.49952 | 0.49986 | +0.07 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.03855 | 0.454595 | -0.13131 | -0.13268 | +1.04 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.22612 | 1.04669 | -0.13608 | -0.13899 | +2.15 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.76766 | 0.044766 | -0.56193 | -0.55298 | -1.59 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 1.21694 | 0.671687 | -0.57504 | -0.57837 | +0.58 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.04282 | 2.31931 | 0.44163 | 0.43697 | -1.05 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.22661 | 0.436165 | -0.00474 | -0.00501 | -0.27 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.33187 | 0.085083 | -0.19058 | -0.18312 | -3.91 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.60372 | 0.977854 | 0.00932 | 0.00455 | -4.76 ps |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.03266 | 0.647024 | -0.11296 | -0.11447 | +1.34 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.23698 | 1.32225 | -0.16980 | -0.16585 | -2.33 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.33476 | 0.157733 | -0.29715 | -0.29192 | -1.76 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 2.2526 | 0.031199 | -0.79466 | -0.78902 | -0.71 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.07005 | 0.107744 | 0.08615 | 0.08564 | -0.59 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.21774 | 0.759787 | -0.06744 | -0.06125 | +6.18 ps |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.35839 | 0.075261 | 0.22438 | 0.21781 | -2.93 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 1.00818 | 0.041579 | 0.41620 | 0.40823 | -1.91 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.03526 | 0.366505 | 0.18843 | 0.19285 | +2.35 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.18357 | 1.40513 | 0.38681 | 0.38592 | -0.23 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 1.00382 | 0.410614 | 0.50682 | 0.50318 | -0.72 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 1.83878 | 0.867264 | 0.67180 | 0.66789 | -0.58 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.04263 | 0.04263 | 0.16315 | 0.16445 | +0.80 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.29699 | 0.29699 | 0.49498 | 0.49498 | +0.00 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.40346 | 0.40346 | 0.67243 | 0.67243 | +0.00 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 2.19783 | 2.19783 | 3.66305 | 3.66305 | -0.00 % | yes |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.02063 | 0.025554 | -0.17484 | -0.17573 | +0.51 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.03736 | 1.75711 | -0.04504 | -0.04722 | -2.19 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.05212 | 0.23401 | -0.15039 | -0.15063 | +0.16 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 0.1244 | 0.961102 | -0.12898 | -0.13085 | +1.45 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.03369 | 0.249108 | -0.03052 | -0.03643 | -5.91 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 0.29798 | 0.58412 | -0.04575 | -0.04296 | +2.79 ps |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 1.32616 | 0.024988 | -0.56743 | -0.56581 | -0.29 % |  |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 1.60732 | 0.033445 | -0.62275 | -0.61489 | -1.26 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.11165 | 0.078077 | 0.21670 | 0.22031 | +1.67 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.18152 | 0.145968 | 0.24002 | 0.24063 | +0.25 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.44059 | 0.084168 | 0.34684 | 0.34624 | -0.17 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 0.97206 | 0.158206 | 0.47076 | 0.46298 | -1.65 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.03867 | 0.083142 | 0.14602 | 0.14717 | +0.78 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.04329 | 0.043619 | 0.17138 | 0.17122 | -0.10 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.53191 | 0.034104 | 0.37784 | 0.37672 | -0.29 % |  |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 0.78128 | 0.2399 | 0.34379 | 0.34105 | -0.80 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.01926 | 0.01926 | 0.22155 | 0.22145 | -0.04 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.0686 | 0.0686 | 0.21637 | 0.22476 | +3.88 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.08071 | 0.08071 | 0.21518 | 0.23182 | +7.73 % |  |
| sg13g2_dllrq_1 | GATE_N min_pulse_width | fall | 0.10904 | 0.10904 | 0.22054 | 0.24833 | +12.60 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.03457 | 0.03457 | 0.15762 | 0.15831 | +0.44 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.07655 | 0.07655 | 0.18592 | 0.19067 | +2.55 % |  |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.25198 | 0.25198 | 0.41997 | 0.41997 | +0.00 % | yes |
| sg13g2_dllrq_1 | RESET_B min_pulse_width | fall | 0.61991 | 0.61991 | 1.03318 | 1.03318 | +0.00 % | yes |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.04576 | 0.233155 | -0.12953 | -0.12448 | -3.90 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.39783 | 0.023334 | 0.09328 | 0.08810 | -5.56 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 0.69833 | 0.111853 | 0.11852 | 0.11253 | -5.06 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 1.79616 | 0.215064 | 0.24538 | 0.24143 | -1.61 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.11707 | 0.033241 | 0.04540 | 0.04740 | +2.00 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.19732 | 0.256439 | 0.12698 | 0.12311 | -3.05 % |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 0.20695 | 0.06753 | 0.03036 | 0.03304 | +2.68 ps |  |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 1.77409 | 0.030343 | -0.29487 | -0.28679 | -2.74 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.03425 | 0.03425 | 0.24327 | 0.24204 | -0.51 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.05899 | 0.05899 | 0.23903 | 0.24054 | +0.63 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.06519 | 0.06519 | 0.23828 | 0.24296 | +1.97 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | fall | 0.09905 | 0.09905 | 0.23903 | 0.25621 | +7.19 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.12376 | 0.12376 | 0.21938 | 0.23430 | +6.80 % |  |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.15827 | 0.15827 | 0.26378 | 0.27112 | +2.78 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.18187 | 0.18187 | 0.30312 | 0.30312 | +0.00 % | yes |
| sg13g2_lgcp_1 | CLK min_pulse_width | rise | 0.20037 | 0.20037 | 0.33395 | 0.33395 | +0.00 % | yes |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.11337 | 0.220716 | -0.00650 | -0.01060 | -4.11 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.32922 | 0.152053 | -0.12828 | -0.12424 | -3.15 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 0.33405 | 0.067062 | -0.16756 | -0.16264 | -2.94 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 1.07456 | 0.026454 | -0.38769 | -0.38050 | -1.86 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.02205 | 0.200592 | -0.06848 | -0.06926 | -0.78 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 0.05107 | 0.092388 | -0.09847 | -0.10075 | +2.32 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 1.13195 | 1.22471 | -0.35070 | -0.34882 | -0.54 % |  |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 1.55052 | 0.029036 | -0.64577 | -0.63731 | -1.31 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.04152 | 0.110026 | 0.06121 | 0.06191 | +0.70 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.22792 | 0.019526 | 0.18715 | 0.18578 | -0.74 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.47663 | 0.233746 | 0.18793 | 0.19086 | +1.56 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 0.66229 | 0.541929 | 0.14781 | 0.14140 | -4.34 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.0526 | 0.025034 | 0.21650 | 0.21519 | -0.61 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.06692 | 1.48683 | 0.04620 | 0.04811 | +1.91 ps |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.12994 | 0.973862 | 0.10073 | 0.10206 | +1.32 % |  |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 0.65418 | 1.10019 | 0.28172 | 0.28077 | -0.34 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.02106 | 0.02106 | 0.39612 | 0.39616 | +0.01 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.05947 | 0.05947 | 0.39270 | 0.39280 | +0.03 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.10089 | 0.10089 | 0.38967 | 0.38992 | +0.06 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.35082 | 0.35082 | 0.58470 | 0.63300 | +8.26 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.03476 | 0.03476 | 0.24136 | 0.24127 | -0.04 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.03774 | 0.03774 | 0.24138 | 0.24115 | -0.10 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.10025 | 0.10025 | 0.23729 | 0.25723 | +8.40 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.18284 | 0.18284 | 0.30473 | 0.30473 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.02266 | 2.29492 | 0.40191 | 0.39630 | -1.39 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.02803 | 1.08423 | 0.17347 | 0.16601 | -4.30 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.04986 | 0.469595 | -0.00653 | -0.00984 | -3.31 ps |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.47134 | 0.704879 | -0.11422 | -0.12309 | +7.77 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.03026 | 2.36101 | 0.11621 | 0.11430 | -1.65 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.047 | 0.968005 | -0.02485 | -0.02902 | -4.18 ps |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.06005 | 0.459568 | -0.10320 | -0.10497 | +1.71 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.60963 | 0.024981 | -0.45720 | -0.45137 | -1.27 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.02289 | 0.061989 | 0.37035 | 0.37032 | -0.01 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.08539 | 0.069335 | 0.39083 | 0.39143 | +0.16 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.56732 | 0.071285 | 0.59639 | 0.59400 | -0.40 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 1.05673 | 0.615914 | 0.52591 | 0.52350 | -0.46 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.08682 | 0.033852 | 0.33150 | 0.33093 | -0.17 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.10089 | 0.312908 | 0.22036 | 0.23059 | +4.64 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.21246 | 0.221867 | 0.29917 | 0.30442 | +1.75 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 1.05013 | 0.311849 | 0.62451 | 0.62673 | +0.36 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.40043 | 0.40043 | 0.66738 | 0.68299 | +2.34 % | yes |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.40494 | 0.40494 | 0.67490 | 0.68990 | +2.22 % | yes |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 1.35726 | 1.35726 | 2.26210 | 2.26210 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 1.99916 | 1.99916 | 3.33193 | 3.33193 | -0.00 % | yes |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.11175 | 0.605046 | -0.03329 | -0.02820 | +5.09 ps |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.12908 | 0.030556 | 0.21378 | 0.21342 | -0.17 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.27825 | 0.209088 | 0.19871 | 0.19821 | -0.25 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 1.82151 | 0.13943 | 0.76513 | 0.75326 | -1.55 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.0255 | 0.135136 | -0.02931 | -0.03015 | -0.84 ps |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.07145 | 0.073838 | -0.08351 | -0.08313 | -0.46 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.80946 | 2.38666 | 0.14206 | 0.15143 | +6.59 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.87373 | 0.020219 | -0.74777 | -0.73467 | -1.75 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.02774 | 0.149756 | -0.18317 | -0.18279 | -0.21 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.18421 | 0.252785 | -0.20506 | -0.21084 | +2.82 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 1.51674 | 0.196953 | -0.72078 | -0.71309 | -1.07 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 2.17044 | 0.135757 | -0.92521 | -0.91527 | -1.07 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.02344 | 0.052155 | -0.22957 | -0.22972 | +0.07 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.05975 | 1.05339 | -0.07174 | -0.07575 | -4.01 ps |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.53549 | 0.019264 | -0.48672 | -0.48626 | -0.09 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 1.55213 | 0.372019 | -0.78986 | -0.78400 | -0.74 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.032 | 0.245502 | 0.34476 | 0.35023 | +1.59 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.04406 | 0.187463 | 0.38214 | 0.38347 | +0.35 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.19137 | 0.02591 | 0.54080 | 0.54056 | -0.04 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.46229 | 0.020479 | 0.65817 | 0.65767 | -0.08 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.03085 | 0.1183 | 0.31546 | 0.31795 | +0.79 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.07522 | 0.59163 | 0.20935 | 0.21166 | +1.10 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 1.71709 | 0.01965 | 1.08354 | 1.07147 | -1.11 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 2.1179 | 2.01331 | 0.84818 | 0.84324 | -0.58 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.04099 | 0.235536 | -0.09520 | -0.09945 | +4.47 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.05191 | 0.300489 | -0.07189 | -0.07928 | -7.39 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.0785 | 0.053184 | -0.20362 | -0.20301 | -0.30 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 2.19074 | 1.98683 | -0.34043 | -0.34197 | +0.45 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.04491 | 2.07442 | 0.29680 | 0.28795 | -2.98 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.20411 | 0.673802 | -0.08556 | -0.09066 | +5.95 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.31055 | 1.22177 | 0.00603 | 0.01205 | +6.03 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 2.06109 | 0.178248 | -0.72918 | -0.72150 | -1.05 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.03063 | 0.058517 | 0.37959 | 0.37899 | -0.16 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.04578 | 0.420631 | 0.23657 | 0.24741 | +4.58 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.31743 | 0.030949 | 0.52144 | 0.52016 | -0.25 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 1.66519 | 0.053339 | 0.97159 | 0.96021 | -1.17 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.065 | 0.109604 | 0.43902 | 0.43927 | +0.06 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.61417 | 1.34412 | 0.31709 | 0.31299 | -1.29 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.65689 | 0.465757 | 0.48873 | 0.49738 | +1.77 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.67252 | 0.607228 | 0.43830 | 0.46379 | +5.82 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.02805 | 0.02805 | 0.17453 | 0.17551 | +0.56 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.04 | 0.04 | 0.18616 | 0.18720 | +0.56 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.54054 | 0.54054 | 0.90090 | 0.90090 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.7544 | 0.7544 | 1.25733 | 1.25733 | +0.00 % | yes |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.02368 | 1.30194 | -0.41724 | -0.41452 | -0.65 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.04432 | 0.072136 | 0.07816 | 0.07871 | +0.71 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.13474 | 0.120103 | 0.09487 | 0.09434 | -0.56 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 1.13414 | 0.873321 | 0.15516 | 0.16687 | +7.54 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.03738 | 0.025515 | 0.05683 | 0.05658 | -0.25 ps |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.09706 | 1.99706 | 0.63841 | 0.62920 | -1.44 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.11017 | 0.331243 | 0.17791 | 0.17147 | -3.62 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.96316 | 0.07004 | -0.21460 | -0.20688 | -3.60 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.03151 | 0.03151 | 0.33126 | 0.33127 | +0.01 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.03824 | 0.03824 | 0.33040 | 0.33080 | +0.12 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.05806 | 0.05806 | 0.32931 | 0.32944 | +0.04 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | fall | 0.32655 | 0.32655 | 0.54425 | 0.56631 | +4.05 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.02463 | 0.02463 | 0.23625 | 0.23661 | +0.15 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.03004 | 0.03004 | 0.23625 | 0.23675 | +0.21 % |  |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 0.56959 | 0.56959 | 0.94932 | 0.94932 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | CLK min_pulse_width | rise | 1.1628 | 1.1628 | 1.93800 | 1.93800 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.04 | 0.144453 | -0.18980 | -0.18989 | +0.05 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.06965 | 0.050202 | -0.24119 | -0.24157 | +0.16 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.43346 | 0.030412 | -0.40469 | -0.40210 | -0.64 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 0.72497 | 0.060241 | -0.49455 | -0.48425 | -2.08 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.04333 | 0.251459 | -0.17258 | -0.17631 | +2.16 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 0.55553 | 0.125231 | -0.42418 | -0.42139 | -0.66 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 1.32081 | 0.090316 | -0.66597 | -0.66317 | -0.42 % |  |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 1.95681 | 0.127002 | -0.79821 | -0.78701 | -1.40 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.02317 | 1.34538 | 0.02466 | 0.02805 | +3.40 ps |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.05851 | 1.02213 | 0.11515 | 0.12435 | +7.99 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.39694 | 1.90704 | 0.06622 | 0.07531 | +9.09 ps |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 0.66916 | 0.048455 | 0.74037 | 0.73121 | -1.24 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.20314 | 0.368955 | 0.42272 | 0.42921 | +1.54 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 0.25981 | 1.08705 | 0.33743 | 0.33893 | +0.44 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 1.18956 | 0.048852 | 0.89002 | 0.88626 | -0.42 % |  |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 2.02803 | 0.108074 | 1.04785 | 1.04084 | -0.67 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.02532 | 0.02532 | 0.23084 | 0.23077 | -0.03 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.30963 | 0.30963 | 0.52943 | 0.57391 | +8.40 % |  |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.44352 | 0.44352 | 0.73920 | 0.75959 | +2.76 % | yes |
| sg13g2_sdfrbp_1 | RESET_B min_pulse_width | fall | 0.92879 | 0.92879 | 1.54798 | 1.54798 | +0.00 % | yes |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.07272 | 0.042556 | 0.33679 | 0.33639 | -0.12 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.27991 | 0.706276 | 0.25297 | 0.25550 | +1.00 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 0.54317 | 0.026554 | 0.55985 | 0.55892 | -0.17 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 1.17515 | 0.058884 | 0.79748 | 0.79468 | -0.35 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.02097 | 0.064304 | -0.21666 | -0.21686 | +0.09 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.06114 | 0.186898 | -0.19648 | -0.19665 | +0.09 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 0.24255 | 0.677714 | -0.19159 | -0.19464 | +1.59 % |  |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 1.89068 | 0.249946 | -0.86434 | -0.85725 | -0.82 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.15958 | 0.428718 | -0.13057 | -0.13510 | +3.47 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.41374 | 0.047226 | -0.38932 | -0.38624 | -0.79 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.76491 | 0.080197 | -0.49807 | -0.48732 | -2.16 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 1.68981 | 0.724424 | -0.50783 | -0.50414 | -0.73 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.02616 | 0.088103 | -0.20243 | -0.20229 | -0.07 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.31138 | 0.041233 | -0.34556 | -0.34190 | -1.06 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 1.54521 | 0.227022 | -0.68590 | -0.68071 | -0.76 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 2.24428 | 0.713894 | -0.77830 | -0.77296 | -0.69 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.07588 | 0.020185 | 0.51617 | 0.51625 | +0.02 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.30831 | 0.082431 | 0.58167 | 0.57930 | -0.41 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.3219 | 0.149017 | 0.55021 | 0.54759 | -0.48 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.32429 | 0.209123 | 0.51717 | 0.51884 | +0.32 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.02603 | 0.183344 | 0.39222 | 0.39399 | +0.45 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.08493 | 1.46161 | 0.21247 | 0.21566 | +1.50 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.3662 | 0.347054 | 0.50167 | 0.50570 | +0.80 % |  |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.71194 | 0.026987 | 0.76099 | 0.75136 | -1.26 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.05945 | 0.072544 | -0.24425 | -0.24430 | +0.02 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.12886 | 0.194706 | -0.22317 | -0.22426 | +0.49 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.19477 | 1.21092 | 0.02799 | 0.02638 | -1.61 ps |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 0.81392 | 0.1505 | -0.50445 | -0.49268 | -2.33 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.22196 | 0.020128 | -0.31924 | -0.31802 | -0.38 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 0.65566 | 0.022123 | -0.50110 | -0.49422 | -1.37 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 1.48784 | 0.294506 | -0.65752 | -0.65602 | -0.23 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 1.63051 | 0.108657 | -0.76290 | -0.74750 | -2.02 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.07888 | 2.00666 | 0.22813 | 0.23365 | +2.42 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.16313 | 0.020315 | 0.61760 | 0.61762 | +0.00 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.28247 | 0.020581 | 0.67127 | 0.66379 | -1.11 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 0.30795 | 0.125822 | 0.61949 | 0.61642 | -0.50 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.07522 | 1.44352 | 0.22189 | 0.22406 | +0.98 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.23747 | 0.133576 | 0.60715 | 0.60188 | -0.87 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 0.40928 | 0.076703 | 0.70934 | 0.70402 | -0.75 % |  |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 1.43373 | 0.142056 | 0.95545 | 0.95463 | -0.09 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.03822 | 0.03822 | 0.23612 | 0.23542 | -0.30 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.06114 | 0.06114 | 0.23287 | 0.23550 | +1.13 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.21371 | 0.21371 | 0.35618 | 0.35618 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 2.11639 | 2.11639 | 3.52732 | 3.52732 | -0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.02343 | 0.02343 | 0.14147 | 0.14170 | +0.16 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.0315 | 0.0315 | 0.14485 | 0.14677 | +1.32 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.2374 | 0.2374 | 0.39567 | 0.39567 | +0.00 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.88302 | 0.88302 | 1.47170 | 1.47170 | +0.00 % | yes |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.10529 | 0.141351 | -0.12606 | -0.12732 | +1.00 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.1586 | 0.029931 | -0.18781 | -0.18940 | +0.84 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.30264 | 0.067038 | -0.23393 | -0.23304 | -0.38 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 2.23138 | 0.396696 | -0.66202 | -0.65006 | -1.81 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.06147 | 0.042017 | -0.11822 | -0.11870 | +0.41 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.099 | 0.761273 | -0.04180 | -0.04448 | -2.67 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.12168 | 0.039846 | -0.15016 | -0.15082 | +0.44 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.75367 | 1.21664 | -0.27641 | -0.26854 | -2.85 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.13746 | 0.034469 | 0.23625 | 0.23653 | +0.12 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.13883 | 0.234243 | 0.14489 | 0.15015 | +3.63 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.3706 | 0.675005 | 0.11802 | 0.12198 | +3.35 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.67482 | 0.197961 | 0.38287 | 0.37585 | -1.83 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.0408 | 0.255821 | 0.11866 | 0.12309 | +3.73 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.06581 | 0.043588 | 0.21044 | 0.20908 | -0.64 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.20076 | 0.23427 | 0.20322 | 0.20746 | +2.08 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.45707 | 1.15579 | 0.22112 | 0.22024 | -0.40 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.02148 | 0.085468 | -0.11917 | -0.11985 | +0.57 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.70428 | 0.113852 | -0.38331 | -0.37442 | -2.32 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 1.55627 | 0.392975 | -0.54645 | -0.53545 | -2.01 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 2.01599 | 1.78357 | -0.36377 | -0.36241 | -0.37 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.02436 | 0.41327 | -0.04892 | -0.05013 | -1.20 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.02808 | 1.75923 | 0.05866 | 0.05458 | -4.08 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.05912 | 0.606505 | -0.04433 | -0.04704 | -2.70 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.57075 | 1.57856 | -0.20791 | -0.20724 | -0.32 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.0629 | 0.019911 | 0.23068 | 0.23093 | +0.11 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.15497 | 0.666399 | 0.04716 | 0.05270 | +5.55 ps |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.15953 | 0.153305 | 0.20740 | 0.20836 | +0.46 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 1.00671 | 0.029022 | 0.58898 | 0.57943 | -1.62 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.03051 | 0.041749 | 0.20245 | 0.20185 | -0.30 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.17605 | 0.130108 | 0.22983 | 0.23519 | +2.33 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.23729 | 0.047124 | 0.30788 | 0.30506 | -0.92 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.38225 | 0.878513 | 0.22383 | 0.22502 | +0.53 % |  |

</details>

## Whole timed paths

Each path simulated as one transistor-level netlist (ngspice) and timed by OpenSTA from the written Liberty with a propagated clock; arrival at the path end from the clock port's 50 % crossing. Bar: |error| <= 10 %.

- `flop_to_latch`: dfrbp_2 CLK->Q, inv_1, nand2_1 (B=1), nor2_1 (B=0), buf_1, into dlhq_1 D (latch closed); end `ulat/D`
- `clock_gate_to_flop`: lgcp_1 CLK->GCLK (GATE=1) clocks dfrbp_2, then inv_1, inv_1 to an output with 20 fF; end `out`

| path | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| flop_to_latch | 0.2 | fall | 0.8541 | 0.8491 | -0.58 |
| flop_to_latch | 0.2 | rise | 0.8985 | 0.8970 | -0.17 |
| flop_to_latch | 0.9 | fall | 1.1279 | 1.1166 | -1.00 |
| flop_to_latch | 0.9 | rise | 1.1684 | 1.1602 | -0.70 |
| clock_gate_to_flop | 0.2 | rise | 0.9373 | 0.9371 | -0.02 |
| clock_gate_to_flop | 0.2 | fall | 0.8664 | 0.8656 | -0.10 |
| clock_gate_to_flop | 0.9 | rise | 1.2019 | 1.2002 | -0.15 |
| clock_gate_to_flop | 0.9 | fall | 1.1311 | 1.1286 | -0.22 |

Worst |error| over whole paths: **1.00 %** — within the 10 % bar.

