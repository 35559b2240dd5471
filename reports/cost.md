# The cost of a library

Made by `osprey-latch cost-report --parts bench,classes,library,gate --workers 4 --cpus 0-3` at commit 178e378, 2026-12-18, on AMD EPYC, 8 cores.  Every benchmark is a fresh process on an empty run cache and build folder of its own (osprey_latch/cost.py): CPU-s are the user + system seconds of its whole process tree (`wait4`), runs the ngspice runs it made (cache misses; the same deck asked twice runs once), pool utilisation the workers' busy seconds over workers x wall time of every pool round that ran something.  A *table value* is one number written into a Liberty table (a delay, transition, timing-check or pulse-width entry; each rise / fall capacitance of a pin).  Benchmark figures hold on this machine at the time of the run; they are never timed tests.

## INV+DFF benchmark

`sg13g2_inv_1` + `sg13g2_dfrbp_2` at `typ_1p20V_25C`, the product's grids (9x11 delay, 6x6 / 6 checks), delay, capacitance and timing checks, 4 workers, empty cache.  Bars (issue 32): at most 1300 runs and 300 CPU-s with the pool at least 90 % busy.

| code | ngspice runs | CPU-s | wall s | CPU | pool utilisation | table values | runs per value |
|---|---:|---:|---:|---:|---:|---:|---:|
| 201f52a | 2053 | 417 | 117 | 358 % | n/a | 1826 | 1.12 |
| 178e378 | 1299 | 379 | 106 | 358 % | 92.0 % | 1826 | 0.71 |

- runs: 1299 against at most 1300: met
- CPU-s: 379 against at most 300: **missed**
- pool utilisation: 92.0 % against at least 90 %: met

Runs by purpose (after):

| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |
|---|---:|---:|---:|---|---:|
| delay: tables | 297 | 70.4 | 0.237 | delay | 0.188 |
| checks: hold search | 249 | 66.4 | 0.267 | checks | 1.064 |
| checks: setup search | 230 | 54.4 | 0.236 | checks | 0.983 |
| capacitance: real stages | 80 | 38.1 | 0.476 | capacitance | 10.000 |
| checks: removal search | 140 | 33.6 | 0.240 | checks | 0.598 |
| checks: mpw search | 81 | 30.9 | 0.381 | checks | 0.346 |
| checks: recovery search | 106 | 30.7 | 0.289 | checks | 0.453 |
| capacitance: arc slew curves | 51 | 25.2 | 0.493 | capacitance | 6.375 |
| capacitance: real arrivals | 16 | 13.8 | 0.863 | capacitance | 2.000 |
| capacitance: driver curves | 8 | 5.4 | 0.669 | capacitance | 1.000 |
| charge capacitance (results only) | 12 | 1.5 | 0.129 | capacitance | 1.500 |
| checks: state decks | 7 | 1.1 | 0.163 | checks | 0.030 |
| capacitance: confirmations (driver) | 8 | 0.6 | 0.080 | capacitance | 1.000 |
| delay: state decks | 2 | 0.4 | 0.203 | delay | 0.001 |
| capacitance: population slews | 4 | 0.2 | 0.044 | capacitance | 0.500 |
| capacitance: confirmations (arc) | 8 | 0.1 | 0.012 | capacitance | 1.000 |

| entry type | table values | runs | runs per value | CPU-s |
|---|---:|---:|---:|---:|
| capacitance | 8 | 187 | 23.375 | 84.9 |
| checks | 234 | 813 | 3.474 | 217.0 |
| delay | 1584 | 299 | 0.189 | 70.8 |

## One cell of each class

Each alone at `tt_0p90V_25C`, the product's grids, delay, capacitance and timing checks, 4 workers, empty cache.

| class | cell | runs | CPU-s | CPU-s per run | wall s | pool utilisation | table values | runs per value (delay / capacitance / checks) |
|---|---|---:|---:|---:|---:|---:|---:|---|
| combinational | `sg13g2_nand2_1` | 304 | 21 | 0.068 | 7 | 84.7 % | 796 | 0.27 / 22.50 / - |
| flop | `sg13g2_dfrbp_2` | 1292 | 401 | 0.311 | 109 | 93.6 % | 1428 | 0.17 / 22.50 / 4.09 |
| latch | `sg13g2_dlhq_1` | 945 | 125 | 0.132 | 37 | 87.2 % | 946 | 0.25 / 22.00 / 4.39 |
| clock gate | `sg13g2_lgcp_1` | 838 | 120 | 0.143 | 37 | 85.4 % | 556 | 0.25 / 14.75 / 4.36 |
| scan flop | `sg13g2_sdfrbp_1` | 2555 | 1135 | 0.444 | 302 | 95.2 % | 2512 | 0.15 / 15.70 / 4.02 |

## The default library at `tt_0p90V_25C`

Every default cell (17) in one characterisation, 4 workers, empty cache: 15176 runs, 3654 CPU-s, 953 s wall (384 % CPU), pool 97.7 % busy, 21484 table values (0.71 runs per value).

Runs by purpose (after):

| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |
|---|---:|---:|---:|---|---:|
| checks: hold search | 3704 | 1050.0 | 0.283 | checks | 1.691 |
| checks: setup search | 3350 | 879.2 | 0.262 | checks | 1.530 |
| delay: tables | 4498 | 615.7 | 0.137 | delay | 0.234 |
| capacitance: real stages | 656 | 216.7 | 0.330 | capacitance | 7.455 |
| checks: removal search | 835 | 201.1 | 0.241 | checks | 0.381 |
| checks: mpw search | 506 | 185.0 | 0.366 | checks | 0.231 |
| checks: recovery search | 642 | 179.1 | 0.279 | checks | 0.293 |
| capacitance: arc slew curves | 578 | 136.4 | 0.236 | capacitance | 6.568 |
| capacitance: real arrivals | 120 | 128.6 | 1.072 | capacitance | 1.364 |
| charge capacitance (results only) | 132 | 12.8 | 0.097 | capacitance | 1.500 |
| checks: state decks | 37 | 7.9 | 0.212 | checks | 0.017 |
| capacitance: driver curves | 8 | 6.5 | 0.813 | capacitance | 0.091 |
| capacitance: confirmations (arc) | 47 | 3.3 | 0.070 | capacitance | 0.534 |
| delay: state decks | 12 | 2.3 | 0.194 | delay | 0.001 |
| capacitance: confirmations (driver) | 47 | 1.7 | 0.036 | capacitance | 0.534 |
| capacitance: population slews | 4 | 0.2 | 0.057 | capacitance | 0.045 |

| entry type | table values | runs | runs per value | CPU-s |
|---|---:|---:|---:|---:|
| capacitance | 88 | 1592 | 18.091 | 506.3 |
| checks | 2190 | 9074 | 4.143 | 2502.2 |
| delay | 19206 | 4510 | 0.235 | 618.1 |

How the rounds fill the pool (a round: every ready job of every search, run together; the next round waits for its slowest run):

| round | runs | wall s | busy / (workers x wall) |
|---:|---:|---:|---:|
| 1 | 3461 | 59.7 | 94 % |
| 2 | 2408 | 249.1 | 99 % |
| 3 | 792 | 45.2 | 99 % |
| 4 | 259 | 10.5 | 96 % |
| 5 | 258 | 11.2 | 96 % |
| 6 | 204 | 10.9 | 96 % |
| 7 | 185 | 9.2 | 97 % |
| 8 | 167 | 8.1 | 96 % |
| 9 | 140 | 9.2 | 97 % |
| 10 | 118 | 7.8 | 95 % |
| 11 | 134 | 12.8 | 95 % |
| 12 | 163 | 17.9 | 98 % |
| 13 | 242 | 23.7 | 97 % |
| 14 | 257 | 17.0 | 95 % |
| 15 | 249 | 13.8 | 96 % |
| 16 | 247 | 15.4 | 96 % |
| 17 | 273 | 19.1 | 98 % |
| 18 | 320 | 23.5 | 99 % |
| 19 | 363 | 20.1 | 99 % |
| 20 | 447 | 26.3 | 98 % |
| 21 | 480 | 25.7 | 98 % |
| 22 | 362 | 16.7 | 96 % |
| 23 | 448 | 39.7 | 97 % |
| 24 | 466 | 33.9 | 96 % |
| 25 | 468 | 31.9 | 98 % |
| 26 | 344 | 19.6 | 99 % |
| 27 | 399 | 35.6 | 99 % |
| 28 | 418 | 32.8 | 98 % |
| 29 | 316 | 27.4 | 99 % |
| 30 | 227 | 16.5 | 98 % |
| 31 | 194 | 18.3 | 99 % |
| 32 | 75 | 3.9 | 94 % |
| 33 | 70 | 6.5 | 96 % |
| 34 | 40 | 4.0 | 96 % |
| 35 | 48 | 4.6 | 94 % |
| 36 | 21 | 1.1 | 82 % |
| 37 | 55 | 7.3 | 88 % |
| 38 | 17 | 0.9 | 89 % |
| 39 | 30 | 3.2 | 95 % |
| 40 | 7 | 0.4 | 70 % |
| 41 | 3 | 0.2 | 61 % |
| 42 | 1 | 0.4 | 99 % |

Rounds with fewer than four runs per worker (the searches' late rounds): 3, 1 s of wall time, 72 % busy.

## The CI gate

`osprey-latch gate-build` (7392abb, 2026-12-17, AMD EPYC, 8 cores, 2 workers, cache empty at the start; its record `build/gate/cost.json`, given as `ci4_gate_cost.json`): 10897 ngspice runs (3233 of the 14130 decks asked were the same deck again or cached), 1749 CPU-s in the workers, 914 s wall, pool 97.5 % busy.

The whole of `.ci/run` (the README's measured figure, `ci-time`): 19.5 min on 2 cores from a fresh clone, against the specification's 60 and the project's 20 minutes.

| entry type | runs | CPU-s |
|---|---:|---:|
| capacitance | 1939 | 381 |
| checks | 4681 | 1054 |
| delay | 4277 | 314 |

| purpose | runs | CPU-s |
|---|---:|---:|
| checks: setup search | 1590 | 337 |
| checks: hold search | 1801 | 324 |
| delay: tables | 4256 | 308 |
| checks: mpw search | 554 | 217 |
| capacitance: real stages | 704 | 168 |
| capacitance: arc slew curves | 680 | 102 |
| checks: removal search | 376 | 79 |
| checks: recovery search | 287 | 78 |
| capacitance: real arrivals | 56 | 47 |
| charge capacitance (results only) | 309 | 39 |
| checks: state decks | 73 | 19 |
| capacitance: driver curves | 16 | 12 |
| capacitance: confirmations (driver) | 83 | 7 |
| delay: state decks | 21 | 6 |
| capacitance: confirmations (arc) | 83 | 5 |
| capacitance: population slews | 8 | 1 |

