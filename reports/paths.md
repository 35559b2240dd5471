# Long mixed chains: OpenSTA against SPICE

Made by `osprey-latch paths-report` from the main job's libraries (`make all`). Each chain is one transistor-level netlist of kit cells simulated by ngspice (no wiring parasitics) and the same netlist as Verilog timed by OpenSTA from the written Liberty (`osprey_latch/tcl/path_arrival.tcl`: the clock on port `clk` propagated, the clock port's input transition as in ngspice, side inputs held by `set_case_analysis`, `report_checks -unconstrained -rise_to/-fall_to` the capture pin).  Arrival at the capture cell's D pin from the clock port's 50 % crossing; error = (OpenSTA - ngspice) / ngspice.  Three clock edges per run: the first loads a 0, the second launches a 1 and the third a 0 (both end edges measured).

Bars (osprey_latch/spec.py): every chain within **3 %** at every corner; at the slow corner none more than **1 %** optimistic.  Clock slews 0.2, 0.9 ns.

| corner | worst abs error % | most optimistic % (slow corner) | bars |
|---|---:|---:|---|
| ff_0p99V_125C | 3.14 | - | **miss** |
| tt_0p90V_25C | 2.14 | - | pass |
| ss_0p81V_m40C | 2.72 | 2.72 | **miss** |

## Chains

- `dfrbp_chain20_dlhq`: dfrbp_2 CLK->Q, 20 mixed gates (inv, buf, nand2, nor2, and2, o21ai, xor2, xnor2; fanout 1-3), into dlhq_1 D (latch on the same clock); 20 gates on the chain, 6 extra receivers; end `ucap/D`
- `dlhq_chain18_sdfrbp`: dlhq_1 GATE->Q (latch launch), 18 mixed gates (inv, buf, nand2, nor2, or2, a21oi, o21ai, xor2, xnor2; fanout 1-3), into sdfrbp_1 D (scan off); 18 gates on the chain, 7 extra receivers; end `ucap/D`
- `sdfbbp_chain25_dfrbp`: sdfbbp_1 CLK->Q (scan off, set/reset off), 25 mixed gates (every combinational cell of the library; fanout 1-3), into dfrbp_2 D; 25 gates on the chain, 10 extra receivers; end `ucap/D`

### ff_0p99V_125C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 1.8055 | 1.8306 | +1.39 |
| dfrbp_chain20_dlhq | 0.2 | fall | 1.8566 | 1.9042 | +2.56 |
| dfrbp_chain20_dlhq | 0.9 | rise | 1.9384 | 1.9608 | +1.15 |
| dfrbp_chain20_dlhq | 0.9 | fall | 1.9793 | 2.0239 | +2.25 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 1.4958 | 1.5334 | +2.52 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 1.6688 | 1.7213 | +3.14 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 1.6007 | 1.6355 | +2.18 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 1.7646 | 1.8140 | +2.80 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 2.6100 | 2.6305 | +0.78 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 2.2086 | 2.2489 | +1.82 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 2.7301 | 2.7473 | +0.63 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 2.3359 | 2.3734 | +1.61 |

Worst |error| over long chains at ff_0p99V_125C: **3.14 %** — **over** the 3 % bar (worst chain: dlhq_chain18_sdfrbp @ 0.2 ns rise +3.14 %; 1 of 12 values over 3 %).

### tt_0p90V_25C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 3.1526 | 3.1441 | -0.27 |
| dfrbp_chain20_dlhq | 0.2 | fall | 3.2006 | 3.2621 | +1.92 |
| dfrbp_chain20_dlhq | 0.9 | rise | 3.4264 | 3.4116 | -0.43 |
| dfrbp_chain20_dlhq | 0.9 | fall | 3.4708 | 3.5253 | +1.57 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 2.5880 | 2.6161 | +1.09 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 2.9481 | 3.0111 | +2.14 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 2.8355 | 2.8581 | +0.80 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 3.1915 | 3.2472 | +1.74 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 4.5835 | 4.5789 | -0.10 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 3.8084 | 3.8299 | +0.56 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 4.8442 | 4.8386 | -0.12 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 4.0762 | 4.0913 | +0.37 |

Worst |error| over long chains at tt_0p90V_25C: **2.14 %** — within the 3 % bar (worst chain: dlhq_chain18_sdfrbp @ 0.2 ns rise +2.14 %; 0 of 12 values over 3 %).

### ss_0p81V_m40C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 7.3252 | 7.1262 | -2.72 |
| dfrbp_chain20_dlhq | 0.2 | fall | 7.5889 | 7.6604 | +0.94 |
| dfrbp_chain20_dlhq | 0.9 | rise | 7.7620 | 7.5574 | -2.64 |
| dfrbp_chain20_dlhq | 0.9 | fall | 8.0235 | 8.0898 | +0.83 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 6.0479 | 6.0359 | -0.20 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 6.9749 | 7.0264 | +0.74 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 6.4694 | 6.4521 | -0.27 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 7.4058 | 7.4498 | +0.59 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 10.8378 | 10.6622 | -1.62 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 8.9442 | 8.8571 | -0.97 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 11.2053 | 11.0942 | -0.99 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 9.3736 | 9.2809 | -0.99 |

Worst |error| over long chains at ss_0p81V_m40C: **2.72 %** — within the 3 % bar (worst chain: dfrbp_chain20_dlhq @ 0.2 ns rise -2.72 %; 0 of 12 values over 3 %).
Most optimistic at the slow corner ss_0p81V_m40C: **2.72 %** — **over** the 1 % bar (most optimistic chain: dfrbp_chain20_dlhq @ 0.2 ns rise -2.72 %; 3 of 12 values more than 1 % early).

## Single-stage study: the two effects

For a driver D and a receiver R (fanout 1), at one corner, three decks:

* *real*: a linear ramp (``RAMP_SLEW_NS``) into a pre-driver ``inv_1``, which
  drives D; D drives R; R drives an ``inv_1`` (so R's own output sees a real
  load).  Read: D's delay (its input's 50 % to the net's 50 %), R's delay
  (the net's 50 % to R's output 50 %), the net's 20-80 % slew;
* *shape*: R driven by a linear ramp of the net's measured 20-80 % slew,
  same output load: R's delay.  Shape effect = R(real) / R(ramp) - 1: what
  the real waveform's form does to the receiver at equal slew;
* *load*: the same pre-driver and D, D loaded by a capacitor equal to R's
  Liberty pin capacitance (``rise_capacitance`` for a rising net,
  ``fall_capacitance`` for a falling one, from the main job's results):
  D's delay.  Load effect = D(real R) / D(capacitor) - 1: what a real gate
  input does to its driver against the capacitance the library states.

Both are what OpenSTA cannot see from NLDM tables measured with ramps into
capacitors; their sum over a chain is the chain's error.

Pin capacitances are the library's own (the main job's results).  The libraries measure every table with a linear ramp into a capacitor, so both effects are what the written Liberty leaves out.  Five candidate stage models for them, each predicting a 12-gate chain at every default corner: `reports/chain_models.md` (`osprey-latch chain-model-study`).

### ff_0p99V_125C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, pin-cap capacitor (ns) | load effect % |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0245 | 0.0514 | 0.0475 | +8.1 | 0.0325 | 0.0368 | -11.6 |
| inv_1 A -> nand2_1 A | fall | 0.0251 | 0.0342 | 0.0308 | +10.7 | 0.0345 | 0.0390 | -11.5 |
| nand2_1 A -> nor2_1 B | rise | 0.0297 | 0.0366 | 0.0319 | +14.9 | 0.0359 | 0.0403 | -11.0 |
| nand2_1 A -> nor2_1 B | fall | 0.0443 | 0.0611 | 0.0561 | +9.0 | 0.0530 | 0.0602 | -12.0 |
| nor2_1 B -> inv_1 A | rise | 0.0575 | 0.0429 | 0.0401 | +7.0 | 0.0536 | 0.0608 | -11.8 |
| nor2_1 B -> inv_1 A | fall | 0.0273 | 0.0313 | 0.0285 | +9.9 | 0.0384 | 0.0424 | -9.4 |
| inv_1 A -> xor2_1 A | rise | 0.0355 | 0.1065 | 0.0997 | +6.8 | 0.0407 | 0.0438 | -7.1 |
| inv_1 A -> xor2_1 A | fall | 0.0341 | 0.1117 | 0.1087 | +2.7 | 0.0424 | 0.0455 | -6.8 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0264 | 0.1001 | 0.0963 | +3.9 | 0.0691 | 0.0729 | -5.3 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0282 | 0.0772 | 0.0735 | +5.0 | 0.0708 | 0.0743 | -4.7 |

### tt_0p90V_25C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, pin-cap capacitor (ns) | load effect % |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0345 | 0.0851 | 0.0764 | +11.4 | 0.0494 | 0.0561 | -11.9 |
| inv_1 A -> nand2_1 A | fall | 0.0335 | 0.0589 | 0.0515 | +14.4 | 0.0520 | 0.0589 | -11.7 |
| nand2_1 A -> nor2_1 B | rise | 0.0424 | 0.0636 | 0.0516 | +23.3 | 0.0545 | 0.0615 | -11.4 |
| nand2_1 A -> nor2_1 B | fall | 0.0630 | 0.1094 | 0.0997 | +9.8 | 0.0826 | 0.0942 | -12.3 |
| nor2_1 B -> inv_1 A | rise | 0.0838 | 0.0807 | 0.0694 | +16.3 | 0.0898 | 0.1025 | -12.4 |
| nor2_1 B -> inv_1 A | fall | 0.0373 | 0.0551 | 0.0479 | +15.0 | 0.0574 | 0.0637 | -9.9 |
| inv_1 A -> xor2_1 A | rise | 0.0515 | 0.1844 | 0.1692 | +9.0 | 0.0620 | 0.0663 | -6.5 |
| inv_1 A -> xor2_1 A | fall | 0.0462 | 0.2007 | 0.1962 | +2.3 | 0.0629 | 0.0676 | -7.0 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0378 | 0.1621 | 0.1544 | +5.0 | 0.1127 | 0.1179 | -4.5 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0408 | 0.1139 | 0.1080 | +5.5 | 0.1138 | 0.1187 | -4.1 |

### ss_0p81V_m40C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, pin-cap capacitor (ns) | load effect % |
|---|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0710 | 0.2074 | 0.1861 | +11.5 | 0.1155 | 0.1293 | -10.6 |
| inv_1 A -> nand2_1 A | fall | 0.0726 | 0.1374 | 0.1163 | +18.1 | 0.1251 | 0.1399 | -10.6 |
| nand2_1 A -> nor2_1 B | rise | 0.0864 | 0.1525 | 0.1202 | +26.8 | 0.1274 | 0.1415 | -10.0 |
| nand2_1 A -> nor2_1 B | fall | 0.1453 | 0.2672 | 0.2413 | +10.7 | 0.2042 | 0.2321 | -12.0 |
| nor2_1 B -> inv_1 A | rise | 0.1665 | 0.2046 | 0.1603 | +27.6 | 0.2118 | 0.2413 | -12.2 |
| nor2_1 B -> inv_1 A | fall | 0.0818 | 0.1317 | 0.1105 | +19.2 | 0.1363 | 0.1506 | -9.5 |
| inv_1 A -> xor2_1 A | rise | 0.1014 | 0.4344 | 0.3951 | +10.0 | 0.1405 | 0.1487 | -5.5 |
| inv_1 A -> xor2_1 A | fall | 0.0987 | 0.4798 | 0.4690 | +2.3 | 0.1480 | 0.1575 | -6.0 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0816 | 0.3238 | 0.3020 | +7.2 | 0.2652 | 0.2743 | -3.3 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0819 | 0.2451 | 0.2341 | +4.7 | 0.2719 | 0.2804 | -3.0 |

