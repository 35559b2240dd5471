# Check grid study: CONSTRAINT_6x6_refined vs CONSTRAINT_8x8_dense

Made by `osprey-latch check-grid-study --cells sg13g2_sdfbbp_1,sg13g2_slgcp_1 --corners ss_0p81V_m40C --coarse refined --fine dense`. Timing checks characterised twice, once on the header's `CONSTRAINT_6x6_refined` / `mpw_CONSTRAINT_6_refined` grid (slews [0.0186, 0.05632, 0.1705, 0.51636, 1.263, 2.5074] ns) and once on `CONSTRAINT_8x8_dense` / `mpw_CONSTRAINT_8_dense` (slews [0.0186, 0.05632, 0.1705, 0.51636, 0.8076, 1.263, 1.78, 2.5074] ns: the product's refined grid with every later interval halved geometrically, a study grid). Delay and capacitance once, on the product's refined delay grid. Each set is written as a library and OpenSTA's check value compared with a direct root search at the same 4 seeded off-grid points per table (`compare.checks.measure_checks`, the `validate --parts constraints` rule: 5 % of the direct value, or 3.9 ps below 78 ps). The points are drawn on the refined grid (at least 3 % from its lines) for both libraries; some may lie near a dense grid line.

## ss_0p81V_m40C

Worst value per table: the one furthest from its own limit; `%` for values not near zero, `ps` near zero.

| cell | check | table | worst refined | at slew (ns) | rule | worst dense | at slew (ns) | rule |
|---|---|---|---:|---:|---|---:|---:|---|
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | +0.1 % | 0.38868 | pass | +0.1 % | 0.38868 | pass |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | +4.1 % | 0.44148 | pass | +4.1 % | 0.44148 | pass |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | -1.8 % | 0.0211 / 2.01784 | pass | -0.6 % | 0.0211 / 2.01784 | pass |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | +0.9 % | 0.33617 / 0.294828 | pass | +0.9 % | 0.33617 / 0.294828 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | +2.1 % | 0.24754 / 0.988415 | pass | +1.1 % | 0.24754 / 0.988415 | pass |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | +3.3 % | 0.46264 / 1.78401 | pass | +0.4 % | 1.03142 / 0.229233 | pass |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | +4.2 % | 0.90997 | pass | +3.0 % | 0.26929 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | +0.4 % | 0.20594 / 0.406312 | pass | +0.4 % | 0.20594 / 0.406312 | pass |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | -0.4 % | 1.39319 / 0.033387 | pass | -0.2 % | 0.03599 / 0.024269 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | +1.3 % | 0.63217 / 1.20921 | pass | +0.6 % | 0.63217 / 1.20921 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | +0.4 % | 0.06606 / 0.085488 | pass | +0.4 % | 0.06606 / 0.085488 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | +0.9 % | 0.30717 / 1.38747 | pass | +0.2 % | 0.30717 / 1.38747 | pass |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | +1.5 % | 0.1874 / 0.723193 | pass | +0.4 % | 0.1874 / 0.723193 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | -8.2 ps | 0.15259 / 0.812306 | **over** | +1.2 % | 0.09329 / 0.353552 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | -1.4 % | 1.81077 / 2.32219 | pass | +0.5 % | 1.81077 / 2.32219 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | +0.2 % | 0.04272 / 1.10187 | pass | -0.2 % | 0.04272 / 1.10187 | pass |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | +36.6 ps | 0.04064 / 2.08529 | **over** | +3.4 ps | 0.04064 / 2.08529 | pass |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | +1.2 % | 1.12645 | pass | +0.1 % | 1.12645 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | -1.8 % | 0.26684 / 1.7387 | pass | -0.5 % | 0.24171 / 0.021168 | pass |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | +3.0 % | 1.33096 / 0.697347 | pass | -1.9 % | 0.1323 / 0.045548 | pass |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | +8.7 % | 0.29182 | **over** | +8.7 % | 0.29182 | **over** |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | +1.3 % | 0.11031 | pass | +1.3 % | 0.11031 | pass |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | +20.1 ps | 0.07647 / 0.616412 | **over** | +10.4 ps | 0.07647 / 0.616412 | **over** |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | +2.1 % | 0.02997 / 0.079897 | pass | +2.4 % | 0.02997 / 0.079897 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | +10.2 ps | 0.07954 / 0.766942 | **over** | +0.6 ps | 0.07954 / 0.766942 | pass |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | +3.0 % | 0.14747 / 0.195698 | pass | +2.8 % | 0.14747 / 0.195698 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | -4.8 % | 0.61193 / 1.19697 | pass | +2.5 % | 0.02449 / 0.211179 | pass |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | +3.0 % | 0.03249 / 0.119464 | pass | +2.9 % | 0.03249 / 0.119464 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | -0.3 % | 1.54897 / 0.095937 | pass | -0.1 % | 1.54897 / 0.095937 | pass |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | +9.1 % | 0.04519 / 0.314491 | **over** | +9.1 % | 0.04519 / 0.314491 | **over** |

| grid | table size | ngspice runs (ran / cache hits) | cold ngspice CPU | wall, this run |
|---|---:|---:|---:|---:|
| refined (CONSTRAINT_6x6_refined / mpw_CONSTRAINT_6_refined) | 6x6 / 6 | 4667 (0 / 4667) | 9889 s | 8 s |
| dense (CONSTRAINT_8x8_dense / mpw_CONSTRAINT_8_dense) | 8x8 / 8 | 7132 (3532 / 3600) | 6318 s | 374 s |

Delay + capacitance (shared, refined delay grid): 539 runs (0 ran), 0 s wall. Off-grid validation: 1207 runs (0 ran), 3 s for the refined library; the dense library's 1207 runs were 1207 cache hits, 4 s. "Cold ngspice CPU" is the summed ngspice time of every distinct deck the grid asked for, cache hits included (the cost on an empty cache); wall time is this run's, with the cache hits shown and 6 parallel ngspice jobs.

**Dense grid: 3 of 120 values over the rule** (refined: 7 of 120 over).

Values over the rule on the dense grid, with the dense table around them (direct = this point's own search; floor = the search ended at the full-ramp floor of the pulse, measure/constraint.py):

| cell | check | table | at slew (ns) | direct (ns) | Liberty dense (ns) | error dense | error refined | direct at floor | dense grid neighbours: slew (ns) = value (ns) | measured reason |
|---|---|---|---:|---:|---:|---:|---:|---|---|---|
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.29182 | 0.6139 | 0.6672 | +8.7 % | +8.7 % | no | 0.1705 = 0.5626, 0.51636 = 0.8606 (floor) | kink: a real limit at 0.1705 ns, the full-ramp floor at 0.51636 ns; the limit meets the floor inside the interval, so the straight line between them lies above the measured curve |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.07647 / 0.616412 | -0.0203 | -0.0099 | +10.4 ps | +20.1 ps | no | (0.05632, 0.51636) = -0.0285, (0.05632, 0.8076) = 0.0547, (0.1705, 0.51636) = -0.0846, (0.1705, 0.8076) = -0.0026 | near zero inside a cell whose corner values span 139 ps (interval not refined on the related axis); the bound is 3.9 ps absolute |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.04519 / 0.314491 | 0.3524 | 0.3843 | +9.1 % | +9.1 % | no | (0.0186, 0.1705) = 0.4235, (0.0186, 0.51636) = 0.2912, (0.05632, 0.1705) = 0.4458, (0.05632, 0.51636) = 0.3141 | +9.1 % of a 352 ps value inside a cell whose corner values span 155 ps (interval refined): the value bends between the grid lines |

<details><summary>every value, both grids</summary>

| cell | check | table | constrained / related slew (ns) | direct (ns) | refined (ns) | error refined | dense (ns) | error dense | direct at floor |
|---|---|---|---:|---:|---:|---:|---:|---:|---|
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.54791 / 0.040065 | 1.1233 | 1.1229 | -0.0 % | 1.1229 | -0.0 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 1.03142 / 0.229233 | 1.2769 | 1.2825 | +0.4 % | 1.2820 | +0.4 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.02601 / 0.019403 | 0.8471 | 0.8473 | +0.0 % | 0.8473 | +0.0 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 0.46264 / 1.78401 | 0.3339 | 0.3448 | +3.3 % | 0.3337 | -0.1 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.02722 / 0.072588 | 0.9916 | 0.9933 | +0.2 % | 0.9930 | +0.1 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 2.23982 / 0.033855 | 2.2413 | 2.2380 | -0.1 % | 2.2392 | -0.1 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 0.24754 / 0.988415 | 0.4911 | 0.5015 | +2.1 % | 0.4965 | +1.1 % |  |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 1.66944 / 0.928278 | 1.3257 | 1.3295 | +0.3 % | 1.3279 | +0.2 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.33617 / 0.294828 | -0.5674 | -0.5728 | +0.9 % | -0.5728 | +0.9 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.66653 / 0.286604 | -0.7569 | -0.7621 | +0.7 % | -0.7613 | +0.6 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.2699 / 0.147211 | -0.5908 | -0.5933 | +0.4 % | -0.5932 | +0.4 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 0.22523 / 0.047482 | -0.6216 | -0.6223 | +0.1 % | -0.6222 | +0.1 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.59929 / 0.047444 | -0.7897 | -0.7902 | +0.1 % | -0.7897 | +0.0 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.94196 / 0.34189 | -0.7901 | -0.7943 | +0.5 % | -0.7934 | +0.4 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.0535 / 2.06765 | 0.6035 | 0.5937 | -1.6 % | 0.6006 | -0.5 % |  |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 0.0211 / 2.01784 | 0.5958 | 0.5854 | -1.8 % | 0.5924 | -0.6 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.14733 / 1.10432 | 0.5088 | 0.5120 | +0.6 % | 0.5085 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.1874 / 0.723193 | 0.6725 | 0.6825 | +1.5 % | 0.6755 | +0.4 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.16364 / 0.073172 | 1.0048 | 1.0051 | +0.0 % | 1.0050 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 0.90737 / 0.074701 | 1.4514 | 1.4509 | -0.0 % | 1.4513 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.30717 / 1.38747 | 0.4704 | 0.4747 | +0.9 % | 0.4714 | +0.2 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.05157 / 0.021865 | 1.2072 | 1.2074 | +0.0 % | 1.2074 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 0.06365 / 0.32456 | 1.0126 | 1.0121 | -0.0 % | 1.0121 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 1.07317 / 0.826976 | 1.2642 | 1.2697 | +0.4 % | 1.2647 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.06606 / 0.085488 | -0.6038 | -0.6064 | +0.4 % | -0.6064 | +0.4 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 1.8786 / 0.036739 | -1.7116 | -1.7104 | -0.1 % | -1.7122 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.47433 / 0.062299 | -0.8660 | -0.8666 | +0.1 % | -0.8666 | +0.1 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 0.61383 / 0.135523 | -0.9086 | -0.9107 | +0.2 % | -0.9108 | +0.2 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.26856 / 0.203509 | -0.6176 | -0.6154 | -0.4 % | -0.6160 | -0.2 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 1.40781 / 0.076297 | -1.3488 | -1.3475 | -0.1 % | -1.3484 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.66168 / 0.12658 | -0.8933 | -0.8918 | -0.2 % | -0.8922 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 0.63217 / 1.20921 | -0.2411 | -0.2443 | +1.3 % | -0.2427 | +0.6 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.03848 / 0.459339 | 0.9035 | 0.9026 | -0.1 % | 0.9024 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 2.03914 / 0.571524 | 1.9320 | 1.9239 | -0.4 % | 1.9293 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.03506 / 0.273582 | 1.0269 | 1.0259 | -0.1 % | 1.0257 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 0.04064 / 2.08529 | 0.0248 | 0.0614 | +36.6 ps over | 0.0282 | +3.4 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.02916 / 0.052597 | 1.0079 | 1.0082 | +0.0 % | 1.0082 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.04272 / 1.10187 | 0.4872 | 0.4881 | +0.2 % | 0.4865 | -0.2 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.12475 / 0.101362 | 1.0343 | 1.0342 | -0.0 % | 1.0342 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 0.16278 / 0.045128 | 1.0948 | 1.0948 | -0.0 % | 1.0948 | -0.0 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 1.81077 / 2.32219 | -0.4079 | -0.4023 | -1.4 % | -0.4102 | +0.5 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.02364 / 0.225971 | -0.4261 | -0.4261 | +0.0 % | -0.4262 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.04165 / 0.195009 | -0.4477 | -0.4484 | +0.2 % | -0.4484 | +0.2 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 0.07602 / 0.142367 | -0.4897 | -0.4919 | +0.4 % | -0.4919 | +0.4 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.09329 / 0.353552 | -0.3078 | -0.3112 | +1.1 % | -0.3115 | +1.2 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.0396 / 0.353988 | -0.2750 | -0.2780 | +1.1 % | -0.2783 | +1.2 % |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.15259 / 0.812306 | -0.0728 | -0.0810 | -8.2 ps over | -0.0725 | +0.3 ps |  |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 0.03064 / 0.093624 | -0.4396 | -0.4384 | -0.3 % | -0.4383 | -0.3 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.05063 / 0.204265 | 0.3170 | 0.3180 | +0.3 % | 0.3180 | +0.3 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.33915 / 0.100065 | 0.5620 | 0.5621 | +0.0 % | 0.5624 | +0.1 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 1.34809 / 0.021509 | 1.2432 | 1.2399 | -0.3 % | 1.2418 | -0.1 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 0.20594 / 0.406312 | 0.2906 | 0.2918 | +0.4 % | 0.2918 | +0.4 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.39319 / 0.033387 | -1.0620 | -1.0577 | -0.4 % | -1.0605 | -0.1 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 1.30327 / 0.020462 | -1.0174 | -1.0164 | -0.1 % | -1.0167 | -0.1 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.03599 / 0.024269 | -0.2323 | -0.2320 | -0.1 % | -0.2319 | -0.2 % |  |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 0.77164 / 0.059915 | -0.6634 | -0.6625 | -0.1 % | -0.6634 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.26684 / 1.7387 | -0.6672 | -0.6551 | -1.8 % | -0.6677 | +0.1 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.45051 / 0.025445 | 0.5347 | 0.5344 | -0.0 % | 0.5338 | -0.2 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.07797 / 0.162253 | 0.2217 | 0.2220 | +0.2 % | 0.2219 | +0.1 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 0.24171 / 0.021168 | 0.4153 | 0.4137 | -0.4 % | 0.4132 | -0.5 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.40842 / 0.604057 | 0.2975 | 0.2945 | -1.0 % | 0.2975 | +0.0 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.1323 / 0.045548 | 0.1102 | 0.1079 | -2.1 % | 0.1081 | -1.9 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 0.14426 / 0.7476 | 0.5392 | 0.5316 | -1.4 % | 0.5386 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 1.33096 / 0.697347 | -0.1204 | -0.1241 | +3.0 % | -0.1202 | -0.1 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.9895 | 1.6492 | 1.6492 | -0.0 % | 1.6492 | -0.0 % | yes |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.19854 | 0.6028 | 0.6209 | +3.0 % | 0.6209 | +3.0 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.44148 | 0.7728 | 0.8041 | +4.1 % | 0.8041 | +4.1 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | rise | 0.03675 | 0.5964 | 0.5974 | +0.2 % | 0.5974 | +0.2 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.02063 | 1.0161 | 1.0161 | +0.0 % | 1.0161 | +0.0 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.03655 | 1.0150 | 1.0149 | -0.0 % | 1.0149 | -0.0 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.38868 | 0.9898 | 0.9907 | +0.1 % | 0.9907 | +0.1 % |  |
| sg13g2_sdfbbp_1 | CLK min_pulse_width | fall | 0.09344 | 1.0101 | 1.0108 | +0.1 % | 1.0108 | +0.1 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.26929 | 0.7819 | 0.8053 | +3.0 % | 0.8053 | +3.0 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.90997 | 1.5166 | 1.5808 | +4.2 % | 1.5166 | +0.0 % | yes |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.08485 | 0.7086 | 0.7134 | +0.7 % | 0.7134 | +0.7 % |  |
| sg13g2_sdfbbp_1 | RESET_B min_pulse_width | fall | 0.23166 | 0.7585 | 0.7762 | +2.3 % | 0.7762 | +2.3 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 1.98465 | 3.3077 | 3.3077 | -0.0 % | 3.3078 | +0.0 % | yes |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.14229 | 0.5273 | 0.5269 | -0.1 % | 0.5269 | -0.1 % |  |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 1.12645 | 1.8774 | 1.9006 | +1.2 % | 1.8791 | +0.1 % | yes |
| sg13g2_sdfbbp_1 | SET_B min_pulse_width | fall | 0.34629 | 0.7785 | 0.7787 | +0.0 % | 0.7787 | +0.0 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.56157 / 0.022914 | 0.8390 | 0.8384 | -0.1 % | 0.8388 | -0.0 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.14747 / 0.195698 | 0.4601 | 0.4741 | +3.0 % | 0.4732 | +2.8 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.48007 / 1.12415 | 0.3648 | 0.3608 | -1.1 % | 0.3643 | -0.2 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 0.23151 / 0.048576 | 0.6255 | 0.6259 | +0.1 % | 0.6250 | -0.1 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.03071 / 0.148054 | 0.4309 | 0.4307 | -0.0 % | 0.4306 | -0.1 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 2.35457 / 0.2169 | 1.6567 | 1.6538 | -0.2 % | 1.6550 | -0.1 % |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 0.07954 / 0.766942 | 0.0671 | 0.0773 | +10.2 ps over | 0.0677 | +0.6 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 1.48202 / 0.603828 | 0.9308 | 0.9345 | +0.4 % | 0.9324 | +0.2 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 1.04579 / 0.074236 | -0.8933 | -0.8947 | +0.2 % | -0.8955 | +0.3 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.208 / 0.064216 | -0.3844 | -0.3868 | +0.6 % | -0.3861 | +0.4 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.02997 / 0.079897 | -0.2641 | -0.2698 | +2.1 % | -0.2703 | +2.4 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 0.91151 / 0.158317 | -0.7764 | -0.7756 | -0.1 % | -0.7768 | +0.0 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.27311 / 1.10835 | 0.0737 | 0.0840 | +10.2 ps over | 0.0744 | +0.7 ps |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.1063 / 0.020562 | -0.2709 | -0.2718 | +0.3 % | -0.2716 | +0.3 % |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.07647 / 0.616412 | -0.0203 | -0.0002 | +20.1 ps over | -0.0099 | +10.4 ps over |  |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 0.81327 / 0.033711 | -0.6435 | -0.6406 | -0.4 % | -0.6432 | -0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.07649 / 0.972263 | 0.1764 | 0.1745 | -1.1 % | 0.1796 | +1.8 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.24387 / 0.048025 | 0.6527 | 0.6528 | +0.0 % | 0.6528 | +0.0 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.04519 / 0.314491 | 0.3524 | 0.3843 | +9.1 % over | 0.3843 | +9.1 % over |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 0.5008 / 0.810566 | 0.5015 | 0.4896 | -2.4 % | 0.5002 | -0.2 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 2.0347 / 0.176321 | 1.5793 | 1.5752 | -0.3 % | 1.5783 | -0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 2.31929 / 0.019503 | 1.8358 | 1.8334 | -0.1 % | 1.8347 | -0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 1.54897 / 0.095937 | 1.3660 | 1.3619 | -0.3 % | 1.3643 | -0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 0.55 / 0.061866 | 0.8232 | 0.8229 | -0.0 % | 0.8230 | -0.0 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.03249 / 0.119464 | -0.2650 | -0.2731 | +3.0 % | -0.2726 | +2.9 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.02114 / 1.79564 | 0.2032 | 0.1981 | -2.5 % | 0.2030 | -0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.18999 / 0.031429 | -0.4164 | -0.4170 | +0.1 % | -0.4163 | -0.0 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 0.2527 / 0.412197 | -0.3435 | -0.3369 | -1.9 % | -0.3378 | -1.7 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.25742 / 0.022257 | -0.3813 | -0.3820 | +0.2 % | -0.3816 | +0.1 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.02449 / 0.211179 | -0.1287 | -0.1321 | +2.7 % | -0.1320 | +2.5 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.61193 / 1.19697 | -0.1098 | -0.1045 | -4.8 % | -0.1098 | -0.0 % |  |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 0.07123 / 0.145547 | -0.1872 | -0.1895 | +1.2 % | -0.1888 | +0.9 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.17663 | 0.4712 | 0.4726 | +0.3 % | 0.4726 | +0.3 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 1.1849 | 1.9748 | 1.9774 | +0.1 % | 1.9748 | +0.0 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 2.22889 | 3.7148 | 3.7148 | -0.0 % | 3.7148 | +0.0 % | yes |
| sg13g2_slgcp_1 | CLK min_pulse_width | rise | 0.11031 | 0.4047 | 0.4100 | +1.3 % | 0.4100 | +1.3 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.07227 | 0.5851 | 0.5819 | -0.6 % | 0.5819 | -0.6 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.29182 | 0.6139 | 0.6672 | +8.7 % over | 0.6672 | +8.7 % over |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.03023 | 0.5809 | 0.5805 | -0.1 % | 0.5805 | -0.1 % |  |
| sg13g2_slgcp_1 | CLK min_pulse_width | fall | 0.05158 | 0.5842 | 0.5842 | -0.0 % | 0.5842 | -0.0 % |  |

</details>

![min_pulse_width tables, first slew interval](check_grid_study_refined_dense_mpw.png)

Pulse-width tables of both grids over the 4x4 grid's first slew interval (linear axes, as OpenSTA interpolates), the full-ramp floor, and the direct values at the off-grid points there.

