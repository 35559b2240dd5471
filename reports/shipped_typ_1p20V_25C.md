# Re-characterised `typ_1p20V_25C` against the kit's shipped tables

Made by `osprey-latch compare-shipped --corners typ_1p20V_25C`. Corner: typ_1p20V_25C (mos_tt, 1.2 V, 25 C, typ).
Plain kit netlists (no wiring parasitics), linear input ramps whose 20-80 % time equals the
grid slew, thresholds and grids from the shipped header. Error = (measured - shipped) / shipped.
`capacitance` is what the library writes (a load that reproduces real delays, osprey_latch/measure/pincap.py); the last row is the charge a pin takes over a whole edge, the value written before, kept for comparison.

## Per arc type

Bar (osprey-latch specification, 8.1): median |error| <= 25 % on every arc type.

| arc type | points | median abs error % | p90 abs % | worst % | median signed % | bar |
|---|---:|---:|---:|---:|---:|---|
| combinational/transparent | 2940 | 2.4 | 7.6 | +63.5 | -1.8 | pass |
| edge | 1176 | 2.9 | 6.1 | -10.9 | -2.9 | pass |
| clear/preset | 441 | 3.5 | 11.7 | -23.2 | -3.5 | pass |
| clock-gate | 196 | 1.3 | 3.4 | -6.0 | -0.4 | pass |
| transition | 4753 | 1.4 | 8.6 | +48.9 | -1.2 | pass |
| capacitance | 88 | 16.0 | 29.8 | +52.3 | +9.8 | pass |
| charge capacitance (not written) | 88 | 21.9 | 31.8 | +90.1 | +19.2 | not written |

![combinational/transparent](shipped_typ_1p20V_25C_combinational_transparent.png)
![edge](shipped_typ_1p20V_25C_edge.png)
![clear/preset](shipped_typ_1p20V_25C_clear_preset.png)
![clock-gate](shipped_typ_1p20V_25C_clock-gate.png)
![transition](shipped_typ_1p20V_25C_transition.png)
![capacitance](shipped_typ_1p20V_25C_capacitance.png)
![charge capacitance (not written)](shipped_typ_1p20V_25C_charge_capacitance_not_written.png)

## Per cell and arc type

| cell | arc type | points | median abs % | worst % |
|---|---|---:|---:|---:|
| sg13g2_a21oi_1 | capacitance | 6 | 13.7 | +23.8 |
| sg13g2_a21oi_1 | charge capacitance (not written) | 6 | 19.2 | +33.5 |
| sg13g2_a21oi_1 | combinational/transparent | 490 | 3.6 | -12.1 |
| sg13g2_a21oi_1 | transition | 490 | 3.5 | -19.0 |
| sg13g2_and2_1 | capacitance | 4 | 12.3 | +15.5 |
| sg13g2_and2_1 | charge capacitance (not written) | 4 | 17.1 | +18.1 |
| sg13g2_and2_1 | combinational/transparent | 196 | 1.4 | -5.6 |
| sg13g2_and2_1 | transition | 196 | 1.4 | -11.5 |
| sg13g2_buf_1 | capacitance | 2 | 22.4 | +28.7 |
| sg13g2_buf_1 | charge capacitance (not written) | 2 | 23.6 | +25.2 |
| sg13g2_buf_1 | combinational/transparent | 98 | 1.5 | -9.2 |
| sg13g2_buf_1 | transition | 98 | 1.5 | -11.9 |
| sg13g2_dfrbp_2 | capacitance | 6 | 24.6 | -33.5 |
| sg13g2_dfrbp_2 | charge capacitance (not written) | 6 | 25.8 | +46.7 |
| sg13g2_dfrbp_2 | clear/preset | 98 | 4.2 | -22.0 |
| sg13g2_dfrbp_2 | edge | 196 | 3.2 | -10.9 |
| sg13g2_dfrbp_2 | transition | 294 | 2.2 | +38.1 |
| sg13g2_dlhq_1 | capacitance | 4 | 26.8 | +32.7 |
| sg13g2_dlhq_1 | charge capacitance (not written) | 4 | 24.6 | +90.1 |
| sg13g2_dlhq_1 | combinational/transparent | 98 | 3.0 | -8.1 |
| sg13g2_dlhq_1 | edge | 98 | 1.9 | -6.7 |
| sg13g2_dlhq_1 | transition | 196 | 0.3 | -9.6 |
| sg13g2_dllrq_1 | capacitance | 6 | 24.4 | +52.3 |
| sg13g2_dllrq_1 | charge capacitance (not written) | 6 | 24.8 | +63.4 |
| sg13g2_dllrq_1 | clear/preset | 49 | 0.8 | -7.5 |
| sg13g2_dllrq_1 | combinational/transparent | 98 | 2.1 | -5.5 |
| sg13g2_dllrq_1 | edge | 98 | 2.3 | -6.2 |
| sg13g2_dllrq_1 | transition | 245 | 1.1 | -10.2 |
| sg13g2_inv_1 | capacitance | 2 | 20.0 | +24.0 |
| sg13g2_inv_1 | charge capacitance (not written) | 2 | 30.7 | +32.8 |
| sg13g2_inv_1 | combinational/transparent | 98 | 4.2 | -12.1 |
| sg13g2_inv_1 | transition | 98 | 5.0 | -20.6 |
| sg13g2_lgcp_1 | capacitance | 4 | 14.1 | +18.3 |
| sg13g2_lgcp_1 | charge capacitance (not written) | 4 | 24.3 | +49.5 |
| sg13g2_lgcp_1 | clock-gate | 98 | 1.3 | +6.0 |
| sg13g2_lgcp_1 | transition | 98 | 0.7 | -9.7 |
| sg13g2_nand2_1 | capacitance | 4 | 15.4 | +19.3 |
| sg13g2_nand2_1 | charge capacitance (not written) | 4 | 27.2 | +31.2 |
| sg13g2_nand2_1 | combinational/transparent | 196 | 4.0 | +11.7 |
| sg13g2_nand2_1 | transition | 196 | 3.7 | -14.6 |
| sg13g2_nor2_1 | capacitance | 4 | 14.2 | +22.0 |
| sg13g2_nor2_1 | charge capacitance (not written) | 4 | 22.3 | +31.7 |
| sg13g2_nor2_1 | combinational/transparent | 196 | 3.5 | +12.2 |
| sg13g2_nor2_1 | transition | 196 | 3.6 | -18.7 |
| sg13g2_o21ai_1 | capacitance | 6 | 11.5 | +16.6 |
| sg13g2_o21ai_1 | charge capacitance (not written) | 6 | 20.0 | +31.9 |
| sg13g2_o21ai_1 | combinational/transparent | 490 | 3.9 | +63.5 |
| sg13g2_o21ai_1 | transition | 490 | 3.7 | +48.9 |
| sg13g2_or2_1 | capacitance | 4 | 12.2 | +26.7 |
| sg13g2_or2_1 | charge capacitance (not written) | 4 | 13.8 | +25.1 |
| sg13g2_or2_1 | combinational/transparent | 196 | 1.2 | -7.6 |
| sg13g2_or2_1 | transition | 196 | 1.4 | -12.4 |
| sg13g2_sdfbbp_1 | capacitance | 12 | 22.4 | -29.6 |
| sg13g2_sdfbbp_1 | charge capacitance (not written) | 12 | 16.6 | +26.8 |
| sg13g2_sdfbbp_1 | clear/preset | 196 | 3.3 | -10.2 |
| sg13g2_sdfbbp_1 | edge | 392 | 3.9 | -9.3 |
| sg13g2_sdfbbp_1 | transition | 588 | 1.1 | -12.3 |
| sg13g2_sdfrbp_1 | capacitance | 10 | 17.3 | -41.3 |
| sg13g2_sdfrbp_1 | charge capacitance (not written) | 10 | 25.7 | -31.0 |
| sg13g2_sdfrbp_1 | clear/preset | 98 | 7.5 | -23.2 |
| sg13g2_sdfrbp_1 | edge | 392 | 2.4 | -9.1 |
| sg13g2_sdfrbp_1 | transition | 490 | 1.2 | +37.5 |
| sg13g2_slgcp_1 | capacitance | 6 | 18.3 | +20.9 |
| sg13g2_slgcp_1 | charge capacitance (not written) | 6 | 21.1 | +83.3 |
| sg13g2_slgcp_1 | clock-gate | 98 | 1.3 | -6.0 |
| sg13g2_slgcp_1 | transition | 98 | 0.8 | -9.4 |
| sg13g2_xnor2_1 | capacitance | 4 | 4.5 | +9.9 |
| sg13g2_xnor2_1 | charge capacitance (not written) | 4 | 4.9 | +8.5 |
| sg13g2_xnor2_1 | combinational/transparent | 392 | 1.7 | +12.0 |
| sg13g2_xnor2_1 | transition | 392 | 0.9 | -10.9 |
| sg13g2_xor2_1 | capacitance | 4 | 5.8 | +19.2 |
| sg13g2_xor2_1 | charge capacitance (not written) | 4 | 0.7 | -5.6 |
| sg13g2_xor2_1 | combinational/transparent | 392 | 1.8 | +9.5 |
| sg13g2_xor2_1 | transition | 392 | 1.2 | -14.3 |

Matching: 5370 points by exact, 1176 points by unconditional, 3136 points by when ('unconditional': a measured conditional arc compared with the shipped arc that has no `when`).

Shipped tables with their own index (not the header template's) were compared with our measurement at that index (same code, extra runs):

- sg13g2_lgcp_1 CLK.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_slgcp_1 CLK.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dlhq_1 D.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dlhq_1 GATE.rising_edge.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dllrq_1 D.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dllrq_1 GATE_N.falling_edge.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dllrq_1 RESET_B.clear.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfrbp_1 CLK.rising_edge.nSCE: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfrbp_1 CLK.rising_edge.SCE: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfrbp_1 RESET_B.clear.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfbbp_1 CLK.rising_edge.nSCE: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfbbp_1 CLK.rising_edge.SCE: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfbbp_1 RESET_B.clear.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_sdfbbp_1 SET_B.preset.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_dfrbp_2 CLK.rising_edge.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
- sg13g2_dfrbp_2 RESET_B.clear.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
- sg13g2_inv_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_buf_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_nand2_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_nand2_1 B.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_nor2_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_nor2_1 B.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_and2_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_and2_1 B.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_or2_1 A.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_or2_1 B.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xor2_1 A.combinational.nB: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xor2_1 A.combinational.B: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xor2_1 B.combinational.nA: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xor2_1 B.combinational.A: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xnor2_1 A.combinational.nB: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xnor2_1 A.combinational.B: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xnor2_1 B.combinational.nA: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_xnor2_1 B.combinational.A: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_a21oi_1 A1.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_a21oi_1 A2.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_a21oi_1 B1.combinational.nA1_nA2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_a21oi_1 B1.combinational.nA1_A2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_a21oi_1 B1.combinational.A1_nA2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_o21ai_1 A1.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_o21ai_1 A2.combinational.any: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_o21ai_1 B1.combinational.nA1_A2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_o21ai_1 B1.combinational.A1_nA2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- sg13g2_o21ai_1 B1.combinational.A1_A2: slews [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], loads [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

## Speed

Delay and transition tables of `sg13g2_sdfbbp_1` (the largest of the seven cells, 8 output arcs) at `typ_1p20V_25C` on an empty cache, 4 worker processes on Intel(R) Xeon(R) Processor @ 2.00GHz, 8 cores. Target: <= 120 s wall.

| grid | template | points per table | ngspice runs | of them on the shared library | ngspice time (s) | wall (s) | target | load avg at end |
|---|---|---:|---:|---:|---:|---:|---|---:|
| shipped | TIMING_DELAY_7x7ds1 | 49 | 200 | 200 | 231 | 59.6 | met | 2.6 |
| refined | TIMING_DELAY_9x11_refined | 99 | 400 | 400 | 398 | 101.8 | met (not the grid of the bar) | 3.8 |

`shipped` is the header's 7x7 grid the speed bar is set on; `refined` is the product's grid (reports/grid_study.md: the 7x7 grid misses the 5 % off-grid bar at light loads). One deck per (arc, slew, load), each holding one instance per measured output; a deck whose output has not settled is re-run with longer phases (runs above the deck count); one state deck per arc runs the state-setting pulse once and starts the arc's decks from its node voltages (`.ic`). Each worker keeps one ngspice shared library and parses each circuit once (osprey_latch/ngshared.py); state-holding cells use reltol 1e-4 (reports/step_study.md).

