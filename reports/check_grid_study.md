# Check grid study: 4x4 / 4 vs refined constraint grid

Made by `osprey-latch check-grid-study --cells sg13g2_dfrbp_2,sg13g2_dlhq_1 --corners tt_0p90V_25C`. Timing checks characterised twice, once on the header's `CONSTRAINT_4x4` / `mpw_CONSTRAINT_4x4` grid (slews [0.0186, 0.51636, 1.263, 2.5074] ns) and once on `CONSTRAINT_6x6_refined` / `mpw_CONSTRAINT_6_refined` (slews [0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074] ns: the 4x4 with its first slew interval cut into 3 geometric steps on every axis). Delay and capacitance once, on the product's refined delay grid. Each set is written as a library and OpenSTA's check value compared with a direct root search at the same 4 seeded off-grid points per table (`compare.checks.measure_checks`, the `validate --parts constraints` rule: 5 % of the direct value, or 3.9 ps below 78 ps). The points are drawn on the 4x4 grid (at least 3 % from its lines) for both libraries; some may lie near a refined grid line.

## tt_0p90V_25C

Worst value per table: the one furthest from its own limit; `%` for values not near zero, `ps` near zero.

| cell | check | table | worst 4x4 | at slew (ns) | rule | worst refined | at slew (ns) | rule |
|---|---|---|---:|---:|---|---:|---:|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | +27.3 % | 0.09971 | **over** | -0.1 % | 0.09971 | pass |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | +41.2 % | 0.16108 | **over** | +9.0 % | 0.25258 | **over** |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | -4.6 % | 0.6009 / 0.551312 | pass | -4.6 % | 0.6009 / 0.551312 | pass |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | -13.3 ps | 0.17556 / 0.190241 | **over** | -3.3 ps | 0.17556 / 0.190241 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | -1.0 % | 1.69855 / 0.069208 | pass | -1.4 % | 1.69855 / 0.069208 | pass |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | +3.6 % | 0.08524 / 0.837868 | pass | +3.6 % | 0.08524 / 0.837868 | pass |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | +3.9 % | 0.06184 | pass | -0.0 % | 0.06184 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | +4.9 % | 0.16249 / 0.09163 | pass | +3.5 ps | 0.20692 / 2.10981 | pass |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | +3.1 % | 0.03855 / 0.454595 | pass | +2.1 % | 0.22612 / 1.04669 | pass |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | +8.5 ps | 0.22661 / 0.436165 | **over** | -4.8 ps | 0.60372 / 0.977854 | **over** |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | -7.9 % | 0.23698 / 1.32225 | **over** | -2.3 % | 0.23698 / 1.32225 | pass |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | -4.5 ps | 0.21774 / 0.759787 | **over** | +6.2 ps | 0.21774 / 0.759787 | **over** |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | +17.0 % | 0.05468 / 0.213557 | **over** | +2.3 % | 0.03526 / 0.366505 | pass |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | +18.9 % | 0.04263 | **over** | +0.8 % | 0.04263 | pass |

| grid | table size | ngspice runs (ran / cache hits) | cold ngspice CPU | wall, this run |
|---|---:|---:|---:|---:|
| shipped (CONSTRAINT_4x4 / mpw_CONSTRAINT_4x4) | 4x4 / 4 | 1003 (822 / 181) | 473 s | 57 s |
| refined (CONSTRAINT_6x6_refined / mpw_CONSTRAINT_6_refined) | 6x6 / 6 | 1726 (0 / 1726) | 2489 s | 2 s |

Delay + capacitance (shared, refined delay grid): 411 runs (0 ran), 0 s wall. Off-grid validation: 405 runs (30 ran), 7 s for the 4x4 library; the refined library's 405 runs were 405 cache hits, 2 s. "Cold ngspice CPU" is the summed ngspice time of every distinct deck the grid asked for, cache hits included (the cost on an empty cache); wall time is this run's, with the cache hits shown and 6 parallel ngspice jobs.

**Refined grid: 3 of 56 values over the rule** (4x4: 15 of 56 over).

Values over the rule on the refined grid, with the refined table around them (direct = this point's own search; floor = the search ended at the full-ramp floor of the pulse, measure/constraint.py):

| cell | check | table | at slew (ns) | direct (ns) | Liberty refined (ns) | error refined | error 4x4 | direct at floor | refined grid neighbours: slew (ns) = value (ns) | measured reason |
|---|---|---|---:|---:|---:|---:|---:|---|---|---|
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.25258 | 0.4210 | 0.4590 | +9.0 % | +34.9 % | yes | 0.1705 = 0.3340, 0.51636 = 0.8606 (floor) | kink: a real limit at 0.1705 ns, the full-ramp floor at 0.51636 ns; the limit meets the floor inside the interval, so the straight line between them lies above the measured curve |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.60372 / 0.977854 | 0.0093 | 0.0046 | -4.8 ps | -4.8 ps | no | (0.51636, 0.51636) = -0.0817, (0.51636, 1.263) = 0.0899, (1.263, 0.51636) = -0.2544, (1.263, 1.263) = -0.0773 | near zero inside a cell whose corner values span 344 ps (interval not refined on the constrained axis and the related axis); the bound is 3.9 ps absolute |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.21774 / 0.759787 | -0.0674 | -0.0613 | +6.2 ps | -4.5 ps | no | (0.1705, 0.51636) = -0.0250, (0.1705, 1.263) = -0.1878, (0.51636, 0.51636) = 0.1002, (0.51636, 1.263) = -0.0686 | near zero inside a cell whose corner values span 288 ps (interval not refined on the related axis); the bound is 3.9 ps absolute |

<details><summary>every value, both grids</summary>

| cell | check | table | constrained / related slew (ns) | direct (ns) | 4x4 (ns) | error 4x4 | refined (ns) | error refined | direct at floor |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.31788 / 1.00829 | 0.2036 | 0.2054 | +0.9 % | 0.2060 | +1.2 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 0.08524 / 0.837868 | 0.1216 | 0.1260 | +3.6 % | 0.1260 | +3.6 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 2.0185 / 0.051723 | 1.0521 | 1.0479 | -0.4 % | 1.0404 | -1.1 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 1.15455 / 0.022588 | 0.7874 | 0.7837 | -0.5 % | 0.7827 | -0.6 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.1531 / 0.050585 | 0.3243 | 0.3249 | +0.2 % | 0.3245 | +0.0 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 1.69855 / 0.069208 | 0.9511 | 0.9418 | -1.0 % | 0.9381 | -1.4 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 0.02152 / 0.023018 | 0.2735 | 0.2737 | +0.1 % | 0.2734 | -0.0 % |  |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 1.03765 / 0.221951 | 0.6346 | 0.6386 | +0.6 % | 0.6300 | -0.7 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.13459 / 0.087205 | -0.0696 | -0.0705 | -0.9 ps | -0.0697 | -0.1 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.40208 / 0.165404 | -0.1430 | -0.1577 | +10.3 % over | -0.1387 | -3.0 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.17556 / 0.190241 | -0.0552 | -0.0685 | -13.3 ps over | -0.0585 | -3.3 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 0.17038 / 0.067709 | -0.0902 | -0.0868 | -3.7 % | -0.0916 | +1.5 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.19413 / 0.573678 | 0.1001 | 0.1029 | +2.9 % | 0.0980 | -2.1 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.6009 / 0.551312 | -0.0805 | -0.0768 | -4.6 % | -0.0768 | -4.6 % |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.23119 / 0.271175 | -0.0167 | -0.0180 | -1.3 ps | -0.0190 | -2.3 ps |  |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 0.18884 / 0.237121 | -0.0096 | -0.0121 | -2.5 ps | -0.0129 | -3.4 ps |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.20692 / 2.10981 | 0.0562 | 0.0567 | +0.6 ps | 0.0597 | +3.5 ps |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.46774 / 0.065741 | 0.4995 | 0.5116 | +2.4 % | 0.4999 | +0.1 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.04663 / 0.068286 | 0.3031 | 0.3166 | +4.4 % | 0.3042 | +0.4 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 0.16249 / 0.09163 | 0.3453 | 0.3624 | +4.9 % | 0.3479 | +0.7 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.76766 / 0.044766 | -0.5619 | -0.5599 | -0.4 % | -0.5530 | -1.6 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.03855 / 0.454595 | -0.1313 | -0.1354 | +3.1 % | -0.1327 | +1.0 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 0.22612 / 1.04669 | -0.1361 | -0.1363 | +0.2 % | -0.1390 | +2.1 % |  |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 1.21694 / 0.671687 | -0.5750 | -0.5784 | +0.6 % | -0.5784 | +0.6 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.6032 | 1.0053 | 1.0053 | +0.0 % | 1.0053 | +0.0 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.16108 | 0.3304 | 0.4665 | +41.2 % over | 0.3320 | +0.5 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.25258 | 0.4210 | 0.5680 | +34.9 % over | 0.4590 | +9.0 % over | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | rise | 0.37769 | 0.6295 | 0.7068 | +12.3 % over | 0.6495 | +3.2 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.02187 | 0.3337 | 0.3371 | +1.0 % | 0.3334 | -0.1 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.91269 | 1.5212 | 1.5211 | -0.0 % | 1.5211 | -0.0 % | yes |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 0.09971 | 0.3296 | 0.4195 | +27.3 % over | 0.3293 | -0.1 % |  |
| sg13g2_dfrbp_2 | CLK min_pulse_width | fall | 2.22727 | 3.7121 | 3.7121 | -0.0 % | 3.7121 | -0.0 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.06184 | 0.2709 | 0.2814 | +3.9 % | 0.2707 | -0.0 % |  |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.6133 | 1.0222 | 1.0222 | +0.0 % | 1.0222 | +0.0 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.67709 | 1.1285 | 1.1285 | +0.0 % | 1.1285 | +0.0 % | yes |
| sg13g2_dfrbp_2 | RESET_B min_pulse_width | fall | 0.54226 | 0.9038 | 0.9038 | +0.0 % | 0.9038 | +0.0 % | yes |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.03526 / 0.366505 | 0.1884 | 0.2068 | +9.7 % over | 0.1929 | +2.3 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 1.83878 / 0.867264 | 0.6718 | 0.6679 | -0.6 % | 0.6679 | -0.6 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.18357 / 1.40513 | 0.3868 | 0.3823 | -1.2 % | 0.3859 | -0.2 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 0.05468 / 0.213557 | 0.1831 | 0.2142 | +17.0 % over | 0.1866 | +1.9 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.35839 / 0.075261 | 0.2244 | 0.2167 | -3.4 % | 0.2178 | -2.9 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.07005 / 0.107744 | 0.0862 | 0.0886 | +2.8 % | 0.0856 | -0.6 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 1.00818 / 0.041579 | 0.4162 | 0.4097 | -1.6 % | 0.4082 | -1.9 % |  |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 0.21774 / 0.759787 | -0.0674 | -0.0720 | -4.5 ps over | -0.0613 | +6.2 ps over |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.33476 / 0.157733 | -0.2971 | -0.3013 | +1.4 % | -0.2919 | -1.8 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.03266 / 0.647024 | -0.1130 | -0.1133 | +0.3 % | -0.1145 | +1.3 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 2.2526 / 0.031199 | -0.7947 | -0.7919 | -0.4 % | -0.7890 | -0.7 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 0.23698 / 1.32225 | -0.1698 | -0.1564 | -7.9 % over | -0.1658 | -2.3 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.60372 / 0.977854 | 0.0093 | 0.0046 | -4.8 ps over | 0.0046 | -4.8 ps over |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.33187 / 0.085083 | -0.1906 | -0.1804 | -5.4 % over | -0.1831 | -3.9 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.04282 / 2.31931 | 0.4416 | 0.4390 | -0.6 % | 0.4370 | -1.1 % |  |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 0.22661 / 0.436165 | -0.0047 | 0.0037 | +8.5 ps over | -0.0050 | -0.3 ps |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 2.19783 | 3.6631 | 3.6630 | -0.0 % | 3.6630 | -0.0 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.40346 | 0.6724 | 0.7017 | +4.4 % | 0.6724 | +0.0 % | yes |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.04263 | 0.1632 | 0.1939 | +18.9 % over | 0.1645 | +0.8 % |  |
| sg13g2_dlhq_1 | GATE min_pulse_width | rise | 0.29699 | 0.4950 | 0.5519 | +11.5 % over | 0.4950 | +0.0 % | yes |

</details>

![min_pulse_width tables, first slew interval](check_grid_study_mpw.png)

Pulse-width tables of both grids over the 4x4 grid's first slew interval (linear axes, as OpenSTA interpolates), the full-ramp floor, and the direct values at the off-grid points there.

