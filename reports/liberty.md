# Liberty libraries written by osprey-latch

Made by `osprey-latch liberty check --corners ff_0p99V_125C,tt_0p90V_25C,ss_0p81V_m40C`. Each library is read by OpenSTA 3.1.0 (`tcl/read_liberty.tcl`, with `sta_preset_clear_arcs_enabled 1`) and by Yosys (`read_liberty -lib`); Yosys then maps `tests/cases/counter4_areset.v` (4-bit counter, asynchronous active-low reset) and `tests/cases/latches.sv` onto that library alone (`synth`, `dfflibmap -liberty`, `abc -liberty`, no `-dont_use` needed); the mapped counter is linked and timed in OpenSTA; every table and capacitance is read back with liberty-parser and compared with the results JSON it came from (equal to the value rounded to 6 significant digits).

| library | cells | timing groups | OpenSTA warnings/errors (read; link) | Yosys read warnings | counter mapped | latch design mapped | round trip | status |
|---|---:|---:|---|---:|---|---|---|---|
| `osprey_latch_ff_0p99V_125C.lib` | 17 | 109 | 0; 0 | 0 | 1 x and2_1, 4 x dfrbp_2, 2 x inv_1, 2 x nand2_1, 1 x nor2_1, 1 x o21ai_1, 1 x xnor2_1, 2 x xor2_1 | 1 x and2_1, 2 x dlhq_1, 2 x dllrq_1, 1 x inv_1, 1 x or2_1 | 309 tables, 25356 values, 132 caps, 0 mismatches | pass |
| `osprey_latch_tt_0p90V_25C.lib` | 17 | 109 | 0; 0 | 0 | 1 x and2_1, 4 x dfrbp_2, 2 x inv_1, 2 x nand2_1, 1 x nor2_1, 1 x o21ai_1, 1 x xnor2_1, 2 x xor2_1 | 1 x and2_1, 2 x dlhq_1, 2 x dllrq_1, 1 x inv_1, 1 x or2_1 | 309 tables, 25356 values, 132 caps, 0 mismatches | pass |
| `osprey_latch_ss_0p81V_m40C.lib` | 17 | 109 | 0; 0 | 0 | 1 x and2_1, 4 x dfrbp_2, 2 x inv_1, 2 x nand2_1, 1 x nor2_1, 1 x o21ai_1, 1 x xnor2_1, 2 x xor2_1 | 1 x and2_1, 2 x dlhq_1, 2 x dllrq_1, 1 x inv_1, 1 x or2_1 | 309 tables, 25356 values, 132 caps, 0 mismatches | pass |

## `osprey_latch_ff_0p99V_125C.lib`

Cells: `sg13g2_a21oi_1`, `sg13g2_and2_1`, `sg13g2_buf_1`, `sg13g2_dfrbp_2`, `sg13g2_dlhq_1`, `sg13g2_dllrq_1`, `sg13g2_inv_1`, `sg13g2_lgcp_1`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_o21ai_1`, `sg13g2_or2_1`, `sg13g2_sdfbbp_1`, `sg13g2_sdfrbp_1`, `sg13g2_slgcp_1`, `sg13g2_xnor2_1`, `sg13g2_xor2_1`

| timing_type | timing groups |
|---|---:|
| clear | 5 |
| combinational | 38 |
| falling_edge | 1 |
| hold_falling | 1 |
| hold_rising | 11 |
| min_pulse_width | 12 |
| preset | 4 |
| recovery_rising | 5 |
| removal_rising | 5 |
| rising_edge | 15 |
| setup_falling | 1 |
| setup_rising | 11 |

ABC's own log lines (about the design's logic cone, not the library): `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`

## `osprey_latch_tt_0p90V_25C.lib`

Cells: `sg13g2_a21oi_1`, `sg13g2_and2_1`, `sg13g2_buf_1`, `sg13g2_dfrbp_2`, `sg13g2_dlhq_1`, `sg13g2_dllrq_1`, `sg13g2_inv_1`, `sg13g2_lgcp_1`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_o21ai_1`, `sg13g2_or2_1`, `sg13g2_sdfbbp_1`, `sg13g2_sdfrbp_1`, `sg13g2_slgcp_1`, `sg13g2_xnor2_1`, `sg13g2_xor2_1`

| timing_type | timing groups |
|---|---:|
| clear | 5 |
| combinational | 38 |
| falling_edge | 1 |
| hold_falling | 1 |
| hold_rising | 11 |
| min_pulse_width | 12 |
| preset | 4 |
| recovery_rising | 5 |
| removal_rising | 5 |
| rising_edge | 15 |
| setup_falling | 1 |
| setup_rising | 11 |

ABC's own log lines (about the design's logic cone, not the library): `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`

## `osprey_latch_ss_0p81V_m40C.lib`

Cells: `sg13g2_a21oi_1`, `sg13g2_and2_1`, `sg13g2_buf_1`, `sg13g2_dfrbp_2`, `sg13g2_dlhq_1`, `sg13g2_dllrq_1`, `sg13g2_inv_1`, `sg13g2_lgcp_1`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_o21ai_1`, `sg13g2_or2_1`, `sg13g2_sdfbbp_1`, `sg13g2_sdfrbp_1`, `sg13g2_slgcp_1`, `sg13g2_xnor2_1`, `sg13g2_xor2_1`

| timing_type | timing groups |
|---|---:|
| clear | 5 |
| combinational | 38 |
| falling_edge | 1 |
| hold_falling | 1 |
| hold_rising | 11 |
| min_pulse_width | 12 |
| preset | 4 |
| recovery_rising | 5 |
| removal_rising | 5 |
| rising_edge | 15 |
| setup_falling | 1 |
| setup_rising | 11 |

ABC's own log lines (about the design's logic cone, not the library): `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`
