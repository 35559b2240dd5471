# Corner temperatures at low supply

Made by `osprey-latch corner-temperature`. Mean of rise and fall delay (ns) of three arcs, at two points of the 7x7 grid (light: slew 0.05578 ns / load 0.003529 pF; heavy: slew 0.3294 ns / load 0.0234 pF), at -40, 25 and 125 C. -55 C is outside the models' -40..125 C range: shown as **extrapolated**, never chosen.

## mos_ss, 0.81 V (slow)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 1.0933 | 0.9451 | 0.7608 | 1.1321 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 1.3846 | 1.2184 | 1.0054 | 1.4274 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.7882 | 0.6962 | 0.5766 | 0.8111 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 1.1798 | 1.0575 | 0.8927 | 1.2099 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.3661 | 0.3232 | 0.2700 | 0.3771 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.7608 | 0.6854 | 0.5861 | 0.7794 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_tt, 0.9 V (typ)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.4952 | 0.4572 | 0.4093 | 0.5058 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 0.7049 | 0.6534 | 0.5835 | 0.7185 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.3691 | 0.3469 | 0.3188 | 0.3752 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 0.6137 | 0.5744 | 0.5168 | 0.6237 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.1780 | 0.1667 | 0.1531 | 0.1813 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.4242 | 0.3982 | 0.3592 | 0.4310 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_ff, 0.99 V (fast)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.2849 | 0.2735 | 0.2602 | 0.2885 | -40 C | 125 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 0.4334 | 0.4090 | 0.3812 | 0.4402 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.2178 | 0.2120 | 0.2059 | 0.2196 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | heavy | 0.3725 | 0.3543 | 0.3318 | 0.3775 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.1087 | 0.1051 | 0.1011 | 0.1099 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.2747 | 0.2591 | 0.2384 | 0.2787 | -40 C | 125 C |

Slowest temperature: **-40 C** (6/6 arc-points); fastest: **125 C** (6/6).

## mos_tt, 1.2 V (reference)

| arc | point | -40 C | 25 C | 125 C | -55 C (extrapolated) | slowest | fastest |
|---|---|---:|---:|---:|---:|---|---|
| sg13g2_dfrbp_2 CLK->Q | light | 0.2264 | 0.2263 | 0.2270 | 0.2268 | 125 C | 25 C |
| sg13g2_dfrbp_2 CLK->Q | heavy | 0.3487 | 0.3396 | 0.3316 | 0.3517 | -40 C | 125 C |
| sg13g2_dlhq_1 D->Q | light | 0.1773 | 0.1793 | 0.1827 | 0.1771 | 125 C | -40 C |
| sg13g2_dlhq_1 D->Q | heavy | 0.3043 | 0.3000 | 0.2954 | 0.3056 | -40 C | 125 C |
| sg13g2_lgcp_1 CLK->GCLK | light | 0.0897 | 0.0897 | 0.0902 | 0.0899 | 125 C | 25 C |
| sg13g2_lgcp_1 CLK->GCLK | heavy | 0.2293 | 0.2229 | 0.2145 | 0.2310 | -40 C | 125 C |

Slowest temperature: **125 C** (3/6 arc-points); fastest: **125 C** (3/6).

## Default corners

Corner file `osprey_latch/corners.toml`, default set ff_0p99V_125C, tt_0p90V_25C, ss_0p81V_m40C.

- slow corner `ss_0p81V_m40C` at -40 C: measurement says the slowest temperature at mos_ss 0.81 V is -40 C — **confirmed**
- fast corner `ff_0p99V_125C` at 125 C: measurement says the fastest temperature at mos_ff 0.99 V is 125 C — **confirmed**
