# Planted faults (issue 8)

Made by `osprey-latch faults`. Each fault is planted in a copy of a correct input (the kit's files and the project's own descriptions are never edited), and the check that must catch it runs on both: a fault counts as caught when the check's value on the faulted input is outside the check's tolerance on the named arc **and** the same check on the correct input is inside it. A simulator or parse error is never counted as a catch (it fails the command).

SDF faults (1-3) start from: the project's libraries in build/lib (fast `osprey_latch_ff_0p99V_125C.lib`, typ `osprey_latch_tt_0p90V_25C.lib`, slow `osprey_latch_ss_0p81V_m40C.lib`); design `counter4` (tests/cases/counter4_areset.v mapped by Yosys onto the typ library).

## Summary

One row per planted fault: the caught arc with the smallest margin (measured / tolerance); the per-arc tables follow.

| fault | caught on (weakest arc) | measured | tolerance | margin | correct input | arcs caught |
|---|---|---:|---:|---:|---:|---|
| 1. MIN and MAX swapped in every SDF IOPATH triplet | 1: _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 106.2 ps | 0.5 ps | +105.7 ps (x212.3) | 0.394 ps | 92/92 |
| 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the SDF | 2 (SDF): _24_ (dfrbp_2) IOPATH (posedge CLK) Q fall @max | 128.1 ps | 0.5 ps | +127.6 ps (x256.2) | 0.257 ps | 2/2 |
| 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the Liberty | 2 (Liberty): dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 14.54 % | 5 % | +9.537 % (x2.907) | 0.4237 % | 6/6 |
| 3. TIMESCALE 1ns written over values in ps | 3 (Icarus): _24_ CLK->Q fall, iverilog -T min (fast corner) | 2.71e+05 ps | 1 ps | +2.71e+05 ps (x2.71e+05) | 0 ps | 98/98 |
| 4. a Liberty unit off by 1000 (time_unit 1ps over ns numbers; capacitive_load_unit ff over pF numbers) | 4 (time_unit 1ns -> 1ps): dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 89.1 % | 5 % | +84.1 % (x17.82) | 0.02969 % | 8/8 |
| 5. SCE given the wrong polarity in the sg13g2_sdfrbp_1 description | 5: sdfrbp_1 CLK->Q/Q_N, data D, described as when "SCE" (SCE = 1; true: "!SCE") | 1.2 V | 0.12 V | +1.08 V (x10) | 8.87e-08 V | 2/2 |
| 6. sg13g2_dlhq_1 XN8: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist | 6: dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 11.52 % | 5 % | +6.519 % (x2.304) | —  | 4/4 |
| 7. sg13g2_dfrbp_2 XN16: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist | 7: dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.18 pF | 7.373 % | 5 % | +2.373 % (x1.475) | —  | 4/4 |

ngspice: 30 distinct decks, **51 s** of single-threaded ngspice run time on an empty cache (this run: 26 ran, 12 cache hits); the command took 20 s of wall time here. The SDF faults used build/lib, which costs no ngspice here; without it (a fresh clone, CI, the tests) dfrbp_2 and buf_1 are characterised on a 2x2 grid at the three default corners first (72 more decks: 98 s of ngspice measured on an idle 2-core run, 146 s on a loaded machine).

## 1. MIN and MAX swapped in every SDF IOPATH triplet

Check: delay-value proof: each triplet position = that corner's OpenSTA value, to half the SDF's resolution.

- 92 triplets swapped; 92 IOPATH values (instance x arc x rise/fall); 92 have fast != slow as written, and 92 of them are caught; 0 other values caught; on the correct SDF 92/92 pass.

92 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (92/92 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 106.2 ps | 0.5 | 105.7 | 0.394 | caught | ok |
| 1 | _14_ (inv_1) IOPATH A Y fall @max | 109.5 ps | 0.5 | 109 | 0.478 | caught | ok |
| 1 | _21_ (nor2_1) IOPATH A Y fall @min | 112.2 ps | 0.5 | 111.7 | 0.439 | caught | ok |
| 1 | _14_ (inv_1) IOPATH A Y rise @min | 115.8 ps | 0.5 | 115.3 | 0.39 | caught | ok |
| 1 | _15_ (inv_1) IOPATH A Y fall @min | 117.2 ps | 0.5 | 116.7 | 0.451 | caught | ok |
| 1 | _15_ (inv_1) IOPATH A Y rise @min | 120.9 ps | 0.5 | 120.4 | 0.459 | caught | ok |
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b0 && A2 == 1'b1 B1) Y fall @max | 126 ps | 0.5 | 125.5 | 0.499 | caught | ok |
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b0 B1) Y rise @min | 132.8 ps | 0.5 | 132.3 | 0.325 | caught | ok |

## 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the SDF

Check: delay-value proof (as fault 1).

- planted: `(IOPATH (posedge CLK) Q (0.271:0.480:1.188) (0.293:0.543:1.316))` (instance _24_); every other IOPATH value must still pass.

92 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (92/92 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 2 (SDF) | _24_ (dfrbp_2) IOPATH (posedge CLK) Q fall @max | 128.1 ps | 0.5 | 127.6 | 0.257 | caught | ok |
| 2 (SDF) | _24_ (dfrbp_2) IOPATH (posedge CLK) Q rise @max | 128.5 ps | 0.5 | 128 | 0.468 | caught | ok |
| 2 (SDF) | _14_ (inv_1) IOPATH A Y rise @max | 0.39 ps | 0.5 | -0.11 | 0.39 | inside | ok |
| 2 (SDF) | _14_ (inv_1) IOPATH A Y fall @max | 0.478 ps | 0.5 | -0.022 | 0.478 | inside | ok |
| 2 (SDF) | _15_ (inv_1) IOPATH A Y rise @max | 0.459 ps | 0.5 | -0.041 | 0.459 | inside | ok |
| 2 (SDF) | _15_ (inv_1) IOPATH A Y fall @typ | 0.451 ps | 0.5 | -0.049 | 0.451 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH A Y rise @typ | 0.499 ps | 0.5 | -0.001 | 0.499 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH A Y fall @min | 0.416 ps | 0.5 | -0.084 | 0.416 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH B Y rise @min | 0.251 ps | 0.5 | -0.249 | 0.251 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH B Y fall @min | 0.5 ps | 0.5 | -5e-07 | 0.5 | inside | ok |

## 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the Liberty

Check: Liberty (through OpenSTA) vs direct ngspice at off-grid points, bar 5 %.

- library: `typ_1p20V_25C` written from tests/cases/results (this project's runs, shipped 7x7 grid); the faulted copy exchanges cell_rise/cell_fall and rise/fall_transition of the CLK->Q timing group; points [(0.25, 0.14), (0.9, 0.24)] (slew ns, load pF).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 2 (Liberty) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 14.54 % | 5 | 9.537 | 0.4237 | caught | ok; Liberty 0.42905 ns vs ngspice 0.50203 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q rise_transition @ 0.25 ns / 0.14 pF | 24.52 % | 5 | 19.52 | 0.2594 | shown | ok; Liberty 0.21737 ns vs ngspice 0.288 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 15.69 % | 5 | 10.69 | 0.7047 | caught | ok; Liberty 0.4999 ns vs ngspice 0.4321 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q fall_transition @ 0.25 ns / 0.14 pF | 33.11 % | 5 | 28.11 | 0.2085 | shown | ok; Liberty 0.28874 ns vs ngspice 0.21692 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 14.99 % | 5 | 9.994 | 0.02969 | caught | ok; Liberty 0.63938 ns vs ngspice 0.75215 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q rise_transition @ 0.9 ns / 0.24 pF | 25.02 % | 5 | 20.02 | 0.1616 | shown | ok; Liberty 0.36564 ns vs ngspice 0.48765 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 16.42 % | 5 | 11.42 | 1.006 | caught | ok; Liberty 0.75193 ns vs ngspice 0.64587 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q fall_transition @ 0.9 ns / 0.24 pF | 33.74 % | 5 | 28.74 | 0.118 | shown | ok; Liberty 0.48844 ns vs ngspice 0.3652 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_rise @ 0.25 ns / 0.14 pF | 0.7396 % | 5 | -4.26 | 0.7396 | inside | ok; Liberty 0.42222 ns vs ngspice 0.42537 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N rise_transition @ 0.25 ns / 0.14 pF | 0.2406 % | 5 | -4.759 | 0.2406 | inside | ok; Liberty 0.29257 ns vs ngspice 0.29187 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_fall @ 0.25 ns / 0.14 pF | 0.5416 % | 5 | -4.458 | 0.5416 | inside | ok; Liberty 0.43547 ns vs ngspice 0.43784 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N fall_transition @ 0.25 ns / 0.14 pF | 0.5061 % | 5 | -4.494 | 0.5061 | inside | ok; Liberty 0.23341 ns vs ngspice 0.23223 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_rise @ 0.9 ns / 0.24 pF | 0.999 % | 5 | -4.001 | 0.999 | inside | ok; Liberty 0.66077 ns vs ngspice 0.66743 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N rise_transition @ 0.9 ns / 0.24 pF | 0.1555 % | 5 | -4.844 | 0.1555 | inside | ok; Liberty 0.49079 ns vs ngspice 0.49003 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_fall @ 0.9 ns / 0.24 pF | 0.103 % | 5 | -4.897 | 0.103 | inside | ok; Liberty 0.66096 ns vs ngspice 0.66164 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N fall_transition @ 0.9 ns / 0.24 pF | 0.3156 % | 5 | -4.684 | 0.3156 | inside | ok; Liberty 0.37554 ns vs ngspice 0.37436 ns |
| 2 (precondition) | ngspice dfrbp_2 CLK->Q |rise - fall| / fall @ 0.25 ns / 0.14 pF | 16.18 % | 5 | 11.18 | — | caught | ok; rise 0.50203 ns, fall 0.4321 ns: a swap moves each by more than the bar |
| 2 (precondition) | ngspice dfrbp_2 CLK->Q |rise - fall| / fall @ 0.9 ns / 0.24 pF | 16.46 % | 5 | 11.46 | — | caught | ok; rise 0.75215 ns, fall 0.64587 ns: a swap moves each by more than the bar |

ngspice for this fault: 6 s (empty cache).

## 3. TIMESCALE 1ns written over values in ps

Check: delay-value proof (as fault 1); the counter's CLK->Q edge measured in Icarus against the Liberty value (OpenSTA's, per corner).

- the SDF was written with TIMESCALE 1ps and its header then changed to 1ns; the models follow the header (`timescale 1ns/1ps), as the timescale check requires, so nothing refuses the file: only the values show it. Icarus clock period 7180 ns (faulted) / 20 ns (correct). Tolerance of the Icarus rows: the resolution the faulted SDF claims (1 ps).

98 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (98/98 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 3 (Icarus) | _24_ CLK->Q fall, iverilog -T min (fast corner) | 2.71e+05 ps | 1 | 2.71e+05 | 0 | caught | ok; Icarus 270.874 ns (correct SDF: 0.270874 ns), Liberty 0.270874 ns |
| 3 (value proof) | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 1.44e+05 ps | 0.5 | 1.44e+05 | 6.46e-15 | caught | ok |
| 3 (Icarus) | _24_ CLK->Q rise, iverilog -T min (fast corner) | 2.93e+05 ps | 1 | 2.93e+05 | 0 | caught | ok; Icarus 293.461 ns (correct SDF: 0.293461 ns), Liberty 0.293461 ns |
| 3 (value proof) | _14_ (inv_1) IOPATH A Y fall @max | 1.47e+05 ps | 0.5 | 1.47e+05 | 1.29e-14 | caught | ok |
| 3 (value proof) | _14_ (inv_1) IOPATH A Y rise @max | 1.52e+05 ps | 0.5 | 1.52e+05 | 0 | caught | ok |
| 3 (value proof) | _21_ (nor2_1) IOPATH A Y fall @max | 1.54e+05 ps | 0.5 | 1.54e+05 | 6.46e-15 | caught | ok |
| 3 (value proof) | _15_ (inv_1) IOPATH A Y fall @max | 1.57e+05 ps | 0.5 | 1.57e+05 | 1.29e-14 | caught | ok |
| 3 (value proof) | _15_ (inv_1) IOPATH A Y rise @max | 1.58e+05 ps | 0.5 | 1.58e+05 | 1.29e-14 | caught | ok |

## 4. a Liberty unit off by 1000 (time_unit 1ps over ns numbers; capacitive_load_unit ff over pF numbers)

Check: Liberty (through OpenSTA, asked in the header's ns / pF) vs direct ngspice, bar 5 %.

- OpenSTA reads a slew or load given in ns / pF (set_cmd_units) in the library's declared units: with 1ps the table is looked up 1000x further out in slew and the delay it returns is in ps; with ff the load is 1000x further out.  The ratio is therefore not exactly 1000 but the table extrapolated far beyond its grid.
- Before this suite, the validation gave OpenSTA the slews and loads without units, so OpenSTA took them in the library's own (wrong) units and returned the very numbers of the correct library: a unit fault passed.  compare/direct.validate_delays now sets the header's units (set_cmd_units) and reads report_dcalc's numbers in the declared time unit.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 95.39 % | 5 | 90.39 | 0.4237 | caught | ok; OpenSTA 0.023134 ns vs ngspice 0.50203 ns (x0.0461) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 95.8 % | 5 | 90.8 | 0.7047 | caught | ok; OpenSTA 0.018131 ns vs ngspice 0.4321 ns (x0.042) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 89.1 % | 5 | 84.1 | 0.02969 | caught | ok; OpenSTA 0.082002 ns vs ngspice 0.75215 ns (x0.109) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 90.07 % | 5 | 85.07 | 1.006 | caught | ok; OpenSTA 0.064144 ns vs ngspice 0.64587 ns (x0.0993) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 3.836e+04 % | 5 | 3.835e+04 | 0.4237 | caught | ok; OpenSTA 193.08 ns vs ngspice 0.50203 ns (x385) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 3.549e+04 % | 5 | 3.548e+04 | 0.7047 | caught | ok; OpenSTA 153.78 ns vs ngspice 0.4321 ns (x356) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 4.389e+04 % | 5 | 4.388e+04 | 0.02969 | caught | ok; OpenSTA 330.84 ns vs ngspice 0.75215 ns (x440) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 4.07e+04 % | 5 | 4.07e+04 | 1.006 | caught | ok; OpenSTA 263.54 ns vs ngspice 0.64587 ns (x408) |

## 5. SCE given the wrong polarity in the sg13g2_sdfrbp_1 description

Check: the delay measurement's level checks: the output must sit within 10% of VDD of the rail the described state says, before and after each clock edge.

- the description copy (17 edits: when/sdf_cond/held SCE levels and next_state) believes SCE = 1 selects D; one deck per CLK arc at 0.0966 ns / 0.0234 pF, typ_1p20V_25C.  A scan flop's SCE has no delay arc of its own, so its 'sense' is the mux polarity every CLK arc holds it at; SPICE shows Q following the other data pin.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 5 | sdfrbp_1 CLK->Q/Q_N, data D, described as when "SCE" (SCE = 1; true: "!SCE") | 1.2 V | 0.12 | 1.08 | 8.87e-08 | caught | ok; Q after edge 0: 0.000 V (expected 1.2 V); Q before edge 1: 0.000 V (expected 1.2 V); Q_N after edge 0: 1.200 V (expected 0 V); Q_N before edge 1: 1.200 V (expected 0 V) |
| 5 | sdfrbp_1 CLK->Q/Q_N, data SCD, described as when "!SCE" (SCE = 0; true: "SCE") | 1.2 V | 0.12 | 1.08 | 8.86e-08 | caught | ok; Q after edge 0: 0.000 V (expected 1.2 V); Q before edge 1: 0.000 V (expected 1.2 V); Q_N after edge 0: 1.200 V (expected 0 V); Q_N before edge 1: 1.200 V (expected 0 V) |

ngspice for this fault: 11 s (empty cache).

## 6. sg13g2_dlhq_1 XN8: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist

Check: re-characterised tables vs the unfaulted ones (same decks on the kit's netlist), bar 5 %, typ_1p20V_25C.

- faulted line: `XN8 Q qint_b VSS VSS sg13_lv_nmos w=740.00n l=260.00n ng=1` (was l=130n); copy at 41b9347783cc9146/ under the temp folder; 2 arcs x 2 loads, each deck run on both netlists.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 6 | dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.18 pF | 0.9798 % | 5 | -4.02 | — | inside | ok; 0.70211 ns vs 0.69529 ns (+1.0 %) |
| 6 | dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.3 pF | 0.6644 % | 5 | -4.336 | — | inside | ok; 1.0326 ns vs 1.0258 ns (+0.7 %) |
| 6 | dlhq_1 D->Q (combinational) rise_transition @ 0.0966 ns / 0.18 pF | 0.04394 % | 5 | -4.956 | — | shown | ok; 0.7277 ns vs 0.72802 ns (-0.0 %) |
| 6 | dlhq_1 D->Q (combinational) rise_transition @ 0.0966 ns / 0.3 pF | 0.01118 % | 5 | -4.989 | — | shown | ok; 1.2078 ns vs 1.2077 ns (+0.0 %) |
| 6 | dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.18 pF | 11.68 % | 5 | 6.683 | — | caught | ok; 0.64084 ns vs 0.5738 ns (+11.7 %) |
| 6 | dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.3 pF | 13.09 % | 5 | 8.091 | — | caught | ok; 0.94587 ns vs 0.83638 ns (+13.1 %) |
| 6 | dlhq_1 D->Q (combinational) fall_transition @ 0.0966 ns / 0.18 pF | 18.58 % | 5 | 13.58 | — | shown | ok; 0.64268 ns vs 0.54196 ns (+18.6 %) |
| 6 | dlhq_1 D->Q (combinational) fall_transition @ 0.0966 ns / 0.3 pF | 18.58 % | 5 | 13.58 | — | shown | ok; 1.0651 ns vs 0.89826 ns (+18.6 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 1.012 % | 5 | -3.988 | — | inside | ok; 0.68024 ns vs 0.67343 ns (+1.0 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 0.6965 % | 5 | -4.303 | — | inside | ok; 1.0106 ns vs 1.0036 ns (+0.7 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.00088 % | 5 | -4.999 | — | shown | ok; 0.72765 ns vs 0.72766 ns (-0.0 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.05007 % | 5 | -4.95 | — | shown | ok; 1.2077 ns vs 1.2083 ns (-0.1 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 11.52 % | 5 | 6.519 | — | caught | ok; 0.64815 ns vs 0.58121 ns (+11.5 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 12.98 % | 5 | 7.985 | — | caught | ok; 0.95372 ns vs 0.84411 ns (+13.0 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 18.52 % | 5 | 13.52 | — | shown | ok; 0.64238 ns vs 0.54199 ns (+18.5 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 18.57 % | 5 | 13.57 | — | shown | ok; 1.065 ns vs 0.89815 ns (+18.6 %) |

ngspice for this fault: 5 s (empty cache).

## 7. sg13g2_dfrbp_2 XN16: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist

Check: re-characterised tables vs the unfaulted ones (same decks on the kit's netlist), bar 5 %, typ_1p20V_25C.

- faulted line: `XN16 Q net1 VSS VSS sg13_lv_nmos w=1.48u l=260.00n ng=2` (was l=130n); copy at a25b195fdbdd6436/ under the temp folder; 2 arcs x 2 loads, each deck run on both netlists.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 3.061 % | 5 | -1.939 | — | inside | ok; 0.5248 ns vs 0.50921 ns (+3.1 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 2.332 % | 5 | -2.668 | — | inside | ok; 0.69013 ns vs 0.6744 ns (+2.3 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.01055 % | 5 | -4.989 | — | shown | ok; 0.36779 ns vs 0.36783 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.000543 % | 5 | -4.999 | — | shown | ok; 0.60751 ns vs 0.60751 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 8.979 % | 5 | 3.979 | — | caught | ok; 0.4675 ns vs 0.42898 ns (+9.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 10.67 % | 5 | 5.668 | — | caught | ok; 0.62038 ns vs 0.56058 ns (+10.7 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 18.28 % | 5 | 13.28 | — | shown | ok; 0.32671 ns vs 0.27621 ns (+18.3 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 18.39 % | 5 | 13.39 | — | shown | ok; 0.53779 ns vs 0.45424 ns (+18.4 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 0.05014 % | 5 | -4.95 | — | inside | ok; 0.43452 ns vs 0.43474 ns (-0.1 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 0.02416 % | 5 | -4.976 | — | inside | ok; 0.56698 ns vs 0.56712 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 0.2187 % | 5 | -4.781 | — | shown | ok; 0.28884 ns vs 0.28821 ns (+0.2 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 0.03634 % | 5 | -4.964 | — | shown | ok; 0.46194 ns vs 0.46177 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 0.004175 % | 5 | -4.996 | — | inside | ok; 0.43356 ns vs 0.43358 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 0.005209 % | 5 | -4.995 | — | inside | ok; 0.59902 ns vs 0.59899 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.07156 % | 5 | -4.928 | — | shown | ok; 0.37101 ns vs 0.37074 ns (+0.1 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.01086 % | 5 | -4.989 | — | shown | ok; 0.60977 ns vs 0.6097 ns (+0.0 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.18 pF | 7.373 % | 5 | 2.373 | — | caught | ok; 0.56613 ns vs 0.52726 ns (+7.4 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.3 pF | 9.14 % | 5 | 4.14 | — | caught | ok; 0.71917 ns vs 0.65895 ns (+9.1 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) fall_transition @ 0.0966 ns / 0.18 pF | 18.25 % | 5 | 13.25 | — | shown | ok; 0.32687 ns vs 0.27643 ns (+18.2 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) fall_transition @ 0.0966 ns / 0.3 pF | 18.43 % | 5 | 13.43 | — | shown | ok; 0.53798 ns vs 0.45425 ns (+18.4 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) cell_rise @ 0.0966 ns / 0.18 pF | 0.2861 % | 5 | -4.714 | — | inside | ok; 0.53581 ns vs 0.53428 ns (+0.3 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) cell_rise @ 0.0966 ns / 0.3 pF | 0.2102 % | 5 | -4.79 | — | inside | ok; 0.70158 ns vs 0.70011 ns (+0.2 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) rise_transition @ 0.0966 ns / 0.18 pF | 0.1636 % | 5 | -4.836 | — | shown | ok; 0.37816 ns vs 0.37754 ns (+0.2 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) rise_transition @ 0.0966 ns / 0.3 pF | 0.0596 % | 5 | -4.94 | — | shown | ok; 0.61501 ns vs 0.61465 ns (+0.1 %) |

ngspice for this fault: 18 s (empty cache).

## Observation: fault 6 at tt_0p90V_25C

The same lengthened XN8 measured at the default typ corner (0.9 V), same slew and loads. These rows are shown, not required: at this supply the doubled length does **not** slow Q's fall (below), which is why faults 6 and 7 are judged at typ_1p20V_25C.

| arc | change | |
|---|---:|---|
| dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.18 pF | +0.9 % | 1.3182 ns vs 1.3067 ns |
| dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.3 pF | +0.6 % | 1.9396 ns vs 1.9281 ns |
| dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.18 pF | -4.4 % | 1.0825 ns vs 1.1328 ns |
| dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.3 pF | -5.0 % | 1.5786 ns vs 1.6617 ns |
| dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | +0.9 % | 1.2785 ns vs 1.2672 ns |
| dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | +0.6 % | 1.8996 ns vs 1.8882 ns |
| dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | -4.4 % | 1.1001 ns vs 1.1505 ns |
| dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | -5.0 % | 1.5963 ns vs 1.6798 ns |

ngspice: 11 s (empty cache).

