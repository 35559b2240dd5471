# Transient step study

Made by `osprey-latch step-study`. Each point is run with the transient settings its cell's tables use (`.tran 1p <stop> 0 100p`: the maximum step is 100 ps but ngspice's truncation-error control shortens steps wherever a node moves) and against a reference with a 1 ps maximum step and the tight tolerances (`reltol=1e-05 trtol=0.3`).

| cell class | table settings | worst delay % | worst transition % |
|---|---|---:|---:|
| combinational | `reltol=1e-05 trtol=0.3` | 0.270 | 1.015 |
| state-holding | `reltol=0.0001 trtol=0.3` | 0.148 | 3.312 |

Worst |error| over 280 values: delays **0.270 %**, transitions **3.312 %**. Bar: delays within 0.5 % of the reference; transitions are shown too (largest difference 2.58 ps).

Why two classes: reltol bounds the time error of an edge roughly in absolute terms, so the shortest delays set the bar. An inverter at light load switches in 18 ps; the state-holding cells' shortest table delay is several times longer (clock-gate CLK->GCLK ~60 ps, CLK->Q ~190 ps), so looser tolerances keep them inside the same relative bar. What each setting costs is in the sweep below (every deck of a setting run side by side in one call).

## Cheaper settings

The same decks with the tight settings and one transient knob moved, against the same references; the delay bar decides, per cell class. ngspice time is summed per class and compared with the tight settings' own, measured with every deck of the study running side by side on all workers, so differences of a few % are noise.

| settings | class | worst delay % | at | worst transition % | ngspice time vs tight | delays within bar |
|---|---|---:|---|---:|---:|---|
| `reltol=1e-05 trtol=0.5` | combinational | 0.442 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 1.491 | 115 % | yes |
| `reltol=1e-05 trtol=0.5` | state-holding | 0.059 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 0.827 | 86 % | yes |
| `reltol=1e-05 trtol=1` | combinational | 0.519 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 2.478 | 116 % | **no** |
| `reltol=1e-05 trtol=1` | state-holding | 0.092 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 1.366 | 86 % | yes |
| `reltol=0.0001 trtol=0.3` | combinational | 1.345 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 3.445 | 101 % | **no** |
| `reltol=0.0001 trtol=0.3` | state-holding | 0.148 | typ_1p20V_25C sg13g2_lgcp_1 cell_rise 0.6408 ns / 0.001 pF | 3.312 | 78 % | yes |
| `reltol=0.0001 trtol=1` | combinational | 3.132 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 18.540 | 65 % | **no** |
| `reltol=0.0001 trtol=1` | state-holding | 0.634 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 7.307 | 56 % | **no** |
| `reltol=0.0001 trtol=0.3 method=gear` | combinational | 0.976 | ss_0p81V_m40C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 4.098 | 108 % | **no** |
| `reltol=0.0001 trtol=0.3 method=gear` | state-holding | 0.299 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 2.923 | 86 % | yes |
| `reltol=1e-05 trtol=0.3 chgtol=3e-14` | combinational | 0.511 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 2.182 | 129 % | **no** |
| `reltol=1e-05 trtol=0.3 chgtol=3e-14` | state-holding | 0.098 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 1.029 | 94 % | yes |
| `reltol=1e-05 trtol=0.3 chgtol=1e-13` | combinational | 1.345 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 3.445 | 104 % | **no** |
| `reltol=1e-05 trtol=0.3 chgtol=1e-13` | state-holding | 0.148 | typ_1p20V_25C sg13g2_lgcp_1 cell_rise 0.6408 ns / 0.001 pF | 3.312 | 81 % | yes |
| `reltol=1e-05 trtol=0.3`, max step 1000p | combinational | 0.205 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 1.015 | 104 % | yes |
| `reltol=1e-05 trtol=0.3`, max step 1000p | state-holding | 0.042 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 0.594 | 106 % | yes |

## Points

| corner | cell | arc | output | table | slew (ns) | load (pF) | value (ns) | 1 ps ref (ns) | error % | run s | ref run s |
|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0186 | 0.001 | 0.01805 | 0.01805 | +0.015 | 0.36 | 0.59 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0186 | 0.001 | 0.00823 | 0.00822 | +0.124 | 0.36 | 0.59 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0186 | 0.001 | 0.01941 | 0.01940 | +0.017 | 0.36 | 0.59 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0186 | 0.001 | 0.01096 | 0.01096 | +0.053 | 0.36 | 0.59 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0186 | 0.039 | 0.10279 | 0.10277 | +0.019 | 0.34 | 0.56 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0186 | 0.039 | 0.12065 | 0.12064 | +0.008 | 0.34 | 0.56 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0186 | 0.039 | 0.12576 | 0.12574 | +0.019 | 0.34 | 0.56 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0186 | 0.039 | 0.16283 | 0.16257 | +0.160 | 0.34 | 0.56 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0966 | 0.00663 | 0.06329 | 0.06331 | -0.030 | 0.34 | 0.42 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0966 | 0.00663 | 0.03723 | 0.03717 | +0.152 | 0.34 | 0.42 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0966 | 0.00663 | 0.06722 | 0.06724 | -0.022 | 0.34 | 0.42 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0966 | 0.00663 | 0.04521 | 0.04508 | +0.280 | 0.34 | 0.42 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.6408 | 0.001 | 0.08565 | 0.08577 | -0.135 | 0.30 | 0.63 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.6408 | 0.001 | 0.08482 | 0.08448 | +0.394 | 0.30 | 0.63 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.6408 | 0.001 | 0.07642 | 0.07655 | -0.167 | 0.30 | 0.63 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.6408 | 0.001 | 0.09006 | 0.08978 | +0.309 | 0.30 | 0.63 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.6408 | 0.039 | 0.34472 | 0.34481 | -0.029 | 0.45 | 0.73 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.6408 | 0.039 | 0.23004 | 0.22967 | +0.161 | 0.45 | 0.73 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.6408 | 0.039 | 0.36291 | 0.36294 | -0.008 | 0.45 | 0.73 |
| typ_1p20V_25C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.6408 | 0.039 | 0.26988 | 0.26968 | +0.075 | 0.45 | 0.73 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.001 | 0.22034 | 0.22038 | -0.020 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.001 | 0.02081 | 0.02056 | +1.236 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.001 | 0.18726 | 0.18725 | +0.006 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.001 | 0.01722 | 0.01703 | +1.082 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.001 | 0.14336 | 0.14343 | -0.055 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.001 | 0.03196 | 0.03136 | +1.915 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.001 | 0.12422 | 0.12423 | -0.009 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.001 | 0.02375 | 0.02331 | +1.878 | 0.84 | 3.46 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.039 | 0.28107 | 0.28113 | -0.023 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.039 | 0.08770 | 0.08761 | +0.107 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.039 | 0.23978 | 0.23974 | +0.016 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.039 | 0.06914 | 0.06906 | +0.119 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.039 | 0.22986 | 0.22995 | -0.042 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.039 | 0.09786 | 0.09778 | +0.080 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.039 | 0.20108 | 0.20109 | -0.002 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.039 | 0.09874 | 0.09864 | +0.105 | 1.35 | 8.63 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0966 | 0.00663 | 0.26662 | 0.26675 | -0.050 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0966 | 0.00663 | 0.02949 | 0.02925 | +0.805 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0966 | 0.00663 | 0.23209 | 0.23215 | -0.025 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0966 | 0.00663 | 0.02491 | 0.02479 | +0.504 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0966 | 0.00663 | 0.19741 | 0.19755 | -0.070 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0966 | 0.00663 | 0.04556 | 0.04537 | +0.401 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0966 | 0.00663 | 0.17486 | 0.17492 | -0.034 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0966 | 0.00663 | 0.03664 | 0.03645 | +0.541 | 0.81 | 8.03 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.001 | 0.37705 | 0.37727 | -0.058 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.001 | 0.02104 | 0.02061 | +2.080 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.001 | 0.33882 | 0.33899 | -0.051 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.001 | 0.01721 | 0.01704 | +0.999 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.001 | 0.30027 | 0.30041 | -0.046 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.001 | 0.03187 | 0.03162 | +0.780 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.001 | 0.27577 | 0.27594 | -0.065 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.001 | 0.02371 | 0.02330 | +1.784 | 0.69 | 6.28 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.039 | 0.43788 | 0.43807 | -0.042 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.039 | 0.08772 | 0.08762 | +0.121 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.039 | 0.39139 | 0.39150 | -0.027 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.039 | 0.06915 | 0.06906 | +0.129 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.039 | 0.38658 | 0.38680 | -0.057 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.039 | 0.09812 | 0.09804 | +0.084 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.039 | 0.35267 | 0.35281 | -0.042 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.039 | 0.09881 | 0.09867 | +0.137 | 1.00 | 14.49 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0186 | 0.001 | 0.16649 | 0.16644 | +0.028 | 0.49 | 1.17 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0186 | 0.001 | 0.01688 | 0.01634 | +3.312 | 0.49 | 1.17 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0186 | 0.001 | 0.14360 | 0.14356 | +0.026 | 0.49 | 1.17 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0186 | 0.001 | 0.01453 | 0.01438 | +1.023 | 0.49 | 1.17 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0186 | 0.039 | 0.27559 | 0.27535 | +0.086 | 0.43 | 2.71 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0186 | 0.039 | 0.16501 | 0.16414 | +0.530 | 0.43 | 2.71 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0186 | 0.039 | 0.23371 | 0.23355 | +0.067 | 0.43 | 2.71 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0186 | 0.039 | 0.12377 | 0.12361 | +0.128 | 0.43 | 2.71 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0966 | 0.00663 | 0.21618 | 0.21615 | +0.015 | 0.44 | 1.27 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0966 | 0.00663 | 0.03656 | 0.03636 | +0.568 | 0.44 | 1.27 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0966 | 0.00663 | 0.19102 | 0.19099 | +0.015 | 0.44 | 1.27 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0966 | 0.00663 | 0.03007 | 0.02993 | +0.452 | 0.44 | 1.27 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.6408 | 0.001 | 0.29863 | 0.29862 | +0.005 | 0.55 | 2.54 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.6408 | 0.001 | 0.01682 | 0.01637 | +2.752 | 0.55 | 2.54 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.6408 | 0.001 | 0.26576 | 0.26568 | +0.031 | 0.55 | 2.54 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.6408 | 0.001 | 0.01472 | 0.01446 | +1.839 | 0.55 | 2.54 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.6408 | 0.039 | 0.40776 | 0.40753 | +0.056 | 0.85 | 2.85 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.6408 | 0.039 | 0.16501 | 0.16414 | +0.529 | 0.85 | 2.85 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.6408 | 0.039 | 0.35577 | 0.35570 | +0.017 | 0.85 | 2.85 |
| typ_1p20V_25C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.6408 | 0.039 | 0.12380 | 0.12362 | +0.149 | 0.85 | 2.85 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0186 | 0.001 | 0.07195 | 0.07192 | +0.045 | 0.67 | 1.15 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0186 | 0.001 | 0.01887 | 0.01856 | +1.700 | 0.67 | 1.15 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0186 | 0.001 | 0.06002 | 0.06005 | -0.056 | 0.67 | 1.15 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0186 | 0.001 | 0.01547 | 0.01516 | +2.046 | 0.67 | 1.15 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0186 | 0.039 | 0.18414 | 0.18410 | +0.025 | 1.14 | 2.00 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0186 | 0.039 | 0.16636 | 0.16614 | +0.134 | 1.14 | 2.00 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0186 | 0.039 | 0.15106 | 0.15106 | -0.002 | 1.14 | 2.00 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0186 | 0.039 | 0.12508 | 0.12489 | +0.149 | 1.14 | 2.00 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0966 | 0.00663 | 0.11945 | 0.11947 | -0.018 | 0.46 | 1.72 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0966 | 0.00663 | 0.03973 | 0.03953 | +0.523 | 0.46 | 1.72 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0966 | 0.00663 | 0.10971 | 0.10979 | -0.076 | 0.46 | 1.72 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0966 | 0.00663 | 0.03133 | 0.03124 | +0.289 | 0.46 | 1.72 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.6408 | 0.001 | 0.19991 | 0.20020 | -0.148 | 0.41 | 2.70 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.6408 | 0.001 | 0.03514 | 0.03440 | +2.165 | 0.41 | 2.70 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.6408 | 0.001 | 0.20415 | 0.20429 | -0.070 | 0.41 | 2.70 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.6408 | 0.001 | 0.03379 | 0.03318 | +1.825 | 0.41 | 2.70 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.6408 | 0.039 | 0.32381 | 0.32383 | -0.005 | 0.55 | 3.68 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.6408 | 0.039 | 0.17021 | 0.16960 | +0.358 | 0.55 | 3.68 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.6408 | 0.039 | 0.30724 | 0.30736 | -0.039 | 0.55 | 3.68 |
| typ_1p20V_25C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.6408 | 0.039 | 0.13022 | 0.12995 | +0.210 | 0.55 | 3.68 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.001 | 0.27904 | 0.27890 | +0.049 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.001 | 0.02004 | 0.01957 | +2.425 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.001 | 0.23454 | 0.23447 | +0.029 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.001 | 0.01650 | 0.01617 | +2.099 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.001 | 0.22996 | 0.22989 | +0.030 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.001 | 0.03028 | 0.02998 | +1.004 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.001 | 0.19222 | 0.19215 | +0.036 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.001 | 0.02537 | 0.02496 | +1.657 | 0.82 | 4.79 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.039 | 0.38845 | 0.38832 | +0.033 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.039 | 0.16500 | 0.16488 | +0.072 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.039 | 0.32477 | 0.32469 | +0.026 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.039 | 0.12475 | 0.12457 | +0.147 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.039 | 0.35086 | 0.35080 | +0.019 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.039 | 0.13781 | 0.13764 | +0.127 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.039 | 0.31545 | 0.31532 | +0.041 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.039 | 0.16838 | 0.16821 | +0.102 | 1.53 | 13.27 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0966 | 0.00663 | 0.33155 | 0.33142 | +0.041 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0966 | 0.00663 | 0.03831 | 0.03811 | +0.523 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0966 | 0.00663 | 0.28343 | 0.28342 | +0.006 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0966 | 0.00663 | 0.03130 | 0.03121 | +0.291 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0966 | 0.00663 | 0.29297 | 0.29289 | +0.026 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0966 | 0.00663 | 0.05062 | 0.05043 | +0.386 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0966 | 0.00663 | 0.25010 | 0.25009 | +0.002 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0966 | 0.00663 | 0.04709 | 0.04689 | +0.431 | 0.96 | 11.51 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.001 | 0.42813 | 0.42825 | -0.030 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.001 | 0.02005 | 0.01957 | +2.448 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.001 | 0.38718 | 0.38722 | -0.012 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.001 | 0.01641 | 0.01618 | +1.427 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.001 | 0.37902 | 0.37922 | -0.053 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.001 | 0.03034 | 0.03001 | +1.096 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.001 | 0.34479 | 0.34485 | -0.018 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.001 | 0.02561 | 0.02507 | +2.184 | 0.49 | 8.97 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.039 | 0.53741 | 0.53769 | -0.052 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.039 | 0.16499 | 0.16488 | +0.068 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.039 | 0.47744 | 0.47744 | +0.001 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.039 | 0.12472 | 0.12457 | +0.125 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.039 | 0.49987 | 0.50017 | -0.060 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.039 | 0.13777 | 0.13764 | +0.097 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.039 | 0.46805 | 0.46805 | -0.000 | 1.19 | 19.11 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.039 | 0.16829 | 0.16822 | +0.040 | 1.19 | 19.11 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0186 | 0.001 | 0.05958 | 0.05950 | +0.136 | 0.39 | 1.03 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0186 | 0.001 | 0.03791 | 0.03786 | +0.150 | 0.39 | 1.03 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0186 | 0.001 | 0.06072 | 0.06055 | +0.270 | 0.39 | 1.03 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0186 | 0.001 | 0.04196 | 0.04189 | +0.163 | 0.39 | 1.03 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0186 | 0.039 | 0.46688 | 0.46669 | +0.039 | 0.36 | 0.80 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0186 | 0.039 | 0.57833 | 0.57854 | -0.037 | 0.36 | 0.80 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0186 | 0.039 | 0.49405 | 0.49398 | +0.014 | 0.36 | 0.80 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0186 | 0.039 | 0.63642 | 0.63669 | -0.043 | 0.36 | 0.80 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.0966 | 0.00663 | 0.16880 | 0.16876 | +0.024 | 0.27 | 0.52 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.0966 | 0.00663 | 0.11803 | 0.11796 | +0.057 | 0.27 | 0.52 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.0966 | 0.00663 | 0.17258 | 0.17261 | -0.020 | 0.27 | 0.52 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.0966 | 0.00663 | 0.13006 | 0.13001 | +0.037 | 0.27 | 0.52 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.6408 | 0.001 | 0.40027 | 0.40098 | -0.178 | 0.32 | 0.77 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.6408 | 0.001 | 0.10425 | 0.10320 | +1.015 | 0.32 | 0.77 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.6408 | 0.001 | 0.39103 | 0.39145 | -0.106 | 0.32 | 0.77 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.6408 | 0.001 | 0.11130 | 0.11028 | +0.929 | 0.32 | 0.77 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_fall | 0.6408 | 0.039 | 0.85526 | 0.85541 | -0.018 | 0.39 | 1.13 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | fall_transition | 0.6408 | 0.039 | 0.57859 | 0.57854 | +0.008 | 0.39 | 1.13 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | cell_rise | 0.6408 | 0.039 | 0.87286 | 0.87278 | +0.010 | 0.39 | 1.13 |
| ss_0p81V_m40C | sg13g2_inv_1 | A.combinational.any | Y | rise_transition | 0.6408 | 0.039 | 0.63711 | 0.63669 | +0.067 | 0.39 | 1.13 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.001 | 1.11257 | 1.11278 | -0.018 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.001 | 0.07684 | 0.07543 | +1.879 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.001 | 0.98558 | 0.98579 | -0.022 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.001 | 0.07098 | 0.07053 | +0.639 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.001 | 0.73795 | 0.73792 | +0.005 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.001 | 0.13078 | 0.12948 | +1.001 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.001 | 0.67037 | 0.67041 | -0.005 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.001 | 0.10314 | 0.10168 | +1.441 | 0.57 | 6.76 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.039 | 1.34801 | 1.34817 | -0.012 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.039 | 0.34904 | 0.34872 | +0.093 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.039 | 1.21474 | 1.21492 | -0.015 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.039 | 0.32797 | 0.32775 | +0.069 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.039 | 1.10711 | 1.10734 | -0.021 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.039 | 0.43815 | 0.43786 | +0.066 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.039 | 0.98835 | 0.98867 | -0.032 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.039 | 0.40754 | 0.40685 | +0.168 | 2.66 | 18.15 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0966 | 0.00663 | 1.20423 | 1.20470 | -0.040 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0966 | 0.00663 | 0.11074 | 0.11031 | +0.389 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0966 | 0.00663 | 1.07678 | 1.07741 | -0.058 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0966 | 0.00663 | 0.10735 | 0.10704 | +0.292 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0966 | 0.00663 | 0.87054 | 0.87099 | -0.052 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0966 | 0.00663 | 0.19476 | 0.19415 | +0.310 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0966 | 0.00663 | 0.78689 | 0.78746 | -0.072 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0966 | 0.00663 | 0.15864 | 0.15830 | +0.217 | 3.34 | 14.86 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.001 | 1.49983 | 1.50130 | -0.098 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.001 | 0.07719 | 0.07543 | +2.337 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.001 | 1.36985 | 1.37118 | -0.096 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.001 | 0.07088 | 0.07052 | +0.505 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.001 | 1.12505 | 1.12638 | -0.119 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.001 | 0.13162 | 0.12959 | +1.566 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.001 | 1.05462 | 1.05581 | -0.113 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.001 | 0.10327 | 0.10164 | +1.596 | 1.23 | 9.02 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.039 | 1.73490 | 1.73669 | -0.103 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.039 | 0.34904 | 0.34872 | +0.091 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.039 | 1.59898 | 1.60030 | -0.082 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.039 | 0.32794 | 0.32775 | +0.059 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.039 | 1.49394 | 1.49584 | -0.127 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.039 | 0.43808 | 0.43788 | +0.046 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.039 | 1.37265 | 1.37404 | -0.101 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.039 | 0.40763 | 0.40684 | +0.193 | 4.27 | 24.48 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0186 | 0.001 | 0.78198 | 0.78220 | -0.029 | 0.40 | 3.03 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0186 | 0.001 | 0.06228 | 0.06139 | +1.452 | 0.40 | 3.03 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0186 | 0.001 | 0.68240 | 0.68271 | -0.045 | 0.40 | 3.03 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0186 | 0.001 | 0.06128 | 0.06040 | +1.462 | 0.40 | 3.03 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0186 | 0.039 | 1.22361 | 1.22389 | -0.023 | 0.81 | 3.34 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0186 | 0.039 | 0.64867 | 0.64669 | +0.307 | 0.81 | 3.34 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0186 | 0.039 | 1.10284 | 1.10307 | -0.021 | 0.81 | 3.34 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0186 | 0.039 | 0.59470 | 0.59412 | +0.097 | 0.81 | 3.34 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.0966 | 0.00663 | 0.90009 | 0.90042 | -0.037 | 0.65 | 2.76 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.0966 | 0.00663 | 0.14404 | 0.14349 | +0.380 | 0.65 | 2.76 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.0966 | 0.00663 | 0.79879 | 0.79922 | -0.053 | 0.65 | 2.76 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.0966 | 0.00663 | 0.13753 | 0.13698 | +0.395 | 0.65 | 2.76 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.6408 | 0.001 | 1.16610 | 1.16657 | -0.040 | 0.81 | 3.30 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.6408 | 0.001 | 0.06259 | 0.06139 | +1.955 | 0.81 | 3.30 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.6408 | 0.001 | 1.05895 | 1.05901 | -0.006 | 0.81 | 3.30 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.6408 | 0.001 | 0.06133 | 0.06040 | +1.538 | 0.81 | 3.30 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_rise | 0.6408 | 0.039 | 1.60796 | 1.60825 | -0.018 | 0.42 | 4.07 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | rise_transition | 0.6408 | 0.039 | 0.64879 | 0.64669 | +0.326 | 0.42 | 4.07 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | cell_fall | 0.6408 | 0.039 | 1.47942 | 1.47917 | +0.017 | 0.42 | 4.07 |
| ss_0p81V_m40C | sg13g2_dlhq_1 | D.combinational.any | Q | fall_transition | 0.6408 | 0.039 | 0.59446 | 0.59412 | +0.057 | 0.42 | 4.07 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0186 | 0.001 | 0.36411 | 0.36416 | -0.013 | 0.45 | 2.72 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0186 | 0.001 | 0.08036 | 0.07889 | +1.865 | 0.45 | 2.72 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0186 | 0.001 | 0.25070 | 0.25090 | -0.082 | 0.45 | 2.72 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0186 | 0.001 | 0.06507 | 0.06461 | +0.709 | 0.45 | 2.72 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0186 | 0.039 | 0.81948 | 0.81903 | +0.055 | 0.42 | 3.64 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0186 | 0.039 | 0.66163 | 0.66060 | +0.156 | 0.42 | 3.64 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0186 | 0.039 | 0.67382 | 0.67430 | -0.072 | 0.42 | 3.64 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0186 | 0.039 | 0.60169 | 0.60109 | +0.100 | 0.42 | 3.64 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.0966 | 0.00663 | 0.49063 | 0.49079 | -0.032 | 0.53 | 2.60 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.0966 | 0.00663 | 0.16227 | 0.16132 | +0.592 | 0.53 | 2.60 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.0966 | 0.00663 | 0.36862 | 0.36915 | -0.142 | 0.53 | 2.60 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.0966 | 0.00663 | 0.14270 | 0.14257 | +0.089 | 0.53 | 2.60 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.6408 | 0.001 | 0.73251 | 0.73289 | -0.051 | 0.81 | 4.46 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.6408 | 0.001 | 0.07982 | 0.07892 | +1.140 | 0.81 | 4.46 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.6408 | 0.001 | 0.62771 | 0.62858 | -0.138 | 0.81 | 4.46 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.6408 | 0.001 | 0.06559 | 0.06493 | +1.022 | 0.81 | 4.46 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_rise | 0.6408 | 0.039 | 1.18743 | 1.18768 | -0.021 | 0.80 | 5.25 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | rise_transition | 0.6408 | 0.039 | 0.66174 | 0.66061 | +0.170 | 0.80 | 5.25 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | cell_fall | 0.6408 | 0.039 | 1.05202 | 1.05289 | -0.083 | 0.80 | 5.25 |
| ss_0p81V_m40C | sg13g2_lgcp_1 | CLK.combinational.any | GCLK | fall_transition | 0.6408 | 0.039 | 0.60168 | 0.60111 | +0.096 | 0.80 | 5.25 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.001 | 1.43653 | 1.43676 | -0.016 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.001 | 0.07223 | 0.07071 | +2.154 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.001 | 1.19888 | 1.19806 | +0.068 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.001 | 0.06884 | 0.06790 | +1.379 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.001 | 1.19232 | 1.19275 | -0.036 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.001 | 0.12255 | 0.12096 | +1.313 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.001 | 0.98386 | 0.98298 | +0.089 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.001 | 0.10264 | 0.10006 | +2.583 | 1.72 | 9.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.039 | 1.87921 | 1.87918 | +0.002 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.039 | 0.65151 | 0.65117 | +0.052 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.039 | 1.62010 | 1.61924 | +0.053 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.039 | 0.60003 | 0.59942 | +0.102 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.039 | 1.71410 | 1.71424 | -0.008 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.039 | 0.63372 | 0.63310 | +0.099 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.039 | 1.48158 | 1.48076 | +0.055 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.039 | 0.66596 | 0.66437 | +0.239 | 2.26 | 27.55 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0966 | 0.00663 | 1.55489 | 1.55511 | -0.014 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0966 | 0.00663 | 0.15080 | 0.15010 | +0.468 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0966 | 0.00663 | 1.31603 | 1.31651 | -0.036 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0966 | 0.00663 | 0.14376 | 0.14327 | +0.344 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0966 | 0.00663 | 1.35976 | 1.36012 | -0.026 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0966 | 0.00663 | 0.21758 | 0.21737 | +0.097 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0966 | 0.00663 | 1.13359 | 1.13410 | -0.045 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0966 | 0.00663 | 0.19262 | 0.19227 | +0.178 | 4.41 | 22.50 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.001 | 1.82322 | 1.82424 | -0.056 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.001 | 0.07204 | 0.07071 | +1.884 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.001 | 1.58013 | 1.58076 | -0.040 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.001 | 0.06882 | 0.06790 | +1.349 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.001 | 1.57889 | 1.58015 | -0.080 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.001 | 0.12277 | 0.12109 | +1.391 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.001 | 1.36486 | 1.36561 | -0.055 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.001 | 0.10198 | 0.10013 | +1.846 | 2.88 | 11.95 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.039 | 2.26572 | 2.26662 | -0.040 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.039 | 0.65179 | 0.65117 | +0.095 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.039 | 2.00131 | 2.00184 | -0.027 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.039 | 0.59999 | 0.59942 | +0.095 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.039 | 2.10050 | 2.10168 | -0.056 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.039 | 0.63352 | 0.63310 | +0.067 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.039 | 1.86262 | 1.86335 | -0.039 | 5.91 | 39.85 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.039 | 0.66597 | 0.66437 | +0.240 | 5.91 | 39.85 |
