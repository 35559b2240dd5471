# Grid study: what grid meets the 5 % off-grid bar

Made by `osprey-latch grid-study`. Same off-grid points, same direct ngspice runs as `osprey-latch validate`; the only change is the index of the delay/transition tables: shipped slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] ns x loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] pF vs the refined slews [0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] ns x loads [0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] pF (the shipped grid with its first slew interval cut in 3 and its first load interval in 5 geometric steps). Values from OpenSTA reading each library.

## tt_0p90V_25C

| cell | arc | output | kind | worst % shipped 7x7 | worst % refined 9x11 | at slew (ns) / load (pF), shipped grid |
|---|---|---|---|---:|---:|---:|
| sg13g2_a21oi_1 | A1.combinational.any | Y | delay | -8.65 | -1.60 | 0.81561 / 0.005829 |
| sg13g2_a21oi_1 | A1.combinational.any | Y | transition | -6.67 | +2.04 | 0.81561 / 0.005829 |
| sg13g2_a21oi_1 | A2.combinational.any | Y | delay | -8.46 | -1.09 | 2.30145 / 0.005687 |
| sg13g2_a21oi_1 | A2.combinational.any | Y | transition | -7.63 | +1.42 | 2.30145 / 0.005687 |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | delay | -7.99 | -1.51 | 2.25025 / 0.002284 |
| sg13g2_a21oi_1 | B1.combinational.A1_nA2 | Y | transition | +8.71 | +2.33 | 0.116 / 0.002508 |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | delay | -9.79 | -2.52 | 1.15856 / 0.002822 |
| sg13g2_a21oi_1 | B1.combinational.nA1_A2 | Y | transition | -6.71 | -1.68 | 1.15856 / 0.002822 |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | delay | -14.50 | -2.03 | 0.876 / 0.005983 |
| sg13g2_a21oi_1 | B1.combinational.nA1_nA2 | Y | transition | +11.02 | +1.86 | 0.04138 / 0.001177 |
| sg13g2_and2_1 | A.combinational.any | X | delay | -2.89 | -0.81 | 0.04413 / 0.007486 |
| sg13g2_and2_1 | A.combinational.any | X | transition | +3.19 | +1.68 | 0.23599 / 0.004875 |
| sg13g2_and2_1 | B.combinational.any | X | delay | -2.66 | -1.62 | 2.26621 / 0.003051 |
| sg13g2_and2_1 | B.combinational.any | X | transition | -1.52 | -0.83 | 2.26621 / 0.003051 |
| sg13g2_buf_1 | A.combinational.any | X | delay | -3.73 | -1.54 | 0.86692 / 0.007728 |
| sg13g2_buf_1 | A.combinational.any | X | transition | +8.11 | +1.12 | 0.86692 / 0.007728 |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | delay | -1.11 | -0.64 | 0.06723 / 0.006404 |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | transition | +3.55 | +0.35 | 0.06723 / 0.006404 |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | delay | -3.09 | -0.80 | 0.06723 / 0.006404 |
| sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | transition | -5.77 | -0.50 | 0.06723 / 0.006404 |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | delay | -1.40 | -0.91 | 1.90004 / 0.007362 |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q | transition | +1.32 | +0.21 | 0.08898 / 0.011634 |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | delay | -2.71 | -1.06 | 0.08898 / 0.011634 |
| sg13g2_dfrbp_2 | RESET_B.clear.any | Q_N | transition | -5.12 | +0.95 | 1.90004 / 0.007362 |
| sg13g2_dlhq_1 | D.combinational.any | Q | delay | -1.19 | -0.62 | 0.26425 / 0.003015 |
| sg13g2_dlhq_1 | D.combinational.any | Q | transition | +3.37 | +0.38 | 0.02834 / 0.003299 |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | delay | -1.72 | -1.24 | 1.79089 / 0.009094 |
| sg13g2_dlhq_1 | GATE.rising_edge.any | Q | transition | +4.71 | +0.56 | 1.44993 / 0.004259 |
| sg13g2_dllrq_1 | D.combinational.any | Q | delay | -1.32 | -0.59 | 1.13481 / 0.008518 |
| sg13g2_dllrq_1 | D.combinational.any | Q | transition | +2.25 | +0.34 | 1.13481 / 0.008518 |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | delay | -1.01 | -0.71 | 0.22162 / 0.002329 |
| sg13g2_dllrq_1 | GATE_N.falling_edge.any | Q | transition | +1.19 | +0.38 | 0.22162 / 0.002329 |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | delay | -2.79 | -1.13 | 2.22978 / 0.002736 |
| sg13g2_dllrq_1 | RESET_B.clear.any | Q | transition | -1.96 | -0.39 | 2.22978 / 0.002736 |
| sg13g2_inv_1 | A.combinational.any | Y | delay | -14.94 | -2.11 | 0.40216 / 0.008651 |
| sg13g2_inv_1 | A.combinational.any | Y | transition | +16.76 | +1.38 | 0.05902 / 0.001359 |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | delay | -3.40 | -1.13 | 2.23795 / 0.004774 |
| sg13g2_lgcp_1 | CLK.combinational.any | GCLK | transition | +1.84 | -1.09 | 0.01967 / 0.010905 |
| sg13g2_nand2_1 | A.combinational.any | Y | delay | -10.72 | -1.17 | 0.27432 / 0.006848 |
| sg13g2_nand2_1 | A.combinational.any | Y | transition | +9.53 | +2.05 | 0.27432 / 0.006848 |
| sg13g2_nand2_1 | B.combinational.any | Y | delay | -8.50 | -1.16 | 0.35404 / 0.008939 |
| sg13g2_nand2_1 | B.combinational.any | Y | transition | +4.38 | +1.78 | 0.35404 / 0.008939 |
| sg13g2_nor2_1 | A.combinational.any | Y | delay | -3.98 | -1.16 | 0.18751 / 0.007768 |
| sg13g2_nor2_1 | A.combinational.any | Y | transition | +8.98 | +1.54 | 0.18751 / 0.007768 |
| sg13g2_nor2_1 | B.combinational.any | Y | delay | -15.46 | -2.04 | 1.69012 / 0.006956 |
| sg13g2_nor2_1 | B.combinational.any | Y | transition | -10.83 | +1.61 | 1.69012 / 0.006956 |
| sg13g2_o21ai_1 | A1.combinational.any | Y | delay | -7.49 | -2.08 | 1.8235 / 0.004991 |
| sg13g2_o21ai_1 | A1.combinational.any | Y | transition | -7.26 | +1.78 | 1.8235 / 0.004991 |
| sg13g2_o21ai_1 | A2.combinational.any | Y | delay | -7.12 | -1.90 | 1.55817 / 0.0027 |
| sg13g2_o21ai_1 | A2.combinational.any | Y | transition | -6.42 | -1.62 | 1.55817 / 0.0027 |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | delay | -12.34 | -1.96 | 0.97194 / 0.00404 |
| sg13g2_o21ai_1 | B1.combinational.A1_A2 | Y | transition | -8.78 | -1.32 | 0.97194 / 0.00404 |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | delay | -10.04 | -1.76 | 1.39047 / 0.003139 |
| sg13g2_o21ai_1 | B1.combinational.A1_nA2 | Y | transition | +7.10 | +2.27 | 0.3408 / 0.011371 |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | delay | -13.12 | -1.96 | 1.50572 / 0.00447 |
| sg13g2_o21ai_1 | B1.combinational.nA1_A2 | Y | transition | -9.88 | -1.68 | 1.50572 / 0.00447 |
| sg13g2_or2_1 | A.combinational.any | X | delay | -2.92 | -1.04 | 1.16453 / 0.006014 |
| sg13g2_or2_1 | A.combinational.any | X | transition | +6.20 | -0.63 | 1.16453 / 0.006014 |
| sg13g2_or2_1 | B.combinational.any | X | delay | -4.33 | -1.69 | 1.69281 / 0.010115 |
| sg13g2_or2_1 | B.combinational.any | X | transition | +4.59 | +1.47 | 1.69281 / 0.010115 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | delay | -1.28 | -1.03 | 1.8794 / 0.002929 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q | transition | +6.01 | +0.79 | 0.13035 / 0.005213 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | delay | -2.70 | -1.13 | 0.13035 / 0.005213 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.SCE | Q_N | transition | -7.46 | -0.64 | 0.13035 / 0.005213 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | delay | -1.14 | -0.68 | 0.99022 / 0.010097 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | transition | +5.87 | -0.58 | 1.05726 / 0.006056 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | delay | -2.66 | -0.84 | 0.99022 / 0.010097 |
| sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | transition | -7.23 | +0.62 | 1.05726 / 0.006056 |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | delay | -0.92 | -0.53 | 0.11385 / 0.004686 |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q | transition | +2.72 | -0.16 | 0.11385 / 0.004686 |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | delay | -2.60 | -0.57 | 0.11385 / 0.004686 |
| sg13g2_sdfbbp_1 | RESET_B.clear.any | Q_N | transition | -3.59 | -0.35 | 0.13182 / 0.004501 |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | delay | -1.72 | -1.43 | 1.60582 / 0.00241 |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q | transition | +5.90 | +0.36 | 1.35488 / 0.008263 |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | delay | -3.66 | -1.61 | 1.35488 / 0.008263 |
| sg13g2_sdfbbp_1 | SET_B.preset.any | Q_N | transition | -4.77 | +0.36 | 1.35488 / 0.008263 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | delay | -1.01 | -0.52 | 0.07467 / 0.004904 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q | transition | +6.34 | +0.38 | 0.07467 / 0.004904 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | delay | -4.33 | -0.75 | 0.07467 / 0.004904 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.SCE | Q_N | transition | -10.22 | -0.79 | 0.07467 / 0.004904 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | delay | -0.41 | -0.41 | 2.33726 / 0.027694 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q | transition | +2.87 | +1.05 | 0.04151 / 0.001748 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | delay | -1.39 | -0.50 | 0.04151 / 0.001748 |
| sg13g2_sdfrbp_1 | CLK.rising_edge.nSCE | Q_N | transition | -3.96 | -0.82 | 0.08677 / 0.001721 |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | delay | -0.99 | -0.45 | 0.02219 / 0.006019 |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q | transition | +4.02 | +0.25 | 0.11492 / 0.007064 |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | delay | -4.21 | -0.56 | 0.02219 / 0.006019 |
| sg13g2_sdfrbp_1 | RESET_B.clear.any | Q_N | transition | -7.79 | -1.62 | 0.02219 / 0.006019 |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | delay | -3.29 | -1.47 | 0.85687 / 0.009547 |
| sg13g2_slgcp_1 | CLK.combinational.any | GCLK | transition | +4.19 | -0.56 | 0.85687 / 0.009547 |
| sg13g2_xnor2_1 | A.combinational.B | Y | delay | -2.43 | -1.35 | 0.95815 / 0.003756 |
| sg13g2_xnor2_1 | A.combinational.B | Y | transition | +4.53 | +0.81 | 0.95815 / 0.003756 |
| sg13g2_xnor2_1 | A.combinational.nB | Y | delay | -8.35 | -1.73 | 2.23476 / 0.009533 |
| sg13g2_xnor2_1 | A.combinational.nB | Y | transition | -7.83 | +0.88 | 2.23476 / 0.009533 |
| sg13g2_xnor2_1 | B.combinational.A | Y | delay | -2.02 | -1.48 | 0.07125 / 0.007781 |
| sg13g2_xnor2_1 | B.combinational.A | Y | transition | +5.33 | +1.91 | 0.6711 / 0.005494 |
| sg13g2_xnor2_1 | B.combinational.nA | Y | delay | -6.61 | -2.02 | 2.37156 / 0.003014 |
| sg13g2_xnor2_1 | B.combinational.nA | Y | transition | -6.43 | +1.41 | 2.37156 / 0.003014 |
| sg13g2_xor2_1 | A.combinational.B | X | delay | -4.42 | -1.22 | 0.46783 / 0.00517 |
| sg13g2_xor2_1 | A.combinational.B | X | transition | +1.51 | +1.04 | 0.46783 / 0.00517 |
| sg13g2_xor2_1 | A.combinational.nB | X | delay | -3.06 | -1.78 | 1.86564 / 0.002877 |
| sg13g2_xor2_1 | A.combinational.nB | X | transition | +4.91 | +0.85 | 1.86564 / 0.002877 |
| sg13g2_xor2_1 | B.combinational.A | X | delay | -10.97 | -1.80 | 2.15686 / 0.004549 |
| sg13g2_xor2_1 | B.combinational.A | X | transition | -9.11 | +1.54 | 2.15686 / 0.004549 |
| sg13g2_xor2_1 | B.combinational.nA | X | delay | -2.74 | -1.17 | 0.81525 / 0.013601 |
| sg13g2_xor2_1 | B.combinational.nA | X | transition | +2.98 | +0.47 | 1.21371 / 0.013438 |

Worst |error| with the shipped 7x7 grid: **16.76 %** (in its first load or slew interval, below 0.0234 pF or 0.0966 ns: 16.76 % over 1074 values; elsewhere: 2.27 % over 478 values). With the refined grid: **2.52 %**.

