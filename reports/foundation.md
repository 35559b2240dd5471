# Foundation

Made by `osprey-latch foundation-report`.

## Kit and simulator

- kit: `$PDK_ROOT/ihp-sg13g2`; corner library `cornerMOSlv.lib`, cell netlist `sg13g2_stdcell.spice`
- ngspice: `** ngspice-45 : Circuit level simulation program`
- files in every cache key (12): `cornerMOSlv.lib`, `sg13g2_moslv_mod_mismatch.lib`, `sg13g2_moslv_parm.lib`, `sg13g2_moslv_mismatch.lib`, `sg13g2_moslv_mod.lib`, `sg13g2_moslv_stat.lib`, `psp103.osdi`, `psp103_nqs.osdi`, `r3_cmc.osdi`, `mosvar.osdi`, `.spiceinit`, `sg13g2_stdcell.spice`
- worker processes: 8 (each ngspice run single-threaded: `set num_threads=1`)

## Corners

From `osprey_latch/corners.toml`; default set: ff_0p99V_125C, tt_0p90V_25C, ss_0p81V_m40C.

| corner | process | VDD (V) | T (C) | role | flag |
|---|---|---:|---:|---|---|
| typ_1p20V_25C | mos_tt | 1.2 | 25 | typ |  |
| typ_1p50V_25C | mos_tt | 1.5 | 25 | typ |  |
| fast_1p32V_m40C | mos_ff | 1.32 | -40 | fast |  |
| fast_1p65V_m40C | mos_ff | 1.65 | -40 | fast |  |
| slow_1p08V_125C | mos_ss | 1.08 | 125 | slow |  |
| slow_1p35V_125C | mos_ss | 1.35 | 125 | slow |  |
| ff_0p99V_125C | mos_ff | 0.99 | 125 | fast |  |
| ff_0p99V_25C | mos_ff | 0.99 | 25 | fast |  |
| tt_0p90V_25C | mos_tt | 0.9 | 25 | typ |  |
| ss_0p81V_m40C | mos_ss | 0.81 | -40 | slow |  |

## Liberty header facts

Read with liberty-parser from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` (the kit's shipped library; header only).

- units: time 1ns, capacitance 1 pf, voltage 1V, current 1uA
- delay thresholds: input 50/50 %, output 50/50 % (rise/fall)
- slew thresholds: 20-80 % rise, 20-80 % fall; slew_derate_from_library 1
- `CONSTRAINT_4x4`: constrained_pin_transition = [0.0186, 0.51636, 1.263, 2.5074]; related_pin_transition = [0.0186, 0.51636, 1.263, 2.5074]
- `TIMING_DELAY_7x7ds1`: input_net_transition = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]; total_output_net_capacitance = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- `mpw_CONSTRAINT_4x4`: constrained_pin_transition = [0.0186, 0.51636, 1.263, 2.5074]
- `TIMING_DELAY_9x11_refined`: input_net_transition = [0.0186, 0.03221, 0.05578, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]; total_output_net_capacitance = [0.001, 0.001879, 0.003529, 0.00663, 0.01246, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
- `CONSTRAINT_6x6_refined`: constrained_pin_transition = [0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074]; related_pin_transition = [0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074]
- `mpw_CONSTRAINT_6_refined`: constrained_pin_transition = [0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074]

## Cells

Each description confirmed against `sg13g2_stdcell.celllist` and the `.subckt` pin order.

| cell | kind | pins (.subckt order) | delay arcs |
|---|---|---|---:|
| sg13g2_lgcp_1 (target) | clock_gate | GCLK CLK GATE | 1 |
| sg13g2_slgcp_1 (target) | clock_gate | GCLK CLK GATE SCE | 1 |
| sg13g2_dlhq_1 (target) | latch | Q D GATE | 2 |
| sg13g2_dllrq_1 (target) | latch | Q D GATE_N RESET_B | 3 |
| sg13g2_sdfrbp_1 (target) | ff | Q Q_N CLK D RESET_B SCD SCE | 6 |
| sg13g2_sdfbbp_1 (target) | ff | Q Q_N CLK D RESET_B SCD SCE SET_B | 8 |
| sg13g2_dfrbp_2 (target) | ff | Q Q_N CLK D RESET_B | 4 |
| sg13g2_inv_1 | combinational | Y A | 1 |
| sg13g2_buf_1 | combinational | X A | 1 |
| sg13g2_nand2_1 | combinational | Y A B | 2 |
| sg13g2_nor2_1 | combinational | Y A B | 2 |
| sg13g2_and2_1 | combinational | X A B | 2 |
| sg13g2_or2_1 | combinational | X A B | 2 |
| sg13g2_xor2_1 | combinational | X A B | 4 |
| sg13g2_xnor2_1 | combinational | Y A B | 4 |
| sg13g2_a21oi_1 | combinational | Y A1 A2 B1 | 5 |
| sg13g2_o21ai_1 | combinational | Y A1 A2 B1 | 5 |

## Run machinery (measured now, on an empty private cache)

Machine: Intel(R) Xeon(R) Processor, 8 cores; 8 cores usable by this process; load average 0.2 before, 0.8 after the runs (other work on the machine slows these figures).

- one `dfrbp_2` delay deck alone, in this process: 0.45 s wall (0.44 s ngspice)
- 8 such decks side by side on 8 workers (one per core, each run single-threaded): 1.23 s wall, pool start included; ngspice time per run 0.69-0.91 s (median 0.78 s, 1.78 x the run alone; two spinning threads per run livelocked four such runs on four cores for minutes)
- the same 8 decks again: 8/8 cache hits, 0.01 s
- time points of the 8 side-by-side decks: 340-446

Time points each transient accepted against its bound (`osprey_latch/spice.py` `point_limit`: 3 x (stop / max step) + 3000; a run past it stops with an error naming the deck):

| deck | stop (ns) | max step (ps) | time points | bound | points / bound |
|---|---:|---:|---:|---:|---:|
| `typ_1p20V_25C/sg13g2_dfrbp_2/CLK.rising_edge.any/slew0.03221/load0.001` | 5.448 | 100 | 329 | 3164 | 0.104 |
| `typ_1p20V_25C/sg13g2_dfrbp_2/CLK.rising_edge.any/slew2.5074/load0.3` | 44.02 | 100 | 738 | 4321 | 0.171 |
| `typ_1p20V_25C/sg13g2_dfrbp_2/CLK.rising_edge.any/slew0.0186/load0.001` | 5.335 | 1 | 5380 | 19005 | 0.283 |

Input ramps: 20-80 % time measured by ngspice on the input node vs the grid slew:

| grid slew (ns) | measured (ns) | error % |
|---:|---:|---:|
| 0.0186 | 0.0186 | +0.000 |
| 0.03221 | 0.03221 | -0.001 |
| 0.05578 | 0.05578 | +0.000 |
| 0.0966 | 0.0966 | -0.000 |
| 0.174 | 0.174 | +0.000 |
| 0.3294 | 0.3294 | +0.000 |
| 0.6408 | 0.6408 | -0.000 |
| 1.263 | 1.263 | +0.000 |
| 2.5074 | 2.5074 | -0.000 |
