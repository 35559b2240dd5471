# Corner temperatures at low supply

Made by `osprey-latch corner-temperature`. Mean of rise and fall delay (ns) of three arcs, at two points of the 7x7 grid (light: slew 0.174 ns / load 0.039 pF; heavy: slew 1.263 ns / load 0.18 pF), at -40, 25 and 125 C. -55 C is outside the models' -40..125 C range: shown as **extrapolated**, never chosen.

## mos_ss, 0.81 V (slow)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 1.3761 | 1.2050 | 0.9891 | 1.4206 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 2.8165 | 2.5089 | 2.0717 | 2.8915 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 1.2570 | 1.1214 | 0.9429 | 1.2909 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 3.4423 | 3.0829 | 2.5581 | 3.5285 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.8405 | 0.7533 | 0.6402 | 0.8628 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 3.0341 | 2.7371 | 2.3002 | 3.1058 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_tt, 0.9 V (typ)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.6608 | 0.6159 | 0.5577 | 0.6732 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 1.4764 | 1.3434 | 1.1678 | 1.5103 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.6155 | 0.5821 | 0.5371 | 0.6246 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 1.7197 | 1.5836 | 1.3991 | 1.7539 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.4249 | 0.4020 | 0.3727 | 0.4313 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 1.5767 | 1.4574 | 1.2850 | 1.6062 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_ff, 0.99 V (fast)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.3991 | 0.3829 | 0.3642 | 0.4040 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 0.8629 | 0.8023 | 0.7464 | 0.8810 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.3713 | 0.3603 | 0.3474 | 0.3747 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 0.9708 | 0.9227 | 0.8752 | 0.9854 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.2655 | 0.2575 | 0.2478 | 0.2679 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.9100 | 0.8600 | 0.8150 | 0.9249 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_tt, 1.2 V (reference)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.3228 | 0.3205 | 0.3197 | 0.3240 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 0.6894 | 0.6650 | 0.6495 | 0.6975 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.3056 | 0.3076 | 0.3112 | 0.3055 | 125 C | -40 C |
| sg13g2_dlhq_1 D->Q | heavy | 0.7918 | 0.7883 | 0.7906 | 0.7941 | -40 C | 25 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.2232 | 0.2236 | 0.2245 | 0.2233 | 125 C | -40 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.7462 | 0.7383 | 0.7388 | 0.7497 | -40 C | 25 C |

Slowest temperature: **-40 C** (4/6 arc-points); fastest: **125 C** (2/6).

## Default corners

Corner file `osprey_latch/corners.toml`, default set ff_0p99V_125C, tt_0p90V_25C, ss_0p81V_m40C.

- slow corner `ss_0p81V_m40C` at -40 C: measurement says the slowest temperature at mos_ss 0.81 V is -40 C — **confirmed**
- fast corner `ff_0p99V_125C` at 125 C: measurement says the fastest temperature at mos_ff 0.99 V is 125 C — **confirmed**
