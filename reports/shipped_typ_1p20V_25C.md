# Re-characterised `typ_1p20V_25C` against the kit's shipped tables

Made by `osprey-latch compare-shipped --corners typ_1p20V_25C`. Corner: typ_1p20V_25C (mos_tt, 1.2 V, 25 C, typ).
Plain kit netlists (no wiring parasitics), linear input ramps whose 20-80 % time equals the
grid slew, thresholds and grids from the shipped header. Error = (measured - shipped) / shipped.

## Per arc type

Mission bar: median |error| <= 25 % on every arc type.

| arc type | points | median abs error % | p90 abs % | worst % | median signed % | bar |
|---|---:|---:|---:|---:|---:|---|
| combinational/transparent | 2940 | 2.5 | 7.6 | +62.1 | -2.1 | pass |
| edge | 1176 | 3.6 | 18.1 | -43.6 | -3.6 | pass |
| clear/preset | 441 | 5.0 | 21.8 | -37.7 | -5.0 | pass |
| clock-gate | 196 | 1.4 | 3.6 | -6.2 | -0.8 | pass |
| transition | 4753 | 1.2 | 24.4 | +86.7 | -0.7 | pass |
| capacitance | 88 | 19.6 | 29.4 | +84.5 | +7.5 | pass |

![combinational/transparent](shipped_typ_1p20V_25C_combinational_transparent.png)
![edge](shipped_typ_1p20V_25C_edge.png)
![clear/preset](shipped_typ_1p20V_25C_clear_preset.png)
![clock-gate](shipped_typ_1p20V_25C_clock-gate.png)
![transition](shipped_typ_1p20V_25C_transition.png)
![capacitance](shipped_typ_1p20V_25C_capacitance.png)

## Per cell and arc type

| cell | arc type | points | median abs % | worst % |
|---|---|---:|---:|---:|
| sg13g2_a21oi_1 | capacitance | 6 | 24.5 | +30.2 |
| sg13g2_a21oi_1 | combinational/transparent | 490 | 3.7 | +16.3 |
| sg13g2_a21oi_1 | transition | 490 | 3.1 | +68.5 |
| sg13g2_and2_1 | capacitance | 4 | 20.8 | -31.4 |
| sg13g2_and2_1 | combinational/transparent | 196 | 1.4 | -6.5 |
| sg13g2_and2_1 | transition | 196 | 1.1 | +47.8 |
| sg13g2_buf_1 | capacitance | 2 | 20.8 | +21.1 |
| sg13g2_buf_1 | combinational/transparent | 98 | 1.9 | -9.9 |
| sg13g2_buf_1 | transition | 98 | 1.2 | +41.6 |
| sg13g2_dfrbp_2 | capacitance | 6 | 25.1 | +42.2 |
| sg13g2_dfrbp_2 | clear/preset | 98 | 20.6 | -37.7 |
| sg13g2_dfrbp_2 | edge | 196 | 21.9 | -43.6 |
| sg13g2_dfrbp_2 | transition | 294 | 46.8 | +56.2 |
| sg13g2_dlhq_1 | capacitance | 4 | 21.9 | +84.5 |
| sg13g2_dlhq_1 | combinational/transparent | 98 | 3.0 | -7.5 |
| sg13g2_dlhq_1 | edge | 98 | 2.1 | -8.0 |
| sg13g2_dlhq_1 | transition | 196 | 0.3 | +55.5 |
| sg13g2_dllrq_1 | capacitance | 6 | 23.9 | +59.4 |
| sg13g2_dllrq_1 | clear/preset | 49 | 1.0 | -8.2 |
| sg13g2_dllrq_1 | combinational/transparent | 98 | 1.9 | -5.4 |
| sg13g2_dllrq_1 | edge | 98 | 2.7 | -6.3 |
| sg13g2_dllrq_1 | transition | 245 | 0.9 | +68.8 |
| sg13g2_inv_1 | capacitance | 2 | 28.0 | +29.1 |
| sg13g2_inv_1 | combinational/transparent | 98 | 4.6 | -13.1 |
| sg13g2_inv_1 | transition | 98 | 5.3 | +86.7 |
| sg13g2_lgcp_1 | capacitance | 4 | 15.5 | +45.0 |
| sg13g2_lgcp_1 | clock-gate | 98 | 1.4 | +5.9 |
| sg13g2_lgcp_1 | transition | 98 | 0.7 | +51.0 |
| sg13g2_nand2_1 | capacitance | 4 | 12.9 | -23.4 |
| sg13g2_nand2_1 | combinational/transparent | 196 | 3.7 | +10.7 |
| sg13g2_nand2_1 | transition | 196 | 4.3 | +45.1 |
| sg13g2_nor2_1 | capacitance | 4 | 22.8 | +28.3 |
| sg13g2_nor2_1 | combinational/transparent | 196 | 3.5 | -12.3 |
| sg13g2_nor2_1 | transition | 196 | 3.2 | +68.4 |
| sg13g2_o21ai_1 | capacitance | 6 | 8.6 | -24.7 |
| sg13g2_o21ai_1 | combinational/transparent | 490 | 3.9 | +62.1 |
| sg13g2_o21ai_1 | transition | 490 | 4.0 | +65.3 |
| sg13g2_or2_1 | capacitance | 4 | 13.1 | +22.0 |
| sg13g2_or2_1 | combinational/transparent | 196 | 1.5 | -8.3 |
| sg13g2_or2_1 | transition | 196 | 0.9 | +43.6 |
| sg13g2_sdfbbp_1 | capacitance | 12 | 15.8 | +24.8 |
| sg13g2_sdfbbp_1 | clear/preset | 196 | 3.6 | -10.7 |
| sg13g2_sdfbbp_1 | edge | 392 | 4.2 | -9.2 |
| sg13g2_sdfbbp_1 | transition | 588 | 1.0 | +41.0 |
| sg13g2_sdfrbp_1 | capacitance | 10 | 25.4 | -31.4 |
| sg13g2_sdfrbp_1 | clear/preset | 98 | 7.1 | -23.2 |
| sg13g2_sdfrbp_1 | edge | 392 | 2.5 | -9.0 |
| sg13g2_sdfrbp_1 | transition | 490 | 1.0 | +60.5 |
| sg13g2_slgcp_1 | capacitance | 6 | 13.3 | +77.6 |
| sg13g2_slgcp_1 | clock-gate | 98 | 1.4 | -6.2 |
| sg13g2_slgcp_1 | transition | 98 | 0.7 | +49.7 |
| sg13g2_xnor2_1 | capacitance | 4 | 4.0 | +6.0 |
| sg13g2_xnor2_1 | combinational/transparent | 392 | 1.9 | +9.8 |
| sg13g2_xnor2_1 | transition | 392 | 1.2 | +83.9 |
| sg13g2_xor2_1 | capacitance | 4 | 3.0 | -6.9 |
| sg13g2_xor2_1 | combinational/transparent | 392 | 2.0 | -9.6 |
| sg13g2_xor2_1 | transition | 392 | 1.2 | +59.2 |

Matching: 5282 points by exact, 1176 points by unconditional, 3136 points by when ('unconditional': a measured conditional arc compared with the shipped arc that has no `when`).

