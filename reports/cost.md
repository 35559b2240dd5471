# The cost of a library

Made by `osprey-latch cost-report --parts bench --workers 4 --cpus 0-3` at commit 201f52a (with uncommitted changes), 2026-12-17, on AMD EPYC, 8 cores.  Every benchmark is a fresh process on an empty run cache and build folder of its own (osprey_latch/cost.py): CPU-s are the user + system seconds of its whole process tree (`wait4`), runs the ngspice runs it made (cache misses; the same deck asked twice runs once), pool utilisation the workers' busy seconds over workers x wall time of every pool round that ran something.  A *table value* is one number written into a Liberty table (a delay, transition, timing-check or pulse-width entry; each rise / fall capacitance of a pin).  Benchmark figures hold on this machine at the time of the run; they are never timed tests.

## INV+DFF benchmark

`sg13g2_inv_1` + `sg13g2_dfrbp_2` at `typ_1p20V_25C`, the product's grids (9x11 delay, 6x6 / 6 checks), delay, capacitance and timing checks, 4 workers, empty cache.  Bars (issue 32): at most 1300 runs and 300 CPU-s with the pool at least 90 % busy.

| code | ngspice runs | CPU-s | wall s | CPU | pool utilisation | table values | runs per value |
|---|---:|---:|---:|---:|---:|---:|---:|
| 201f52a | 2053 | 525 | 144 | 364 % | n/a | 1826 | 1.12 |
| 201f52a (with uncommitted changes) | 1290 | 469 | 131 | 359 % | 91.6 % | 1826 | 0.71 |

- runs: 1290 against at most 1300: met
- CPU-s: 469 against at most 300: **missed**
- pool utilisation: 91.6 % against at least 90 %: met

Runs by purpose (after):

| purpose | runs | CPU-s | CPU-s per run | serves | runs per value of what it serves |
|---|---:|---:|---:|---|---:|
| checks: hold search | 240 | 87.3 | 0.364 | checks | 1.026 |
| delay: tables | 297 | 87.2 | 0.293 | delay | 0.188 |
| checks: setup search | 221 | 70.7 | 0.320 | checks | 0.944 |
| checks: removal search | 133 | 43.2 | 0.325 | checks | 0.568 |
| capacitance: real stages | 80 | 40.9 | 0.511 | capacitance | 10.000 |
| checks: recovery search | 102 | 40.0 | 0.392 | checks | 0.436 |
| checks: mpw search | 79 | 39.0 | 0.494 | checks | 0.338 |
| capacitance: arc slew curves | 51 | 29.1 | 0.570 | capacitance | 6.375 |
| capacitance: real arrivals | 32 | 12.9 | 0.404 | capacitance | 4.000 |
| capacitance: driver curves | 16 | 4.6 | 0.288 | capacitance | 2.000 |
| charge capacitance (results only) | 12 | 2.2 | 0.184 | capacitance | 1.500 |
| checks: state decks | 7 | 1.7 | 0.236 | checks | 0.030 |
| capacitance: confirmations (driver) | 7 | 0.7 | 0.097 | capacitance | 0.875 |
| delay: state decks | 2 | 0.5 | 0.251 | delay | 0.001 |
| capacitance: population slews | 4 | 0.2 | 0.060 | capacitance | 0.500 |
| capacitance: confirmations (arc) | 7 | 0.1 | 0.015 | capacitance | 0.875 |

| entry type | table values | runs | runs per value | CPU-s |
|---|---:|---:|---:|---:|
| capacitance | 8 | 209 | 26.125 | 90.7 |
| checks | 234 | 782 | 3.342 | 281.8 |
| delay | 1584 | 299 | 0.189 | 87.7 |

