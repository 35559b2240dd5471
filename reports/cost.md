# The cost of a library

Made by `osprey-latch cost-report --parts bench,classes,library,gate --workers 4 --cpus 0-3` at commit 24a0ac7, 2026-12-17, on AMD EPYC, 8 cores.  Every benchmark is a fresh process on an empty run cache and build folder of its own (osprey_latch/cost.py): CPU-s are the user + system seconds of its whole process tree (`wait4`), runs the ngspice runs it made (cache misses; the same deck asked twice runs once), pool utilisation the workers' busy seconds over workers x wall time of every pool round that ran something.  A *table value* is one number written into a Liberty table (a delay, transition, timing-check or pulse-width entry; each rise / fall capacitance of a pin).  Benchmark figures hold on this machine at the time of the run; they are never timed tests.

## INV+DFF benchmark

`sg13g2_inv_1` + `sg13g2_dfrbp_2` at `typ_1p20V_25C`, the product's grids (9x11 delay, 6x6 / 6 checks), delay, capacitance and timing checks, 4 workers, empty cache.  Bars (issue 32): at most 1300 runs and 300 CPU-s with the pool at least 90 % busy.

| code | ngspice runs | CPU-s | wall s | CPU | pool utilisation | table values | runs per value |
|---|---:|---:|---:|---:|---:|---:|---:|
| 201f52a | 2053 | 402 | 112 | 360 % | n/a | 1826 | 1.12 |
| 24a0ac7 | 1299 | 365 | 101 | 360 % | 92.3 % | 1826 | 0.71 |

- runs: 1299 against at most 1300: met
- CPU-s: 365 against at most 300: **missed**
- pool utilisation: 92.3 % against at least 90 %: met

Runs by purpose (after):

| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |
|---|---:|---:|---:|---|---:|
| delay: tables | 297 | 68.9 | 0.232 | delay | 0.188 |
| checks: hold search | 249 | 64.7 | 0.260 | checks | 1.064 |
| checks: setup search | 230 | 52.8 | 0.230 | checks | 0.983 |
| capacitance: real stages | 80 | 36.1 | 0.452 | capacitance | 10.000 |
| checks: removal search | 140 | 32.2 | 0.230 | checks | 0.598 |
| checks: recovery search | 106 | 29.7 | 0.280 | checks | 0.453 |
| checks: mpw search | 81 | 29.6 | 0.366 | checks | 0.346 |
| capacitance: arc slew curves | 51 | 23.2 | 0.455 | capacitance | 6.375 |
| capacitance: real arrivals | 16 | 12.9 | 0.806 | capacitance | 2.000 |
| capacitance: driver curves | 8 | 4.9 | 0.610 | capacitance | 1.000 |
| charge capacitance (results only) | 12 | 1.5 | 0.121 | capacitance | 1.500 |
| checks: state decks | 7 | 1.1 | 0.150 | checks | 0.030 |
| capacitance: confirmations (driver) | 8 | 0.6 | 0.073 | capacitance | 1.000 |
| delay: state decks | 2 | 0.4 | 0.185 | delay | 0.001 |
| capacitance: population slews | 4 | 0.2 | 0.043 | capacitance | 0.500 |
| capacitance: confirmations (arc) | 8 | 0.1 | 0.012 | capacitance | 1.000 |

| entry type | table values | runs | runs per value | CPU-s |
|---|---:|---:|---:|---:|
| capacitance | 8 | 187 | 23.375 | 79.4 |
| checks | 234 | 813 | 3.474 | 210.1 |
| delay | 1584 | 299 | 0.189 | 69.2 |

## One cell of each class

Each alone at `tt_0p90V_25C`, the product's grids, delay, capacitance and timing checks, 4 workers, empty cache.

| class | cell | runs | CPU-s | CPU-s per run | wall s | pool utilisation | table values | runs per value (delay / capacitance / checks) |
|---|---|---:|---:|---:|---:|---:|---:|---|
| combinational | `sg13g2_nand2_1` | 304 | 19 | 0.063 | 6 | 84.3 % | 796 | 0.27 / 22.50 / - |
| flop | `sg13g2_dfrbp_2` | 1292 | 373 | 0.289 | 101 | 93.9 % | 1428 | 0.17 / 22.50 / 4.09 |
| latch | `sg13g2_dlhq_1` | 945 | 124 | 0.131 | 37 | 87.3 % | 946 | 0.25 / 22.00 / 4.39 |
| clock gate | `sg13g2_lgcp_1` | 838 | 111 | 0.132 | 34 | 84.3 % | 556 | 0.25 / 14.75 / 4.36 |
| scan flop | `sg13g2_sdfrbp_1` | 2555 | 1134 | 0.444 | 301 | 95.4 % | 2512 | 0.15 / 15.70 / 4.02 |

## The default library at `tt_0p90V_25C`

Every default cell (17) in one characterisation, 4 workers, empty cache: 15176 runs, 3460 CPU-s, 903 s wall (383 % CPU), pool 97.7 % busy, 21484 table values (0.71 runs per value).

Runs by purpose (after):

| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |
|---|---:|---:|---:|---|---:|
| checks: hold search | 3704 | 1032.9 | 0.279 | checks | 1.691 |
| checks: setup search | 3350 | 855.9 | 0.255 | checks | 1.530 |
| delay: tables | 4498 | 565.0 | 0.126 | delay | 0.234 |
| checks: removal search | 835 | 193.4 | 0.232 | checks | 0.381 |
| capacitance: real stages | 656 | 193.0 | 0.294 | capacitance | 7.455 |
| checks: recovery search | 642 | 172.4 | 0.269 | checks | 0.293 |
| checks: mpw search | 506 | 160.3 | 0.317 | checks | 0.231 |
| capacitance: arc slew curves | 578 | 128.5 | 0.222 | capacitance | 6.568 |
| capacitance: real arrivals | 120 | 105.1 | 0.876 | capacitance | 1.364 |
| charge capacitance (results only) | 132 | 10.8 | 0.082 | capacitance | 1.500 |
| checks: state decks | 37 | 6.9 | 0.188 | checks | 0.017 |
| capacitance: driver curves | 8 | 5.0 | 0.629 | capacitance | 0.091 |
| capacitance: confirmations (arc) | 47 | 3.2 | 0.068 | capacitance | 0.534 |
| delay: state decks | 12 | 1.8 | 0.150 | delay | 0.001 |
| capacitance: confirmations (driver) | 47 | 1.7 | 0.035 | capacitance | 0.534 |
| capacitance: population slews | 4 | 0.2 | 0.046 | capacitance | 0.045 |

| entry type | table values | runs | runs per value | CPU-s |
|---|---:|---:|---:|---:|
| capacitance | 88 | 1592 | 18.091 | 447.5 |
| checks | 2190 | 9074 | 4.143 | 2421.8 |
| delay | 19206 | 4510 | 0.235 | 566.8 |

How the rounds fill the pool (a round: every ready job of every search, run together; the next round waits for its slowest run):

| round | runs | wall s | busy / (workers x wall) |
|---:|---:|---:|---:|
| 1 | 3461 | 49.4 | 94 % |
| 2 | 2408 | 223.9 | 100 % |
| 3 | 792 | 42.8 | 99 % |
| 4 | 259 | 10.2 | 96 % |
| 5 | 258 | 10.3 | 95 % |
| 6 | 204 | 9.7 | 96 % |
| 7 | 185 | 8.2 | 97 % |
| 8 | 167 | 8.0 | 98 % |
| 9 | 140 | 8.0 | 98 % |
| 10 | 118 | 7.5 | 95 % |
| 11 | 134 | 12.0 | 95 % |
| 12 | 163 | 16.2 | 98 % |
| 13 | 242 | 22.7 | 96 % |
| 14 | 257 | 16.0 | 96 % |
| 15 | 249 | 14.1 | 97 % |
| 16 | 247 | 16.0 | 96 % |
| 17 | 273 | 20.0 | 97 % |
| 18 | 320 | 24.5 | 99 % |
| 19 | 363 | 20.5 | 99 % |
| 20 | 447 | 25.6 | 98 % |
| 21 | 480 | 25.3 | 99 % |
| 22 | 362 | 16.3 | 97 % |
| 23 | 448 | 40.1 | 97 % |
| 24 | 466 | 33.8 | 97 % |
| 25 | 468 | 32.0 | 98 % |
| 26 | 344 | 20.1 | 98 % |
| 27 | 399 | 33.6 | 99 % |
| 28 | 418 | 31.8 | 98 % |
| 29 | 316 | 27.5 | 97 % |
| 30 | 227 | 15.9 | 99 % |
| 31 | 194 | 17.9 | 96 % |
| 32 | 75 | 3.9 | 93 % |
| 33 | 70 | 6.9 | 96 % |
| 34 | 40 | 3.9 | 96 % |
| 35 | 48 | 4.5 | 94 % |
| 36 | 21 | 1.1 | 83 % |
| 37 | 55 | 6.9 | 95 % |
| 38 | 17 | 0.9 | 88 % |
| 39 | 30 | 2.9 | 95 % |
| 40 | 7 | 0.4 | 71 % |
| 41 | 3 | 0.2 | 61 % |
| 42 | 1 | 0.4 | 100 % |

Rounds with fewer than four runs per worker (the searches' late rounds): 3, 1 s of wall time, 72 % busy.

## The CI gate

`osprey-latch gate-build` (24a0ac7, 2026-12-17, AMD EPYC, 8 cores, 2 workers, cache empty at the start; read from `/tmp/ci3_gate_cost.json`): 10897 ngspice runs (3233 of the 14130 decks asked were the same deck again or cached), 1943 CPU-s in the workers, 1017 s wall, pool 97.4 % busy.

| entry type | runs | CPU-s |
|---|---:|---:|
| capacitance | 1939 | 418 |
| checks | 4681 | 1165 |
| delay | 4277 | 360 |

| purpose | runs | CPU-s |
|---|---:|---:|
| checks: setup search | 1590 | 373 |
| checks: hold search | 1801 | 355 |
| delay: tables | 4256 | 353 |
| checks: mpw search | 554 | 241 |
| capacitance: real stages | 704 | 187 |
| capacitance: arc slew curves | 680 | 110 |
| checks: removal search | 376 | 87 |
| checks: recovery search | 287 | 86 |
| charge capacitance (results only) | 309 | 48 |
| capacitance: real arrivals | 56 | 48 |
| checks: state decks | 73 | 22 |
| capacitance: driver curves | 16 | 11 |
| capacitance: confirmations (driver) | 83 | 9 |
| delay: state decks | 21 | 7 |
| capacitance: confirmations (arc) | 83 | 5 |
| capacitance: population slews | 8 | 1 |

