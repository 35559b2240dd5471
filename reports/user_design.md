# The SDF of a user's design at its own constraints

Made by `osprey-latch design-report`.

## Inputs

- design `tests/cases/sensor_front.v` (top `sensor_front`) mapped by Yosys onto the typ Liberty -> `samples/sensor_front.v`: 54 instances, 1 sg13g2_a21oi_1, 3 sg13g2_and2_1, 8 sg13g2_dfrbp_2, 8 sg13g2_dlhq_1, 7 sg13g2_inv_1, 1 sg13g2_lgcp_1, 3 sg13g2_nand2_1, 4 sg13g2_nor2_1, 1 sg13g2_o21ai_1, 4 sg13g2_sdfrbp_1, 3 sg13g2_xnor2_1, 11 sg13g2_xor2_1
- constraints: `tests/cases/sensor_front.sdc` (clock, ideal clock transition, input delays and transitions, output delays and loads, `set_case_analysis 0` on the scan enable), read at every corner
- Liberty (this project's, from its own ngspice runs), each checked against its slot's corner first:
  - fast: `build/lib/osprey_latch_ff_0p99V_125C.lib`, ff_0p99V_125C (mos_ff, 0.99 V, 125 C, fast)
  - typ: `build/lib/osprey_latch_tt_0p90V_25C.lib`, tt_0p90V_25C (mos_tt, 0.9 V, 25 C, typ)
  - slow: `build/lib/osprey_latch_ss_0p81V_m40C.lib`, ss_0p81V_m40C (mos_ss, 0.81 V, -40 C, slow)
- SDF: `samples/sensor_front.sdf`, TIMESCALE 1ns, 3 decimals (one step = 1ps); OpenSTA 3.1.0

## Pins held constant

OpenSTA holds 8 instance pins constant (netlist ties and the SDC's case analysis, propagated): RESET_B=1 on 4, SCE=0 on 4. The arcs and checks that need one of them to switch are not written:

| reason | kind | entries left out |
|---|---|---:|
| COND SCE == 1'b1 false | IOPATH | 8 |
| COND SCE == 1'b1 false | SETUPHOLD | 8 |
| RESET_B held at 1 | IOPATH | 8 |
| RESET_B held at 1 | RECREM | 4 |
| RESET_B held at 1 | WIDTH | 4 |
| SCE held at 0 | SETUPHOLD | 8 |

## Audit: every IOPATH and check against the Liberty arcs, held pins counted apart

| cell type | instances | kind | expected (Liberty) | held (not expected) | found (SDF) | |
|---|---:|---|---:|---:|---:|---|
| sg13g2_a21oi_1 | 1 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_and2_1 | 3 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_dfrbp_2 | 8 | IOPATH | 24 | 8 | 24 | ok |
| sg13g2_dfrbp_2 | 8 | SETUPHOLD | 16 | 0 | 16 | ok |
| sg13g2_dfrbp_2 | 8 | RECREM | 4 | 4 | 4 | ok |
| sg13g2_dfrbp_2 | 8 | WIDTH | 20 | 4 | 20 | ok |
| sg13g2_dlhq_1 | 8 | IOPATH | 16 | 0 | 16 | ok |
| sg13g2_dlhq_1 | 8 | SETUPHOLD | 16 | 0 | 16 | ok |
| sg13g2_dlhq_1 | 8 | WIDTH | 8 | 0 | 8 | ok |
| sg13g2_inv_1 | 7 | IOPATH | 7 | 0 | 7 | ok |
| sg13g2_lgcp_1 | 1 | IOPATH | 1 | 0 | 1 | ok |
| sg13g2_lgcp_1 | 1 | SETUPHOLD | 2 | 0 | 2 | ok |
| sg13g2_lgcp_1 | 1 | WIDTH | 2 | 0 | 2 | ok |
| sg13g2_nand2_1 | 3 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_nor2_1 | 4 | IOPATH | 8 | 0 | 8 | ok |
| sg13g2_o21ai_1 | 1 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_sdfrbp_1 | 4 | IOPATH | 24 | 8 | 24 | ok |
| sg13g2_sdfrbp_1 | 4 | SETUPHOLD | 8 | 16 | 8 | ok |
| sg13g2_sdfrbp_1 | 4 | RECREM | 4 | 0 | 4 | ok |
| sg13g2_sdfrbp_1 | 4 | WIDTH | 12 | 0 | 12 | ok |
| sg13g2_xnor2_1 | 3 | IOPATH | 18 | 0 | 18 | ok |
| sg13g2_xor2_1 | 11 | IOPATH | 66 | 0 | 66 | ok |
| **all** | | IOPATH 188/188, SETUPHOLD 42/42, RECREM 8/8, WIDTH 42/42 | 280 | 40 | 280 | |

Missing: 0; extra: 0; other problems: 0.

## OpenSTA read-back (typ Liberty)

`read_sdf`, then `report_annotated_delay -cell` and `report_annotated_check`. OpenSTA counts graph arcs, not SDF entries (one width arc per pin for both pulse levels; one setup and one hold arc per Liberty check group for its rise and fall entries); the arcs it lists unannotated must be exactly those the held pins leave out:

| OpenSTA report | kind | total | annotated | not annotated |
|---|---|---:|---:|---:|
| report_annotated_delay | cell arcs | 204 | 196 | 8 |
| report_annotated_check | cell setup arcs | 29 | 21 | 8 |
| report_annotated_check | cell hold arcs | 29 | 21 | 8 |
| report_annotated_check | cell recovery arcs | 12 | 8 | 4 |
| report_annotated_check | cell removal arcs | 12 | 8 | 4 |
| report_annotated_check | cell width arcs | 33 | 29 | 4 |

| SDF kind | OpenSTA arcs | annotated | held (not written) | neither |
|---|---:|---:|---:|---:|
| IOPATH | 204 | 196 | 8 | 0 |
| SETUPHOLD | 58 | 42 | 16 | 0 |
| RECREM | 24 | 16 | 8 | 0 |
| WIDTH | 33 | 29 | 4 | 0 |

Warnings/errors printed: 0; unannotated arcs listed 36, all explained by a held pin: yes.

## Timing-check values recomputed from the Liberty tables

Every check value at every triplet position against the corner's table at the instance's OpenSTA slews: **426/426 equal** to the SDF's resolution.

## The SDF against OpenSTA at every corner

One multi-corner OpenSTA session (`define_corners fast typ slow`, each corner's Liberty, the same SDC) asked `report_dcalc` for every pin pair of every instance at the analysis of each triplet position (MIN: fast corner, min; TYP: typ, max; MAX: slow, max); each SDF value against the value reported, difference in steps of the SDF's resolution (bar: half a step plus OpenSTA's 6-decimal rounding):

| corner (position) | instances | entries | values compared | worst difference (steps) |
|---|---:|---:|---:|---:|
| ff_0p99V_125C (min) | 54 | 280 | 460 | 0.499 |
| tt_0p90V_25C (typ) | 54 | 280 | 460 | 0.498 |
| ss_0p81V_m40C (max) | 54 | 280 | 460 | 0.499 |

Values compared per kind, over the three positions: IOPATH fall 540, IOPATH rise 540, RECREM recovery 24, RECREM removal 24, SETUPHOLD hold 42, SETUPHOLD setup 84, WIDTH width 126.

Verdict: **all equal** (1380 values equal within 0.501 steps; worst 0.499 steps (_35_ (sg13g2_xor2_1) COND B == 1'b0 IOPATH A X fall @max)).

Not reported by `report_dcalc` (OpenSTA reports a setup arc only in max analysis and a hold arc only in min analysis), proved by the table recomputation above instead: SETUPHOLD hold at max: 42, SETUPHOLD hold at typ: 42, SETUPHOLD setup at min: 42.

## What the constraints change

The same netlist written without an SDC takes the stated defaults (every input, the clock included, driven by `sg13g2_buf_1`; every output loaded with its input pin). A flop's clock to output, MIN:TYP:MAX, ns:

| instance | arc | with the SDC | assumed defaults |
|---|---|---|---|
| _69_ (sg13g2_dfrbp_2) | (posedge CLK) Q rise | 0.312:0.548:1.258 | 0.368:0.730:1.862 |
| u_scan0 (sg13g2_sdfrbp_1) | COND SCE == 1'b0 (posedge CLK) Q rise | 0.241:0.422:0.969 | 0.300:0.609:1.583 |

Assumed without an SDC, as the SDF header and the log state: no SDC given: every primary input, the clock included, driven by sg13g2_buf_1/X of the same corner's Liberty; every primary output loaded with sg13g2_buf_1/A; no clock defined, no case analysis: only the netlist's tied pins are held.

## A library given for the wrong corner slot

- fast slot given `osprey_latch_tt_0p90V_25C.lib`: **refused**: osprey_latch_tt_0p90V_25C.lib: given as the fast corner ff_0p99V_125C (mos_ff, 0.99 V, 125 C) but its nom_voltage is 0.9 V; its nom_temperature is 25 C; its operating_conditions (tt_0p90V_25C) voltage is 0.9 V; its operating_conditions (tt_0p90V_25C) temperature is 25 C; its voltage_map (VDD) is 0.9 V; its default_operating_conditions names the corner tt_0p90V_25C; its comment states process section mos_tt; its comment states corner tt_0p90V_25C
- typ slot given `osprey_latch_ss_0p81V_m40C.lib`: **refused**: osprey_latch_ss_0p81V_m40C.lib: given as the typ corner tt_0p90V_25C (mos_tt, 0.9 V, 25 C) but its nom_voltage is 0.81 V; its nom_temperature is -40 C; its operating_conditions (ss_0p81V_m40C) voltage is 0.81 V; its operating_conditions (ss_0p81V_m40C) temperature is -40 C; its voltage_map (VDD) is 0.81 V; its default_operating_conditions names the corner ss_0p81V_m40C; its comment states process section mos_ss; its comment states corner ss_0p81V_m40C
- slow slot given `osprey_latch_tt_0p90V_25C.lib`: **refused**: osprey_latch_tt_0p90V_25C.lib: given as the slow corner ss_0p81V_m40C (mos_ss, 0.81 V, -40 C) but its nom_voltage is 0.9 V; its nom_temperature is 25 C; its operating_conditions (tt_0p90V_25C) voltage is 0.9 V; its operating_conditions (tt_0p90V_25C) temperature is 25 C; its voltage_map (VDD) is 0.9 V; its default_operating_conditions names the corner tt_0p90V_25C; its comment states process section mos_tt; its comment states corner tt_0p90V_25C

## Figures

SDF against OpenSTA: worst 0.499 steps over 1380 values (bar 0.501 steps); audit: missing 0, extra 0, other 0, unannotated not explained by a held pin 0; wrong-corner libraries refused 3 of 3.
