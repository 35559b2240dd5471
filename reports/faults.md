# Planted faults

Made by `osprey-latch faults`. Each fault is planted in a copy of a correct input (the kit's files and the project's own descriptions are never edited), and the check that must catch it runs on both: a fault counts as caught when the check's value on the faulted input is outside the check's tolerance on the named arc **and** the same check on the correct input is inside it. A simulator or parse error is never counted as a catch (it fails the command).

SDF faults (1-3) start from: the project's libraries in build/lib (fast `osprey_latch_ff_0p99V_125C.lib`, typ `osprey_latch_tt_0p90V_25C.lib`, slow `osprey_latch_ss_0p81V_m40C.lib`); design `counter4` (tests/cases/counter4_areset.v mapped by Yosys onto the typ library).

## Summary

One row per planted fault: the caught arc with the smallest margin (measured / tolerance); the per-arc tables follow.

| fault | caught on (weakest arc) | measured | tolerance | margin | correct input | arcs caught |
|---|---|---:|---:|---:|---:|---|
| 1. MIN and MAX swapped in every SDF IOPATH triplet | 1: _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 100.4 ps | 0.5 ps | +99.88 ps (x200.8) | 0.379 ps | 92/92 |
| 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the SDF | 2 (SDF): _24_ (dfrbp_2) IOPATH (posedge CLK) Q fall @max | 131 ps | 0.5 ps | +130.5 ps (x262) | 0.409 ps | 2/2 |
| 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the Liberty | 2 (Liberty): dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 14.53 % | 5 % | +9.533 % (x2.907) | 0.4192 % | 10/10 |
| 3. TIMESCALE 1ns written over values in ps | 3 (value proof): _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 1.35e+05 ps | 0.5 ps | +1.35e+05 ps (x2.7e+05) | 2.58e-14 ps | 98/98 |
| 4. a Liberty unit off by 1000 (time_unit 1ps over ns numbers; capacitive_load_unit ff over pF numbers) | 4 (time_unit 1ns -> 1ps): dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 89.1 % | 5 % | +84.1 % (x17.82) | 0.009945 % | 8/8 |
| 5. SCE given the wrong polarity in the sg13g2_sdfrbp_1 description | 5: sdfrbp_1 CLK->Q/Q_N, data D, described as when "SCE" (SCE = 1; true: "!SCE") | 1.2 V | 0.12 V | +1.08 V (x10) | 9.05e-08 V | 2/2 |
| 6. sg13g2_dlhq_1 XN8: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist | 6: dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 11.46 % | 5 % | +6.462 % (x2.292) | —  | 4/4 |
| 7. sg13g2_dfrbp_2 XN16: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist | 7: dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.18 pF | 7.778 % | 5 % | +2.778 % (x1.556) | —  | 4/4 |

ngspice: 38 distinct decks, **23 s** of single-threaded ngspice run time on an empty cache (this run: 24 ran, 30 cache hits); the command took 12 s of wall time here. The SDF faults used build/lib, which costs no ngspice here; without it (a fresh clone, CI, the tests) dfrbp_2 and buf_1 are characterised on a 2x2 grid at the three default corners first (72 more decks: 98 s of ngspice measured on an idle 2-core run, 146 s on a loaded machine).

## 1. MIN and MAX swapped in every SDF IOPATH triplet

Check: delay-value proof: each triplet position = that corner's OpenSTA value, to half the SDF's resolution.

- 92 triplets swapped; 92 IOPATH values (instance x arc x rise/fall); 92 have fast != slow as written, and 92 of them are caught; 0 other values caught; on the correct SDF 92/92 pass.

92 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (92/92 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 100.4 ps | 0.5 | 99.88 | 0.379 | caught | ok |
| 1 | _14_ (inv_1) IOPATH A Y fall @min | 115.3 ps | 0.5 | 114.8 | 0.264 | caught | ok |
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b0 && A2 == 1'b1 B1) Y fall @min | 118.4 ps | 0.5 | 117.9 | 0.369 | caught | ok |
| 1 | _21_ (nor2_1) IOPATH A Y fall @max | 119.4 ps | 0.5 | 118.9 | 0.469 | caught | ok |
| 1 | _14_ (inv_1) IOPATH A Y rise @min | 124.1 ps | 0.5 | 123.6 | 0.289 | caught | ok |
| 1 | _15_ (inv_1) IOPATH A Y fall @max | 124.5 ps | 0.5 | 124 | 0.489 | caught | ok |
| 1 | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b0 B1) Y rise @min | 125.5 ps | 0.5 | 125 | 0.477 | caught | ok |
| 1 | _17_ (o21ai_1) IOPATH B1 Y rise @min | 125.5 ps | 0.5 | 125 | 0.477 | caught | ok |

## 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the SDF

Check: delay-value proof (as fault 1).

- planted: `(IOPATH (posedge CLK) Q (0.272:0.488:1.218) (0.294:0.552:1.349))` (instance _24_); every other IOPATH value must still pass.

92 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (92/92 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 2 (SDF) | _24_ (dfrbp_2) IOPATH (posedge CLK) Q fall @max | 131 ps | 0.5 | 130.5 | 0.409 | caught | ok |
| 2 (SDF) | _24_ (dfrbp_2) IOPATH (posedge CLK) Q rise @max | 131.2 ps | 0.5 | 130.7 | 0.415 | caught | ok |
| 2 (SDF) | _14_ (inv_1) IOPATH A Y rise @max | 0.289 ps | 0.5 | -0.211 | 0.289 | inside | ok |
| 2 (SDF) | _14_ (inv_1) IOPATH A Y fall @min | 0.264 ps | 0.5 | -0.236 | 0.264 | inside | ok |
| 2 (SDF) | _15_ (inv_1) IOPATH A Y rise @max | 0.468 ps | 0.5 | -0.032 | 0.468 | inside | ok |
| 2 (SDF) | _15_ (inv_1) IOPATH A Y fall @max | 0.489 ps | 0.5 | -0.011 | 0.489 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH A Y rise @typ | 0.436 ps | 0.5 | -0.064 | 0.436 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH A Y fall @max | 0.425 ps | 0.5 | -0.075 | 0.425 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH B Y rise @min | 0.049 ps | 0.5 | -0.451 | 0.049 | inside | ok |
| 2 (SDF) | _16_ (nand2_1) IOPATH B Y fall @max | 0.404 ps | 0.5 | -0.096 | 0.404 | inside | ok |

## 2. rise and fall swapped on sg13g2_dfrbp_2 CLK->Q in the Liberty

Check: Liberty (through OpenSTA) vs direct ngspice at off-grid points, bar 5 %.

- library: `typ_1p20V_25C` written from tests/cases/results (this project's runs, shipped 7x7 grid); the faulted copy exchanges cell_rise/cell_fall and rise/fall_transition of the CLK->Q timing group; points [(0.25, 0.14), (0.9, 0.24)] (slew ns, load pF).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 2 (Liberty) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 14.53 % | 5 | 9.533 | 0.4192 | caught | ok; Liberty 0.42905 ns vs ngspice 0.50201 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q rise_transition @ 0.25 ns / 0.14 pF | 24.54 % | 5 | 19.54 | 0.2294 | caught | ok; Liberty 0.21737 ns vs ngspice 0.28808 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 15.69 % | 5 | 10.69 | 0.7063 | caught | ok; Liberty 0.4999 ns vs ngspice 0.4321 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q fall_transition @ 0.25 ns / 0.14 pF | 32.92 % | 5 | 27.92 | 0.06608 | caught | ok; Liberty 0.28874 ns vs ngspice 0.21723 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 14.98 % | 5 | 9.977 | 0.009945 | caught | ok; Liberty 0.63938 ns vs ngspice 0.75201 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q rise_transition @ 0.9 ns / 0.24 pF | 25.04 % | 5 | 20.04 | 0.1323 | caught | ok; Liberty 0.36564 ns vs ngspice 0.48779 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 16.38 % | 5 | 11.38 | 1.038 | caught | ok; Liberty 0.75193 ns vs ngspice 0.64609 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q fall_transition @ 0.9 ns / 0.24 pF | 33.69 % | 5 | 28.69 | 0.07726 | caught | ok; Liberty 0.48844 ns vs ngspice 0.36535 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_rise @ 0.25 ns / 0.14 pF | 0.7451 % | 5 | -4.255 | 0.7451 | inside | ok; Liberty 0.42222 ns vs ngspice 0.42539 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N rise_transition @ 0.25 ns / 0.14 pF | 0.1722 % | 5 | -4.828 | 0.1722 | inside | ok; Liberty 0.29257 ns vs ngspice 0.29207 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_fall @ 0.25 ns / 0.14 pF | 0.5308 % | 5 | -4.469 | 0.5308 | inside | ok; Liberty 0.43547 ns vs ngspice 0.43779 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N fall_transition @ 0.25 ns / 0.14 pF | 0.3727 % | 5 | -4.627 | 0.3727 | inside | ok; Liberty 0.23341 ns vs ngspice 0.23254 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_rise @ 0.9 ns / 0.24 pF | 1.031 % | 5 | -3.969 | 1.031 | inside | ok; Liberty 0.66077 ns vs ngspice 0.66765 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N rise_transition @ 0.9 ns / 0.24 pF | 0.06542 % | 5 | -4.935 | 0.06542 | inside | ok; Liberty 0.49079 ns vs ngspice 0.49047 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N cell_fall @ 0.9 ns / 0.24 pF | 0.08082 % | 5 | -4.919 | 0.08082 | inside | ok; Liberty 0.66096 ns vs ngspice 0.66149 ns |
| 2 (Liberty) | dfrbp_2 CLK->Q_N fall_transition @ 0.9 ns / 0.24 pF | 0.1896 % | 5 | -4.81 | 0.1896 | inside | ok; Liberty 0.37554 ns vs ngspice 0.37483 ns |
| 2 (precondition) | ngspice dfrbp_2 CLK->Q |rise - fall| / fall @ 0.25 ns / 0.14 pF | 16.18 % | 5 | 11.18 | — | caught | ok; rise 0.50201 ns, fall 0.4321 ns: a swap moves each by more than the bar |
| 2 (precondition) | ngspice dfrbp_2 CLK->Q |rise - fall| / fall @ 0.9 ns / 0.24 pF | 16.39 % | 5 | 11.39 | — | caught | ok; rise 0.75201 ns, fall 0.64609 ns: a swap moves each by more than the bar |

ngspice for this fault: 3 s (empty cache).

## 3. TIMESCALE 1ns written over values in ps

Check: delay-value proof (as fault 1); the counter's CLK->Q edge measured in Icarus against the Liberty value (OpenSTA's, per corner).

- the SDF was written with TIMESCALE 1ps and its header then changed to 1ns; the models follow the header (`timescale 1ns/1ps), as the timescale check requires, so nothing refuses the file: only the values show it. Icarus clock period 7370 ns (faulted) / 20 ns (correct). Tolerance of the Icarus rows: the resolution the faulted SDF claims (1 ps).

98 checks; shown: the 8 weakest catches and up to 8 of the arcs that must stay inside (98/98 as required).

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 3 (value proof) | _17_ (o21ai_1) IOPATH (COND A1 == 1'b1 && A2 == 1'b1 B1) Y fall @max | 1.35e+05 ps | 0.5 | 1.35e+05 | 2.58e-14 | caught | ok |
| 3 (Icarus) | _24_ CLK->Q fall, iverilog -T min (fast corner) | 2.71e+05 ps | 1 | 2.71e+05 | 0 | caught | ok; Icarus 271.591 ns (correct SDF: 0.271591 ns), Liberty 0.271591 ns |
| 3 (Icarus) | _24_ CLK->Q rise, iverilog -T min (fast corner) | 2.94e+05 ps | 1 | 2.94e+05 | 0 | caught | ok; Icarus 294.415 ns (correct SDF: 0.294415 ns), Liberty 0.294415 ns |
| 3 (value proof) | _14_ (inv_1) IOPATH A Y fall @max | 1.53e+05 ps | 0.5 | 1.53e+05 | 2.58e-14 | caught | ok |
| 3 (value proof) | _17_ (o21ai_1) IOPATH (COND A1 == 1'b0 && A2 == 1'b1 B1) Y fall @max | 1.59e+05 ps | 0.5 | 1.59e+05 | 0 | caught | ok |
| 3 (value proof) | _14_ (inv_1) IOPATH A Y rise @max | 1.61e+05 ps | 0.5 | 1.61e+05 | 1.29e-14 | caught | ok |
| 3 (value proof) | _21_ (nor2_1) IOPATH A Y fall @max | 1.62e+05 ps | 0.5 | 1.62e+05 | 2.58e-14 | caught | ok |
| 3 (value proof) | _15_ (inv_1) IOPATH A Y fall @max | 1.63e+05 ps | 0.5 | 1.63e+05 | 1.29e-14 | caught | ok |

## 4. a Liberty unit off by 1000 (time_unit 1ps over ns numbers; capacitive_load_unit ff over pF numbers)

Check: Liberty (through OpenSTA, asked in the header's ns / pF) vs direct ngspice, bar 5 %.

- OpenSTA reads a slew or load given in ns / pF (set_cmd_units) in the library's declared units: with 1ps the table is looked up 1000x further out in slew and the delay it returns is in ps; with ff the load is 1000x further out.  The ratio is therefore not exactly 1000 but the table extrapolated far beyond its grid.
- Before this suite, the validation gave OpenSTA the slews and loads without units, so OpenSTA took them in the library's own (wrong) units and returned the very numbers of the correct library: a unit fault passed.  compare/direct.validate_delays now sets the header's units (set_cmd_units) and reads report_dcalc's numbers in the declared time unit.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 95.39 % | 5 | 90.39 | 0.4192 | caught | ok; OpenSTA 0.023134 ns vs ngspice 0.50201 ns (x0.0461) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 95.8 % | 5 | 90.8 | 0.7063 | caught | ok; OpenSTA 0.018131 ns vs ngspice 0.4321 ns (x0.042) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 89.1 % | 5 | 84.1 | 0.009945 | caught | ok; OpenSTA 0.082002 ns vs ngspice 0.75201 ns (x0.109) |
| 4 (time_unit 1ns -> 1ps) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 90.07 % | 5 | 85.07 | 1.038 | caught | ok; OpenSTA 0.064144 ns vs ngspice 0.64609 ns (x0.0993) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_rise @ 0.25 ns / 0.14 pF | 3.836e+04 % | 5 | 3.836e+04 | 0.4192 | caught | ok; OpenSTA 193.08 ns vs ngspice 0.50201 ns (x385) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_fall @ 0.25 ns / 0.14 pF | 3.549e+04 % | 5 | 3.548e+04 | 0.7063 | caught | ok; OpenSTA 153.78 ns vs ngspice 0.4321 ns (x356) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_rise @ 0.9 ns / 0.24 pF | 4.389e+04 % | 5 | 4.389e+04 | 0.009945 | caught | ok; OpenSTA 330.84 ns vs ngspice 0.75201 ns (x440) |
| 4 (capacitive_load_unit pf -> ff) | dfrbp_2 CLK->Q cell_fall @ 0.9 ns / 0.24 pF | 4.069e+04 % | 5 | 4.068e+04 | 1.038 | caught | ok; OpenSTA 263.54 ns vs ngspice 0.64609 ns (x408) |

## 5. SCE given the wrong polarity in the sg13g2_sdfrbp_1 description

Check: the delay measurement's level checks: the output must sit within 10% of VDD of the rail the described state says, before and after each clock edge.

- the description copy (17 edits: when/sdf_cond/held SCE levels and next_state) believes SCE = 1 selects D; one deck per CLK arc at 0.0966 ns / 0.0234 pF, typ_1p20V_25C.  A scan flop's SCE has no delay arc of its own, so its 'sense' is the mux polarity every CLK arc holds it at; SPICE shows Q following the other data pin.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 5 | sdfrbp_1 CLK->Q/Q_N, data D, described as when "SCE" (SCE = 1; true: "!SCE") | 1.2 V | 0.12 | 1.08 | 9.05e-08 | caught | ok; Q after edge 0: 0.000 V (expected 1.2 V); Q before edge 1: 0.000 V (expected 1.2 V); Q_N after edge 0: 1.200 V (expected 0 V); Q_N before edge 1: 1.200 V (expected 0 V) |
| 5 | sdfrbp_1 CLK->Q/Q_N, data SCD, described as when "!SCE" (SCE = 0; true: "SCE") | 1.2 V | 0.12 | 1.08 | 7.85e-08 | caught | ok; Q after edge 0: 0.000 V (expected 1.2 V); Q before edge 1: 0.000 V (expected 1.2 V); Q_N after edge 0: 1.200 V (expected 0 V); Q_N before edge 1: 1.200 V (expected 0 V) |

ngspice for this fault: 4 s (empty cache).

## 6. sg13g2_dlhq_1 XN8: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist

Check: re-characterised tables vs the unfaulted ones (same decks on the kit's netlist), bar 5 %, typ_1p20V_25C.

- faulted line: `XN8 Q qint_b VSS VSS sg13_lv_nmos w=740.00n l=260.00n ng=1` (was l=130n); copy at 41b9347783cc9146/ under the temp folder; 2 arcs x 2 loads, each deck run on both netlists.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 6 | dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.18 pF | 0.9477 % | 5 | -4.052 | — | inside | ok; 0.70254 ns vs 0.69595 ns (+0.9 %) |
| 6 | dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.3 pF | 0.6758 % | 5 | -4.324 | — | inside | ok; 1.0327 ns vs 1.0257 ns (+0.7 %) |
| 6 | dlhq_1 D->Q (combinational) rise_transition @ 0.0966 ns / 0.18 pF | 0.09824 % | 5 | -4.902 | — | shown | ok; 0.72811 ns vs 0.72883 ns (-0.1 %) |
| 6 | dlhq_1 D->Q (combinational) rise_transition @ 0.0966 ns / 0.3 pF | 0.04472 % | 5 | -4.955 | — | shown | ok; 1.208 ns vs 1.2074 ns (+0.0 %) |
| 6 | dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.18 pF | 11.7 % | 5 | 6.696 | — | caught | ok; 0.64154 ns vs 0.57436 ns (+11.7 %) |
| 6 | dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.3 pF | 13.08 % | 5 | 8.076 | — | caught | ok; 0.94613 ns vs 0.83672 ns (+13.1 %) |
| 6 | dlhq_1 D->Q (combinational) fall_transition @ 0.0966 ns / 0.18 pF | 18.58 % | 5 | 13.58 | — | shown | ok; 0.6436 ns vs 0.54275 ns (+18.6 %) |
| 6 | dlhq_1 D->Q (combinational) fall_transition @ 0.0966 ns / 0.3 pF | 18.69 % | 5 | 13.69 | — | shown | ok; 1.0664 ns vs 0.89847 ns (+18.7 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 0.9858 % | 5 | -4.014 | — | inside | ok; 0.68084 ns vs 0.6742 ns (+1.0 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 0.6419 % | 5 | -4.358 | — | inside | ok; 1.0103 ns vs 1.0039 ns (+0.6 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.2328 % | 5 | -4.767 | — | shown | ok; 0.72884 ns vs 0.73054 ns (-0.2 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.06131 % | 5 | -4.939 | — | shown | ok; 1.2078 ns vs 1.2086 ns (-0.1 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 11.46 % | 5 | 6.462 | — | caught | ok; 0.64841 ns vs 0.58173 ns (+11.5 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 12.96 % | 5 | 7.956 | — | caught | ok; 0.95391 ns vs 0.84449 ns (+13.0 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 18.61 % | 5 | 13.61 | — | shown | ok; 0.64376 ns vs 0.54273 ns (+18.6 %) |
| 6 | dlhq_1 GATE->Q (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 18.59 % | 5 | 13.59 | — | shown | ok; 1.0656 ns vs 0.89857 ns (+18.6 %) |

ngspice for this fault: 3 s (empty cache).

## 7. sg13g2_dfrbp_2 XN16: l 130 nm -> 260 nm (x2) in a copy of the kit's netlist

Check: re-characterised tables vs the unfaulted ones (same decks on the kit's netlist), bar 5 %, typ_1p20V_25C.

- faulted line: `XN16 Q net1 VSS VSS sg13_lv_nmos w=1.48u l=260.00n ng=2` (was l=130n); copy at a25b195fdbdd6436/ under the temp folder; 2 arcs x 2 loads, each deck run on both netlists.

| check | arc | faulted | tolerance | margin | correct input | expected | |
|---|---|---:|---:|---:|---:|---|---|
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 3.042 % | 5 | -1.958 | — | inside | ok; 0.52476 ns vs 0.50927 ns (+3.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 2.327 % | 5 | -2.673 | — | inside | ok; 0.69011 ns vs 0.67441 ns (+2.3 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.014 % | 5 | -4.986 | — | shown | ok; 0.36789 ns vs 0.36794 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.009874 % | 5 | -4.99 | — | shown | ok; 0.60769 ns vs 0.60763 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 8.992 % | 5 | 3.992 | — | caught | ok; 0.46763 ns vs 0.42905 ns (+9.0 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 10.64 % | 5 | 5.644 | — | caught | ok; 0.62044 ns vs 0.56075 ns (+10.6 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 18.29 % | 5 | 13.29 | — | shown | ok; 0.32704 ns vs 0.27648 ns (+18.3 %) |
| 7 | dfrbp_2 CLK->Q (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 18.45 % | 5 | 13.45 | — | shown | ok; 0.53876 ns vs 0.45485 ns (+18.4 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | 0.04474 % | 5 | -4.955 | — | inside | ok; 0.43456 ns vs 0.43475 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | 0.03197 % | 5 | -4.968 | — | inside | ok; 0.56698 ns vs 0.56716 ns (-0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) fall_transition @ 0.0966 ns / 0.18 pF | 0.2125 % | 5 | -4.788 | — | shown | ok; 0.28905 ns vs 0.28843 ns (+0.2 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) fall_transition @ 0.0966 ns / 0.3 pF | 0.04441 % | 5 | -4.956 | — | shown | ok; 0.46254 ns vs 0.46233 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | 0.008138 % | 5 | -4.992 | — | inside | ok; 0.43383 ns vs 0.43379 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | 0.008575 % | 5 | -4.991 | — | inside | ok; 0.59949 ns vs 0.59944 ns (+0.0 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) rise_transition @ 0.0966 ns / 0.18 pF | 0.1029 % | 5 | -4.897 | — | shown | ok; 0.3715 ns vs 0.37112 ns (+0.1 %) |
| 7 | dfrbp_2 CLK->Q_N (rising_edge) rise_transition @ 0.0966 ns / 0.3 pF | 0.119 % | 5 | -4.881 | — | shown | ok; 0.61061 ns vs 0.60988 ns (+0.1 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.18 pF | 7.778 % | 5 | 2.778 | — | caught | ok; 0.56802 ns vs 0.52702 ns (+7.8 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) cell_fall @ 0.0966 ns / 0.3 pF | 9.459 % | 5 | 4.459 | — | caught | ok; 0.72121 ns vs 0.65889 ns (+9.5 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) fall_transition @ 0.0966 ns / 0.18 pF | 18.21 % | 5 | 13.21 | — | shown | ok; 0.32719 ns vs 0.27678 ns (+18.2 %) |
| 7 | dfrbp_2 RESET_B->Q (clear) fall_transition @ 0.0966 ns / 0.3 pF | 18.44 % | 5 | 13.44 | — | shown | ok; 0.53852 ns vs 0.45467 ns (+18.4 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) cell_rise @ 0.0966 ns / 0.18 pF | 0.3472 % | 5 | -4.653 | — | inside | ok; 0.536 ns vs 0.53415 ns (+0.3 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) cell_rise @ 0.0966 ns / 0.3 pF | 0.3149 % | 5 | -4.685 | — | inside | ok; 0.70199 ns vs 0.69978 ns (+0.3 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) rise_transition @ 0.0966 ns / 0.18 pF | 0.1134 % | 5 | -4.887 | — | shown | ok; 0.37843 ns vs 0.37801 ns (+0.1 %) |
| 7 | dfrbp_2 RESET_B->Q_N (clear) rise_transition @ 0.0966 ns / 0.3 pF | 0.03922 % | 5 | -4.961 | — | shown | ok; 0.61543 ns vs 0.61519 ns (+0.0 %) |

ngspice for this fault: 8 s (empty cache).

## Observation: fault 6 at tt_0p90V_25C

The same lengthened XN8 measured at the default typ corner (0.9 V), same slew and loads. These rows are shown, not required: at this supply the doubled length does **not** slow Q's fall (below), which is why faults 6 and 7 are judged at typ_1p20V_25C.

| arc | change | |
|---|---:|---|
| dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.18 pF | +0.9 % | 1.3183 ns vs 1.307 ns |
| dlhq_1 D->Q (combinational) cell_rise @ 0.0966 ns / 0.3 pF | +0.6 % | 1.9397 ns vs 1.9281 ns |
| dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.18 pF | -4.4 % | 1.0826 ns vs 1.1326 ns |
| dlhq_1 D->Q (combinational) cell_fall @ 0.0966 ns / 0.3 pF | -5.0 % | 1.5785 ns vs 1.6617 ns |
| dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.18 pF | +0.9 % | 1.2786 ns vs 1.267 ns |
| dlhq_1 GATE->Q (rising_edge) cell_rise @ 0.0966 ns / 0.3 pF | +0.6 % | 1.8997 ns vs 1.888 ns |
| dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.18 pF | -4.4 % | 1.1003 ns vs 1.1507 ns |
| dlhq_1 GATE->Q (rising_edge) cell_fall @ 0.0966 ns / 0.3 pF | -5.0 % | 1.5963 ns vs 1.6797 ns |

ngspice: 5 s (empty cache).

