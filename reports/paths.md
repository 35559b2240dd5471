# Long mixed chains: OpenSTA against SPICE

Made by `osprey-latch paths-report` from the main job's libraries (`make all`). Each chain is one transistor-level netlist of kit cells simulated by ngspice (no wiring parasitics) and the same netlist as Verilog timed by OpenSTA from the written Liberty (`osprey_latch/tcl/path_arrival.tcl`: the clock on port `clk` propagated, the clock port's input transition as in ngspice, side inputs held by `set_case_analysis` and their pins disabled for timing (OpenSTA 3.1 merges a constant input's arc slew into the output otherwise), `report_checks -unconstrained -rise_to/-fall_to` the capture pin).  Arrival at the capture cell's D pin from the clock port's 50 % crossing; error = (OpenSTA - ngspice) / ngspice.  Three clock edges per run: the first loads a 0, the second launches a 1 and the third a 0 (both end edges measured).

Bars (osprey_latch/spec.py): every chain within **3 %** at every corner; at the slow corner none more than **1 %** optimistic.  Clock slews 0.2, 0.9 ns.

| corner | worst abs error % | most optimistic % (slow corner) | bars |
|---|---:|---:|---|
| ff_0p99V_125C | 0.67 | - | pass |
| tt_0p90V_25C | 0.86 | - | pass |
| ss_0p81V_m40C | 1.47 | 1.17 | **miss** |

## Chains

- `dfrbp_chain20_dlhq`: dfrbp_2 CLK->Q, 20 mixed gates (inv, buf, nand2, nor2, and2, o21ai, xor2, xnor2; fanout 1-3), into dlhq_1 D (latch on the same clock); 20 gates on the chain, 6 extra receivers; end `ucap/D`
- `dlhq_chain18_sdfrbp`: dlhq_1 GATE->Q (latch launch), 18 mixed gates (inv, buf, nand2, nor2, or2, a21oi, o21ai, xor2, xnor2; fanout 1-3), into sdfrbp_1 D (scan off); 18 gates on the chain, 7 extra receivers; end `ucap/D`
- `sdfbbp_chain25_dfrbp`: sdfbbp_1 CLK->Q (scan off, set/reset off), 25 mixed gates (every combinational cell of the library; fanout 1-3), into dfrbp_2 D; 25 gates on the chain, 10 extra receivers; end `ucap/D`

### ff_0p99V_125C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 1.8055 | 1.7953 | -0.57 |
| dfrbp_chain20_dlhq | 0.2 | fall | 1.8566 | 1.8567 | +0.01 |
| dfrbp_chain20_dlhq | 0.9 | rise | 1.9384 | 1.9254 | -0.67 |
| dfrbp_chain20_dlhq | 0.9 | fall | 1.9793 | 1.9763 | -0.15 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 1.4958 | 1.4947 | -0.07 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 1.6688 | 1.6719 | +0.18 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 1.6007 | 1.5968 | -0.24 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 1.7646 | 1.7645 | -0.00 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 2.6100 | 2.5968 | -0.51 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 2.2086 | 2.1964 | -0.55 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 2.7301 | 2.7136 | -0.60 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 2.3359 | 2.3210 | -0.64 |

Worst |error| over long chains at ff_0p99V_125C: **0.67 %** — within the 3 % bar (worst chain: dfrbp_chain20_dlhq @ 0.9 ns rise -0.67 %; 0 of 12 values over 3 %).

### tt_0p90V_25C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 3.1526 | 3.1293 | -0.74 |
| dfrbp_chain20_dlhq | 0.2 | fall | 3.2006 | 3.2240 | +0.73 |
| dfrbp_chain20_dlhq | 0.9 | rise | 3.4264 | 3.3968 | -0.86 |
| dfrbp_chain20_dlhq | 0.9 | fall | 3.4708 | 3.4872 | +0.47 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 2.5880 | 2.5864 | -0.06 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 2.9481 | 2.9667 | +0.63 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 2.8355 | 2.8284 | -0.25 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 3.1915 | 3.2028 | +0.35 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 4.5835 | 4.5966 | +0.28 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 3.8084 | 3.7895 | -0.50 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 4.8442 | 4.8563 | +0.25 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 4.0762 | 4.0509 | -0.62 |

Worst |error| over long chains at tt_0p90V_25C: **0.86 %** — within the 3 % bar (worst chain: dfrbp_chain20_dlhq @ 0.9 ns rise -0.86 %; 0 of 12 values over 3 %).

### ss_0p81V_m40C

| chain | clock slew (ns) | end edge | ngspice (ns) | OpenSTA (ns) | error % |
|---|---:|---|---:|---:|---:|
| dfrbp_chain20_dlhq | 0.2 | rise | 7.3252 | 7.2397 | -1.17 |
| dfrbp_chain20_dlhq | 0.2 | fall | 7.5889 | 7.7005 | +1.47 |
| dfrbp_chain20_dlhq | 0.9 | rise | 7.7620 | 7.6709 | -1.17 |
| dfrbp_chain20_dlhq | 0.9 | fall | 8.0235 | 8.1297 | +1.32 |
| dlhq_chain18_sdfrbp | 0.2 | fall | 6.0479 | 6.0427 | -0.09 |
| dlhq_chain18_sdfrbp | 0.2 | rise | 6.9749 | 7.0772 | +1.47 |
| dlhq_chain18_sdfrbp | 0.9 | fall | 6.4694 | 6.4591 | -0.16 |
| dlhq_chain18_sdfrbp | 0.9 | rise | 7.4058 | 7.5007 | +1.28 |
| sdfbbp_chain25_dfrbp | 0.2 | rise | 10.8378 | 10.9181 | +0.74 |
| sdfbbp_chain25_dfrbp | 0.2 | fall | 8.9442 | 8.9348 | -0.11 |
| sdfbbp_chain25_dfrbp | 0.9 | rise | 11.2053 | 11.3501 | +1.29 |
| sdfbbp_chain25_dfrbp | 0.9 | fall | 9.3736 | 9.3586 | -0.16 |

Worst |error| over long chains at ss_0p81V_m40C: **1.47 %** — within the 3 % bar (worst chain: dfrbp_chain20_dlhq @ 0.2 ns fall +1.47 %; 0 of 12 values over 3 %).
Most optimistic at the slow corner ss_0p81V_m40C: **1.17 %** — **over** the 1 % bar (most optimistic chain: dfrbp_chain20_dlhq @ 0.9 ns rise -1.17 %; 2 of 12 values more than 1 % early).

## Single-stage study: the two effects

For a driver D and a receiver R (fanout 1), at one corner:

* *real*: a linear ramp (``RAMP_SLEW_NS``) into a pre-driver ``inv_1``, which
  drives D; D drives R; R drives an ``inv_1`` (so R's own output sees a real
  load).  Read: D's delay (its input's 50 % to the net's 50 %), R's delay
  (the net's 50 % to R's output 50 %), the net's 20-80 % slew;
* *shape*: R driven by a linear ramp of the net's measured 20-80 % slew,
  same output load: R's delay.  Shape effect = R(real) / R(ramp) - 1: what
  the real waveform's form does to the receiver at equal slew;
* *load*: the same pre-driver and D, D loaded by a capacitor equal to R's
  charge capacitance (the charge R's pin takes over a whole edge, the value
  written before the load model; ``rise_capacitance`` for a rising net,
  ``fall_capacitance`` for a falling one): D's delay.  Load effect =
  D(real R) / D(capacitor) - 1: what a real gate input does to its driver
  against a capacitor of its whole charge;
* *stage error* with a capacitance C: D into a capacitor C (as *load*) and R
  driven by a linear ramp of the slew D gives into C (same output load), the
  sum against the real D + R: (D(C) + R(ramp)) / (D(real) + R(real)) - 1.
  Once with the charge capacitance (*before*), once with the capacitance the
  library writes (*after*: stage-matched for combinational pins,
  :mod:`osprey_latch.measure.pincap`).  This is what OpenSTA's tables do at
  this net, without the tables' interpolation.

Both effects are what NLDM tables measured with ramps into capacitors cannot
see; the written capacitance books them as driver delay.

Capacitances are the main job's results: the written one (`capacitance`) and the charge one (`charge_capacitance`).  The candidate models studied before this choice, each predicting a 12-gate chain at every default corner: `reports/chain_models.md` (`osprey-latch chain-model-study`).

### ff_0p99V_125C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, charge-C capacitor (ns) | load effect % | stage error before % | stage error after % |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0245 | 0.0514 | 0.0475 | +8.1 | 0.0325 | 0.0368 | -11.6 | +1.9 | +0.3 |
| inv_1 A -> nand2_1 A | fall | 0.0251 | 0.0342 | 0.0308 | +10.7 | 0.0345 | 0.0390 | -11.5 | +3.1 | +0.6 |
| nand2_1 A -> nor2_1 B | rise | 0.0297 | 0.0366 | 0.0319 | +14.9 | 0.0359 | 0.0403 | -11.0 | +0.8 | +0.0 |
| nand2_1 A -> nor2_1 B | fall | 0.0443 | 0.0611 | 0.0561 | +9.0 | 0.0530 | 0.0602 | -12.0 | +3.9 | -0.4 |
| nor2_1 B -> inv_1 A | rise | 0.0575 | 0.0429 | 0.0401 | +7.0 | 0.0536 | 0.0608 | -11.8 | +4.7 | +3.4 |
| nor2_1 B -> inv_1 A | fall | 0.0273 | 0.0313 | 0.0285 | +9.9 | 0.0384 | 0.0424 | -9.4 | +3.1 | +0.5 |
| inv_1 A -> xor2_1 A | rise | 0.0355 | 0.1065 | 0.0997 | +6.8 | 0.0407 | 0.0438 | -7.1 | -2.0 | -0.3 |
| inv_1 A -> xor2_1 A | fall | 0.0341 | 0.1117 | 0.1087 | +2.7 | 0.0424 | 0.0455 | -6.8 | +0.2 | +0.1 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0264 | 0.1001 | 0.0963 | +3.9 | 0.0691 | 0.0729 | -5.3 | +0.5 | -0.2 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0282 | 0.0772 | 0.0735 | +5.0 | 0.0708 | 0.0743 | -4.7 | +0.3 | +0.0 |

### tt_0p90V_25C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, charge-C capacitor (ns) | load effect % | stage error before % | stage error after % |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0345 | 0.0851 | 0.0764 | +11.4 | 0.0494 | 0.0561 | -11.9 | +1.1 | -0.2 |
| inv_1 A -> nand2_1 A | fall | 0.0335 | 0.0589 | 0.0515 | +14.4 | 0.0520 | 0.0589 | -11.7 | +2.1 | -0.3 |
| nand2_1 A -> nor2_1 B | rise | 0.0424 | 0.0636 | 0.0516 | +23.3 | 0.0545 | 0.0615 | -11.4 | -1.3 | -0.5 |
| nand2_1 A -> nor2_1 B | fall | 0.0630 | 0.1094 | 0.0997 | +9.8 | 0.0826 | 0.0942 | -12.3 | +3.8 | -0.5 |
| nor2_1 B -> inv_1 A | rise | 0.0838 | 0.0807 | 0.0694 | +16.3 | 0.0898 | 0.1025 | -12.4 | +4.0 | +4.7 |
| nor2_1 B -> inv_1 A | fall | 0.0373 | 0.0551 | 0.0479 | +15.0 | 0.0574 | 0.0637 | -9.9 | +1.8 | -0.5 |
| inv_1 A -> xor2_1 A | rise | 0.0515 | 0.1844 | 0.1692 | +9.0 | 0.0620 | 0.0663 | -6.5 | -3.4 | -0.3 |
| inv_1 A -> xor2_1 A | fall | 0.0462 | 0.2007 | 0.1962 | +2.3 | 0.0629 | 0.0676 | -7.0 | +0.8 | +0.9 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0378 | 0.1621 | 0.1544 | +5.0 | 0.1127 | 0.1179 | -4.5 | -0.2 | -0.5 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0408 | 0.1139 | 0.1080 | +5.5 | 0.1138 | 0.1187 | -4.1 | +0.6 | +1.5 |

### ss_0p81V_m40C

| driver -> receiver | net edge | net slew (ns) | receiver, real net (ns) | receiver, ramp (ns) | shape effect % | driver, real receiver (ns) | driver, charge-C capacitor (ns) | load effect % | stage error before % | stage error after % |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_1 A -> nand2_1 A | rise | 0.0710 | 0.2074 | 0.1861 | +11.5 | 0.1155 | 0.1293 | -10.6 | +0.8 | +0.2 |
| inv_1 A -> nand2_1 A | fall | 0.0726 | 0.1374 | 0.1163 | +18.1 | 0.1251 | 0.1399 | -10.6 | +1.3 | +0.1 |
| nand2_1 A -> nor2_1 B | rise | 0.0864 | 0.1525 | 0.1202 | +26.8 | 0.1274 | 0.1415 | -10.0 | -2.6 | -0.6 |
| nand2_1 A -> nor2_1 B | fall | 0.1453 | 0.2672 | 0.2413 | +10.7 | 0.2042 | 0.2321 | -12.0 | +4.5 | +0.7 |
| nor2_1 B -> inv_1 A | rise | 0.1665 | 0.2046 | 0.1603 | +27.6 | 0.2118 | 0.2413 | -12.2 | +2.3 | +4.8 |
| nor2_1 B -> inv_1 A | fall | 0.0818 | 0.1317 | 0.1105 | +19.2 | 0.1363 | 0.1506 | -9.5 | +1.2 | -0.3 |
| inv_1 A -> xor2_1 A | rise | 0.1014 | 0.4344 | 0.3951 | +10.0 | 0.1405 | 0.1487 | -5.5 | -3.9 | -0.2 |
| inv_1 A -> xor2_1 A | fall | 0.0987 | 0.4798 | 0.4690 | +2.3 | 0.1480 | 0.1575 | -6.0 | +0.9 | +1.7 |
| buf_1 A -> o21ai_1 A1 | fall | 0.0816 | 0.3238 | 0.3020 | +7.2 | 0.2652 | 0.2743 | -3.3 | -1.2 | -0.6 |
| buf_1 A -> o21ai_1 A1 | rise | 0.0819 | 0.2451 | 0.2341 | +4.7 | 0.2719 | 0.2804 | -3.0 | +1.0 | +3.0 |

