# Transient step study

Made by `osprey-latch step-study`. Each point is run with the transient settings its cell's tables use (`.tran 1p <stop> 0 100p`: the maximum step is 100 ps but ngspice's truncation-error control shortens steps wherever a node moves) and against a reference with a 1 ps maximum step and the tight tolerances (`reltol=1e-05 trtol=0.3`).

| cell class | table settings | worst delay % | worst transition % | ngspice s (vs tight settings) |
|---|---|---:|---:|---:|
| combinational | `reltol=1e-05 trtol=0.3` | 0.270 | 1.015 | 4 (100 %) |
| state-holding | `reltol=0.0001 trtol=0.3` | 0.148 | 3.312 | 55 (69 %) |

Worst |error| over 280 values: delays **0.270 %**, transitions **3.312 %**. Bar (issue 3): delays within 0.5 % of the reference; transitions are shown too (largest difference 2.11 ps).

Why two classes: reltol bounds the time error of an edge roughly in absolute terms, so the shortest delays set the bar. An inverter at light load switches in 18 ps; the state-holding cells' shortest table delay is several times longer (clock-gate CLK->GCLK ~60 ps, CLK->Q ~190 ps), so looser tolerances keep them inside the same relative bar (see the sweep below, per class).

## Cheaper settings

The same decks with the tight settings and one transient knob moved, against the same references; the delay bar decides, per cell class. ngspice time is summed per class and compared with the tight settings' own, measured with every deck of the study running side by side on all workers, so differences of a few % are noise.

| settings | class | worst delay % | at | worst transition % | ngspice time vs tight | delays within bar |
|---|---|---:|---|---:|---:|---|
| `reltol=1e-05 trtol=0.5` | combinational | 0.442 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 1.491 | 115 % | yes |
| `reltol=1e-05 trtol=0.5` | state-holding | 0.059 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 0.820 | 107 % | yes |
| `reltol=1e-05 trtol=1` | combinational | 0.519 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 2.478 | 116 % | **no** |
| `reltol=1e-05 trtol=1` | state-holding | 0.092 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 1.315 | 93 % | yes |
| `reltol=0.0001 trtol=0.3` | combinational | 1.345 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 3.445 | 101 % | **no** |
| `reltol=0.0001 trtol=0.3` | state-holding | 0.148 | typ_1p20V_25C sg13g2_lgcp_1 cell_rise 0.6408 ns / 0.001 pF | 3.312 | 69 % | yes |
| `reltol=0.0001 trtol=1` | combinational | 3.132 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 18.540 | 65 % | **no** |
| `reltol=0.0001 trtol=1` | state-holding | 0.634 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 7.439 | 41 % | **no** |
| `reltol=0.0001 trtol=0.3 method=gear` | combinational | 0.976 | ss_0p81V_m40C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 4.098 | 108 % | **no** |
| `reltol=0.0001 trtol=0.3 method=gear` | state-holding | 0.299 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 2.954 | 90 % | yes |
| `reltol=1e-05 trtol=0.3 chgtol=3e-14` | combinational | 0.511 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 2.182 | 129 % | **no** |
| `reltol=1e-05 trtol=0.3 chgtol=3e-14` | state-holding | 0.098 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 1.029 | 98 % | yes |
| `reltol=1e-05 trtol=0.3 chgtol=1e-13` | combinational | 1.345 | typ_1p20V_25C sg13g2_inv_1 cell_fall 0.6408 ns / 0.001 pF | 3.445 | 104 % | **no** |
| `reltol=1e-05 trtol=0.3 chgtol=1e-13` | state-holding | 0.148 | typ_1p20V_25C sg13g2_lgcp_1 cell_rise 0.6408 ns / 0.001 pF | 3.312 | 82 % | yes |
| `reltol=1e-05 trtol=0.3`, max step 1000p | combinational | 0.205 | ss_0p81V_m40C sg13g2_inv_1 cell_rise 0.0186 ns / 0.001 pF | 1.015 | 104 % | yes |
| `reltol=1e-05 trtol=0.3`, max step 1000p | state-holding | 0.042 | ss_0p81V_m40C sg13g2_lgcp_1 cell_fall 0.0966 ns / 0.00663 pF | 0.501 | 109 % | yes |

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
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.001 | 0.22028 | 0.22038 | -0.046 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.001 | 0.02096 | 0.02056 | +1.951 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.001 | 0.18726 | 0.18725 | +0.004 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.001 | 0.01724 | 0.01703 | +1.226 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.001 | 0.14335 | 0.14343 | -0.061 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.001 | 0.03184 | 0.03137 | +1.523 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.001 | 0.12422 | 0.12423 | -0.010 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.001 | 0.02375 | 0.02331 | +1.874 | 1.12 | 5.12 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.039 | 0.28107 | 0.28114 | -0.024 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.039 | 0.08767 | 0.08761 | +0.066 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.039 | 0.23978 | 0.23974 | +0.017 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.039 | 0.06914 | 0.06906 | +0.121 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.039 | 0.22986 | 0.22995 | -0.039 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.039 | 0.09785 | 0.09778 | +0.066 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.039 | 0.20109 | 0.20109 | -0.001 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.039 | 0.09874 | 0.09864 | +0.105 | 2.58 | 18.19 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0966 | 0.00663 | 0.26661 | 0.26675 | -0.050 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0966 | 0.00663 | 0.02949 | 0.02925 | +0.834 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0966 | 0.00663 | 0.23211 | 0.23215 | -0.019 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0966 | 0.00663 | 0.02492 | 0.02478 | +0.557 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0966 | 0.00663 | 0.19741 | 0.19755 | -0.071 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0966 | 0.00663 | 0.04550 | 0.04538 | +0.285 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0966 | 0.00663 | 0.17489 | 0.17492 | -0.019 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0966 | 0.00663 | 0.03668 | 0.03645 | +0.633 | 2.69 | 14.01 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.001 | 0.37704 | 0.37727 | -0.061 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.001 | 0.02104 | 0.02061 | +2.083 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.001 | 0.33882 | 0.33899 | -0.051 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.001 | 0.01740 | 0.01704 | +2.123 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.001 | 0.30025 | 0.30041 | -0.053 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.001 | 0.03195 | 0.03162 | +1.025 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.001 | 0.27579 | 0.27594 | -0.056 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.001 | 0.02371 | 0.02330 | +1.760 | 1.01 | 14.30 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.039 | 0.43790 | 0.43807 | -0.038 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.039 | 0.08772 | 0.08762 | +0.119 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.039 | 0.39135 | 0.39150 | -0.037 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.039 | 0.06918 | 0.06906 | +0.171 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.039 | 0.38660 | 0.38680 | -0.052 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.039 | 0.09812 | 0.09804 | +0.085 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.039 | 0.35264 | 0.35281 | -0.048 | 2.26 | 31.29 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.039 | 0.09883 | 0.09867 | +0.156 | 2.26 | 31.29 |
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
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.001 | 0.27903 | 0.27890 | +0.049 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.001 | 0.01997 | 0.01956 | +2.069 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.001 | 0.23456 | 0.23447 | +0.038 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.001 | 0.01650 | 0.01615 | +2.170 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.001 | 0.22997 | 0.22989 | +0.034 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.001 | 0.03027 | 0.02998 | +0.963 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.001 | 0.19224 | 0.19215 | +0.046 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.001 | 0.02537 | 0.02495 | +1.706 | 1.41 | 11.81 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.039 | 0.38846 | 0.38833 | +0.033 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.039 | 0.16501 | 0.16488 | +0.077 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.039 | 0.32478 | 0.32469 | +0.030 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.039 | 0.12475 | 0.12457 | +0.150 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.039 | 0.35091 | 0.35080 | +0.031 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.039 | 0.13786 | 0.13764 | +0.161 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.039 | 0.31547 | 0.31532 | +0.045 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.039 | 0.16837 | 0.16821 | +0.097 | 2.45 | 26.53 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0966 | 0.00663 | 0.33155 | 0.33142 | +0.039 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0966 | 0.00663 | 0.03835 | 0.03811 | +0.629 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0966 | 0.00663 | 0.28345 | 0.28342 | +0.011 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0966 | 0.00663 | 0.03136 | 0.03121 | +0.463 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0966 | 0.00663 | 0.29296 | 0.29290 | +0.020 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0966 | 0.00663 | 0.05061 | 0.05043 | +0.364 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0966 | 0.00663 | 0.25010 | 0.25009 | +0.004 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0966 | 0.00663 | 0.04699 | 0.04689 | +0.215 | 3.27 | 26.01 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.001 | 0.42809 | 0.42827 | -0.040 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.001 | 0.02006 | 0.01958 | +2.494 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.001 | 0.38717 | 0.38722 | -0.013 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.001 | 0.01634 | 0.01618 | +1.033 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.001 | 0.37898 | 0.37923 | -0.066 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.001 | 0.03042 | 0.03002 | +1.332 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.001 | 0.34482 | 0.34485 | -0.010 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.001 | 0.02561 | 0.02507 | +2.166 | 2.44 | 18.20 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.039 | 0.53738 | 0.53770 | -0.061 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.039 | 0.16500 | 0.16488 | +0.069 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.039 | 0.47742 | 0.47744 | -0.004 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.039 | 0.12472 | 0.12457 | +0.121 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.039 | 0.49984 | 0.50019 | -0.070 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.039 | 0.13777 | 0.13764 | +0.097 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.039 | 0.46808 | 0.46805 | +0.005 | 2.74 | 42.73 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.039 | 0.16832 | 0.16822 | +0.059 | 2.74 | 42.73 |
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
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.001 | 1.11264 | 1.11278 | -0.012 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.001 | 0.07688 | 0.07543 | +1.933 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.001 | 0.98552 | 0.98579 | -0.027 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.001 | 0.07098 | 0.07053 | +0.641 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.001 | 0.73799 | 0.73792 | +0.010 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.001 | 0.13062 | 0.12948 | +0.873 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.001 | 0.67033 | 0.67041 | -0.012 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.001 | 0.10311 | 0.10168 | +1.411 | 1.38 | 14.83 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0186 | 0.039 | 1.34783 | 1.34798 | -0.011 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0186 | 0.039 | 0.34905 | 0.34872 | +0.095 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0186 | 0.039 | 1.21482 | 1.21492 | -0.008 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0186 | 0.039 | 0.32804 | 0.32775 | +0.088 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0186 | 0.039 | 1.10711 | 1.10734 | -0.021 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0186 | 0.039 | 0.43811 | 0.43786 | +0.056 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0186 | 0.039 | 0.98839 | 0.98867 | -0.028 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0186 | 0.039 | 0.40723 | 0.40685 | +0.094 | 2.39 | 39.46 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.0966 | 0.00663 | 1.20401 | 1.20447 | -0.038 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.0966 | 0.00663 | 0.11083 | 0.11044 | +0.352 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.0966 | 0.00663 | 1.07676 | 1.07741 | -0.060 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.0966 | 0.00663 | 0.10731 | 0.10704 | +0.254 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.0966 | 0.00663 | 0.87051 | 0.87099 | -0.055 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.0966 | 0.00663 | 0.19485 | 0.19415 | +0.361 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.0966 | 0.00663 | 0.78687 | 0.78746 | -0.075 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.0966 | 0.00663 | 0.15863 | 0.15830 | +0.207 | 2.09 | 33.39 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.001 | 1.49949 | 1.50130 | -0.120 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.001 | 0.07689 | 0.07543 | +1.940 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.001 | 1.36981 | 1.37118 | -0.100 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.001 | 0.07106 | 0.07052 | +0.763 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.001 | 1.12474 | 1.12638 | -0.146 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.001 | 0.13095 | 0.12959 | +1.049 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.001 | 1.05453 | 1.05581 | -0.121 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.001 | 0.10325 | 0.10164 | +1.582 | 1.02 | 23.90 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_rise | 0.6408 | 0.039 | 1.73489 | 1.73660 | -0.099 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | rise_transition | 0.6408 | 0.039 | 0.34905 | 0.34872 | +0.093 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | cell_fall | 0.6408 | 0.039 | 1.59887 | 1.60030 | -0.089 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q | fall_transition | 0.6408 | 0.039 | 0.32798 | 0.32775 | +0.069 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_fall | 0.6408 | 0.039 | 1.49404 | 1.49584 | -0.120 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | fall_transition | 0.6408 | 0.039 | 0.43817 | 0.43788 | +0.066 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | cell_rise | 0.6408 | 0.039 | 1.37247 | 1.37404 | -0.114 | 2.93 | 56.35 |
| ss_0p81V_m40C | sg13g2_dfrbp_2 | CLK.rising_edge.any | Q_N | rise_transition | 0.6408 | 0.039 | 0.40750 | 0.40684 | +0.161 | 2.93 | 56.35 |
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
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.001 | 1.43686 | 1.43675 | +0.007 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.001 | 0.07177 | 0.07070 | +1.508 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.001 | 1.19849 | 1.19806 | +0.036 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.001 | 0.06880 | 0.06790 | +1.323 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.001 | 1.19242 | 1.19274 | -0.027 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.001 | 0.12210 | 0.12095 | +0.949 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.001 | 0.98330 | 0.98298 | +0.033 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.001 | 0.10181 | 0.10006 | +1.743 | 1.26 | 24.07 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0186 | 0.039 | 1.87935 | 1.87924 | +0.006 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0186 | 0.039 | 0.65158 | 0.65117 | +0.064 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0186 | 0.039 | 1.62007 | 1.61924 | +0.051 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0186 | 0.039 | 0.60003 | 0.59942 | +0.103 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0186 | 0.039 | 1.71427 | 1.71430 | -0.002 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0186 | 0.039 | 0.63380 | 0.63310 | +0.110 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0186 | 0.039 | 1.48158 | 1.48076 | +0.055 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0186 | 0.039 | 0.66598 | 0.66437 | +0.242 | 3.14 | 62.99 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.0966 | 0.00663 | 1.55456 | 1.55513 | -0.037 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.0966 | 0.00663 | 0.15078 | 0.15010 | +0.456 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.0966 | 0.00663 | 1.31643 | 1.31651 | -0.006 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.0966 | 0.00663 | 0.14399 | 0.14327 | +0.503 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.0966 | 0.00663 | 1.35941 | 1.36013 | -0.053 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.0966 | 0.00663 | 0.21787 | 0.21738 | +0.228 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.0966 | 0.00663 | 1.13398 | 1.13410 | -0.011 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.0966 | 0.00663 | 0.19273 | 0.19227 | +0.238 | 3.22 | 48.36 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.001 | 1.82367 | 1.82429 | -0.034 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.001 | 0.07196 | 0.07071 | +1.766 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.001 | 1.57977 | 1.58076 | -0.063 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.001 | 0.06878 | 0.06790 | +1.289 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.001 | 1.57928 | 1.58018 | -0.057 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.001 | 0.12237 | 0.12113 | +1.027 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.001 | 1.36449 | 1.36561 | -0.082 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.001 | 0.10189 | 0.10013 | +1.762 | 1.30 | 30.58 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_rise | 0.6408 | 0.039 | 2.26567 | 2.26671 | -0.046 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | rise_transition | 0.6408 | 0.039 | 0.65154 | 0.65117 | +0.056 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | cell_fall | 0.6408 | 0.039 | 2.00134 | 2.00184 | -0.025 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q | fall_transition | 0.6408 | 0.039 | 0.59979 | 0.59942 | +0.063 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_fall | 0.6408 | 0.039 | 2.10060 | 2.10177 | -0.056 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | fall_transition | 0.6408 | 0.039 | 0.63380 | 0.63310 | +0.110 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | cell_rise | 0.6408 | 0.039 | 1.86261 | 1.86335 | -0.040 | 2.70 | 83.48 |
| ss_0p81V_m40C | sg13g2_sdfbbp_1 | CLK.rising_edge.nSCE | Q_N | rise_transition | 0.6408 | 0.039 | 0.66518 | 0.66437 | +0.121 | 2.70 | 83.48 |
