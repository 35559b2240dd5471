# osprey-latch

Liberty and SDF models of IHP SG13G2 state-holding cells -- latches, integrated
clock gates, scan flops -- at low-voltage corners, characterised with ngspice
from the kit's own transistor netlists and models.

Cells: `sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfrbp_1
sg13g2_sdfbbp_1 sg13g2_dfrbp_2`, plus a small combinational set
(`inv_1 buf_1 nand2_1 nor2_1 and2_1 or2_1 xor2_1 xnor2_1 a21oi_1 o21ai_1`) so
real designs map onto the same corners.  Default corners (corner file
`osprey_latch/corners.toml`): `ff_0p99V_125C` (fast), `tt_0p90V_25C` (typ),
`ss_0p81V_m40C` (slow) -- at these supplies cold is slow and hot is fast
(`reports/corners.md`).

## Two commands on a fresh machine

Needs the machine's ngspice 45, OpenSTA (`sta`), Yosys and Icarus on PATH,
`PDK_ROOT` naming the folder that holds `ihp-sg13g2`, Python 3.11 and PyPI.

```sh
make all     # installs into .venv, characterises the default cells at the default corners, writes one Liberty per corner
make test    # installs into .venv, builds the gate's sample with its progress shown (osprey-latch gate-build), then runs the tests (CI: .ci/run calls exactly this)
```

`.ci/run` prints the list of unmet figures, runs `apt-get update` and
installs the Debian packages the project uses where missing (make, git,
ca-certificates, python3, python3.11 with venv, and the shared libraries of the
tools installed outside Debian: tcl8.6/libtcl8.6, zlib1g, libreadline8t64,
libtinfo6, libgomp1, libffi8, libexpat1, libpython3.13, libstdc++6,
libgcc-s1).  It checks ngspice 45, OpenSTA 3.1, Yosys 0.69, Icarus 13, make,
Python 3.11 with venv and `PDK_ROOT/ihp-sg13g2`, runs `make test` with `HOME`
an empty temporary folder, and prints the list again at its end, pass or
fail.  `.ci/run --setup` stops before `make test`.  Running pytest directly
needs `PDK=ihp-sg13g2` (or `PDK` unset).

`make test` is also the CI gate (`osprey_latch/gate.py`,
`tests/test_gate.py`): from a clean clone with nothing cached it characterises
a fixed sample (`dlhq_1`, `dfrbp_2`, `lgcp_1` and the combinational cells the
counter and the timed paths need) at `tt_0p90V_25C` (the project's grids) and
`typ_1p20V_25C` (the shipped 7x7 / 4x4 grids, to compare with the kit's
tables), writes their Liberty and the planted-fault suite's three-corner SDF
afresh, and asserts: OpenSTA and Yosys read every library with no warning,
the counter maps onto `dfrbp_2`, median <= 25 % per arc and check type against
the shipped tables, worst <= 5 % against direct off-grid ngspice runs
(delays, transitions), <= 10 % on whole timed paths, one long mixed chain
(`dfrbp_2` -> 20 gates, fanout 1-3 -> `dlhq_1` D) within 3 % of one ngspice
netlist at `tt_0p90V_25C`, every planted fault caught; the counter's (fast:typ:slow) SDF is written and audited on
libraries CI builds (the gate's `tt_0p90V_25C` library and the counter's
cells at `ff_0p99V_125C` / `ss_0p81V_m40C` on 2x2 delay and 2x2 / 2 check
grids with the charge capacitance, `osprey_latch/gate_counter.py`); the
gate's two libraries equal committed reference libraries entry by entry
within stated tolerances (`tests/test_reference_libraries.py`); the project's design
(`tests/cases/sensor_front.v`, 55 instances: clock gate, scan chain, latch
stages, a tied reset) is mapped onto libraries of its cells at the three
default corners (`osprey_latch/gate_design.py`: 2x2 delay grids, one-point
timing checks), its SDF written from its SDC, audited with its held pins and a
fixed sample of its values compared with OpenSTA at every corner; and the
spec, the list of unmet figures and every gate's just-inside / just-past
cases.

CI time on 2 cores from a fresh clone, `HOME` empty: **19.5 min** (`taskset -c 0,1 .ci/run`
in a new folder, nothing else running here, AMD EPYC (8 vCPUs under KVM),
2026-12-17, commit 24a0ac7; pip's downloads into the empty `HOME` included;
714 passed, 2 xfailed), the slowest of three runs of the same build work: on
7392abb, which changed only documents and a docstring, 17.7 min (gate-build
914 s, 1749 CPU-s for the same 10897 runs), and on 7eade6f (cost-report's
text and documents since) 17.3 min (gate-build 901 s, 1721 CPU-s).  That line is a figure read by
`osprey_latch/figures.py` twice: against the specification's 60 minutes on 2
cores (`ci-time`) and against the project's 20 minutes (`ci-time-target`,
issue 32); it meets both, by 0.5 min on the second, and this host's speed
varies from run to run.  Of it, `gate-build` took 1017 s: 14130 ngspice decks
asked, 10897 run, 1943 CPU-s in the workers, the pool 97 % busy; by purpose
the timing-check searches 60 % of the CPU, pin capacitance 19 %, delay tables
18 %, the charge capacitance 2.5 % (`build/gate/cost.json`, summarised in
`reports/cost.md`); pytest 116 s.  On the same machine the first commit of the
cost work (e93bd0a) took 25.5 min (gate-build 1328 s) and the one after it
(c645a88) 22.2 min (gate-build 1155 s).  Before the cost work (201f52a) CI
took 83.8 min on a Xeon @ 2.60GHz (gate-build 4840 s for 28292 runs, most of
them the stage-matched pin capacitances of the counter's and `sensor_front`'s
cells at the fast and slow corners); a gate-build of 201f52a's sample on this
machine (4 workers, other work beside it) took 614 s for the gate's two
corners alone and 325 s more for the counter's capacitances at ff and ss.
A run of the main job on the other cores slows CI's ngspice a lot (eightfold
measured on the Xeon host): time CI on an otherwise idle machine.

`make all` leaves `build/lib/osprey_latch_<corner>.lib` for each default corner.
It is the long job (every cell, every arc, every timing check, three corners).
Cells and corners build side by side (`LIB_JOBS=4` cell builds at once, each
with a pool of `OSPREY_JOBS` workers, default every core): 28.5 min on 8 cores
for every timing check of the three corners afresh (the delay tables of the
state-holding cells had been partly remade by an interrupted run); remaking
every state-holding cell's delay tables alone then took 9 min, 2026-12-16;
with every run bounded by its count of time points, the whole main job from
an empty cache took 39.2 min on 6 cores (`taskset -c 2-7 make all`,
2026-12-16), its libraries equal to the earlier ones (the `dlhq_1` sample
fragment identical); the run cache (`build/cache/spice`) makes a second run
cheap.

## The specification, the figures not yet met, releases

- **`CATALOGUE.toml`** holds every numbered item of the osprey-latch
  specification in the project's words, each with its proof (CI test node ids;
  a committed file and the line in it that shows the item) or the rows of
  `UNMET.toml` that stand for what is not yet built or met; every row is
  named by exactly one item.  `osprey-latch spec-report` writes
  `reports/specification.md` (item, status, proof or rows; the count of items
  not yet met and of their rows).  `tests/test_catalogue.py` fails when an
  item has neither proof nor row, when a named test or line does not exist,
  when a row is not listed or no item names it, and, where the specification
  is at hand (`shared/specification.md` beside the checkout, or
  `OSPREY_SPECIFICATION`), when the item numbers differ from its own.
- **`UNMET.toml`** is the one list of figures not yet met: every figure a
  report (or the README's CI time) states against a bar and misses, and every
  item of the specification not yet built (the second ring's cells, the
  enable-flop answer, the hot corner, the extrapolation flag in the run log,
  the reports and the summary line, time borrowing, the extracted-netlist
  median, model playback), each with its bar, the value measured now, where it
  is shown and the command that re-measures it.  `.ci/run` prints it at its
  start and at its end, also when it is empty; `python3 -m osprey_latch.unmet`
  prints it anywhere (standard library only).  `tests/test_unmet.py` reads
  every committed report again (`osprey_latch/figures.py`, corners and chain
  models included) and fails when a listed figure is met (remove the row),
  when a reported figure misses its bar and is not listed (add a row), when a
  listed value differs from its report, or when a row's `measured` text does
  not write its values.  A CI test that asserts a listed figure carries that
  row's mark (`tests/unmet.py`, the only expected-failure mark in the tests):
  it fails the run the moment it passes, and it compares the row's values
  with what it measures first.  Nothing else is skipped; a missing tool fails
  naming it.
- **`osprey_latch/spec.py`** holds the bars (the specification's 25 % / 10 %
  median against the shipped tables, 5 % off-grid, 10 % paths, 60 min CI on
  2 cores, and the project's own), where a timing check counts as near zero
  with the measured reason of its absolute bound, and the SDC the Tcl scripts
  use; every report and gate imports them from there.  `tests/test_spec.py`
  compares them with the specification: the bars with its items' text (where
  it is at hand); each corner's process section, VDD and temperature against
  its name and (shipped corners) the shipped `operating_conditions`;
  thresholds and `slew_derate_from_library` against every shipped header;
  `max_transition` / `max_capacitance` per pin of the libraries CI writes
  against the kit's per-pin values; the SDC of every Tcl script; and each
  corner's wire RC pairing (`rc = "none"` in the corner file: no corner
  carries wire RC yet).
- **`make release`** prints the list and refuses unless three checks pass,
  saying which refused and why (`osprey_latch/release.py`): the list is empty;
  the figures check (the reports' figures agree with the list); the catalogue
  check (every item proved or listed).  An emptied list alone does not
  release: the reports still mark their misses.  With all three passing it
  tags `v<version>` (pyproject.toml).
- **Kit**: the project characterises `ihp-sg13g2` only.  The Makefile states
  `PDK := ihp-sg13g2` (a shell may name another kit for other tools); `PDK=<another kit>` given to make or to `osprey-latch`, or a
  `PDK_ROOT` without `ihp-sg13g2`, is refused before anything runs
  (`tests/test_nokit.py`).

## Reports and the commands that make them

Every committed report is made by one command (`.venv/bin/osprey-latch <command>`):

| report | command | what it shows |
|---|---|---|
| `reports/foundation.md` | `osprey-latch foundation-report` | kit, corners, header facts, cache, concurrency, ramp slews |
| `reports/step_study.md` | `osprey-latch step-study` | transient settings vs a 1 ps-step reference; cheaper settings measured against the same references |
| `reports/shipped_typ_1p20V_25C.md` (+ PNG) | `osprey-latch compare-shipped --corners typ_1p20V_25C` | delay/transition/capacitance vs the kit's tables; speed |
| `reports/constraints_typ_1p20V_25C.md` (+ PNG) | `osprey-latch compare-constraints` | setup/hold/recovery/removal/mpw vs the kit's tables; pushout and step studies; speed |
| `reports/liberty.md` | `make lib-check` | OpenSTA/Yosys read the written libraries; mapping; round trip |
| `reports/corners.md` | `osprey-latch corner-temperature` | temperature inversion at low supply; default corner temperatures |
| `reports/validation_<corner>.md` (+ PNG) | `osprey-latch validate --corners <corner>` | written Liberty (via OpenSTA) vs direct ngspice runs off the grid: delays, transitions, timing checks (searched directly); whole paths |
| `reports/grid_study.md` | `osprey-latch grid-study` | the shipped 7x7 grid vs the refined grid at the same off-grid points |
| `reports/check_grid_study.md` (+ PNG) | `osprey-latch check-grid-study` | the shipped 4x4 constraint grid vs a 6x6 one at the same off-grid points |
| `reports/check_grid_study_refined_dense.md` (+ PNG) | `osprey-latch check-grid-study --cells sg13g2_sdfbbp_1,sg13g2_slgcp_1 --corners ss_0p81V_m40C --coarse refined --fine dense` | the product's 6x6 check grid vs an 8x8 study grid (later slew intervals halved) at the validation's off-grid points: where the off-grid check misses come from |
| `reports/sdf_audit.md`, `samples/counter4.{v,sdf}` | `osprey-latch sdf-report` | SDF triplets, audit, OpenSTA annotation, Icarus min/typ/max |
| `reports/user_design.md`, `samples/sensor_front.{v,sdf}` | `osprey-latch design-report` (after `make all`) | the project's design: SDF from its SDC, held pins, audit per kind, SDF against OpenSTA at every corner, a wrong-corner library refused |
| `reports/faults.md` | `osprey-latch faults` | planted faults and the checks that catch them |
| `reports/paths.md` | `osprey-latch paths-report` (after `make all`) | long mixed chains (18-25 gates, fanout 1-3, launched and captured by flops / latches) as one ngspice netlist against OpenSTA from the written Liberty, every default corner; the single-stage study of the shape and load effects, and each stage's error with the charge capacitance (before) and the written one (after) |
| `reports/chain_models.md` | `osprey-latch chain-model-study` (after `make all`) | a study: the candidate stage models tried before the choice (ramp / active driver in; capacitor / receivers out; effective pin capacitance; equivalent slew) and the chosen one (`ramp-written`), predicting a 12-gate chain at every default corner |
| `reports/gates.md` | `osprey-latch gates-report` | every gate, its bar, where CI asserts it, its cases just inside and just past its limit; per check over several items, its one-item cases (the gates' own and the tests marked `one_item`); the list of unmet figures |
| `reports/cost.md` | `osprey-latch cost-report --cpus 0-3` | the cost of a library: runs, CPU seconds and pool use by purpose, per table value; INV+DFF before and after; one cell of each class; the default library at one corner; the CI gate |
| `reports/specification.md` | `osprey-latch spec-report` | every item of the specification, its status, its proof or its rows of the list |

## Pin capacitance as a load; long chains against SPICE

Every table is measured with a linear ramp into a capacitor.  A real gate
input is neither: it draws only part of its charge before its driver's output
reaches 50 % (a driver loaded by real inputs is 3-12 % faster: the load
effect), and its own switching couples back onto its input and slows the
tail (a receiver driven by a real waveform is 2-28 % slower than by a ramp of
equal slew: the shape effect).  The single-stage study in `reports/paths.md`
measures both at every default corner.  The capacitance written before this
model, the charge a pin takes over a whole edge, counted all of the first
and none of the second: the long chains came out up to +3 % late at ff and
up to 3 % early at ss.  `reports/chain_models.md` measures the candidate
models tried before the choice (driver-shaped inputs, receivers as loads,
effective capacitance, equivalent slew).

**The model** (`osprey_latch/measure/pincap.py`): NLDM tables as before, and
a pin capacitance defined as the load that makes OpenSTA's sum of table
delays equal the transistor-level one.  An edge of a pin that starts a delay
arc is *stage-matched*: the capacitor C at which the driver's table delay at
C plus the cell's own table delay (through the pin's first arc, measured as
the tables are, state set-up included) at the slew the driver gives into C
equals the real driver-to-output delay with the real pin.  An edge that
starts no arc (a flop's D, scan and enable pins, a clock's inactive edge) is
*arrival-matched*: the driver's delay to the real pin's 50 % point.  The
value written is the mean over a fixed population, fanout 1 and 4 on both
sides: drivers `inv_1`, `nand2_1`, `nor2_1`, `buf_1` from the corner's
fanout-1 and fanout-4 slews, the cell's output on one and four reference
loads (3.529 fF).  The shape effect is thus booked as driver delay, where
NLDM can hold it, per corner (the drift from ff to ss goes with it).  Roots
by Brent's method on cubic splines of the driver's curve (delay and slew into
21 capacitors, 0.5-16 fF, both edges in one deck per driver and input slew,
shared by every cell of the corner) and of the arc's delay against slew (17 slews, both
output loads in one deck per slew).  Each spline is checked where
interpolation errs most: the spline through every other point (11 and 9) is
compared at the midpoints with the direct runs there, and a root is accepted
when that error -- driver delay, arc delay, and the driver's slew error
through the arc's slope -- is within 0.2 % of the real delay; the root itself
is taken on the spline through all points.  A root whose bound is larger is
confirmed by direct runs (driver into its capacitor, the arc at the slew it
gives) within 0.2 %, else Newton steps, at most 3, else an error naming cell,
pin, edge and driver.  The four members of one driver (two input slews,
two output loads) share one arrival deck (one driver and cell pair each, the
cell idle); a
stage-matched member keeps a deck of its own, because two cell instances in
one deck start their floating internal nodes wherever the operating point
leaves them (measured: a pair of `dfrbp_2` behind `nand2_1` drivers moved
RESET_B -> Q by 2.1 ps, 0.6 %, against one pair alone).  Before issue 32 every
root was confirmed by two direct runs and every driver point had a deck of its
own: the written values agree within 0.5 % (`tests/test_reference_libraries.py`).
No range is written: OpenSTA takes a
`*_capacitance_range`'s maximum for late analysis, which put every chain 2-4 %
late (measured).  The charge capacitance stays in the results
(`charge_capacitance`) and in the shipped comparison, for the record.
`tests/test_pincap.py` finds the `inv_1` member again for `nand2_1` A and
`dfrbp_2` D with decks written for that test (`tests/cases/pincap_*.sp.j2`).

**OpenSTA setting** (`osprey_latch/tcl/path_arrival.tcl`): side inputs tied
by `set_case_analysis` also have their pins disabled for timing.  OpenSTA
3.1's delay calculator merges the slew of an arc whose input pin is a
constant into the output's slew (fixed upstream after 3.1, OpenSTA pull
request 401): an `o21ai_1` timed from B1 took the 0.342 ns slew of its dead
A1 arc instead of 0.153 ns.  A slew still merges over the conditional arcs
of a multi-state pin (`xor2`, `xnor2`, the `o21ai`/`a21oi` B1 arcs): GBA
pessimism that the chains keep.

**Where it stands** (`reports/paths.md`, 2026-12-17).  Every chain is within
the 3 % bar at every corner: worst 0.67 % at ff (was 3.14 % with the charge
capacitance), 0.86 % at tt (2.14 %), 1.47 % at ss (2.72 %).  At ss two of
twelve values are more than 1 % early: -1.17 %, against -2.72 % before, so
the slow-corner bar is still missed and stays in `UNMET.toml`.  What is
left is measured, stage by stage: a gate after a slow, heavily loaded net
(an `o21ai_1` or `xor2_1` with fanout 3, 0.44-0.50 ns slews) runs 6-25 %
slower in SPICE than its table says, because one number of slew carries no
waveform tail.  The population's make-up also moves every ss chain by 1-2 %
(all ten combinational cells as drivers: -1.3 to -1.9 %; fanout-16 input
slews added: -2.1 to -2.4 %), so it stays at the slews and drivers of
ordinary logic.  In the single-stage study the stage errors go from
-3.9..+4.7 % (charge capacitance) to -0.6..+4.8 %: -0.6..+3.0 % but for one
pair, `nor2_1` B rising into `inv_1` (+3.4 / +4.7 / +4.8 % at ff / tt / ss),
whose slow pull-up is the weakest driver the population meets.  The short paths of
`reports/validation_*.md` are within 1.21 % (the clock gate driving a flop's
clock pin: within 0.44 %).  Off-grid delays and transitions are unchanged
(the tables are).

Paths start every flop and latch from a defined state: Q is given as `.ic`,
and a capturing `sdfrbp_1` gets a power-on reset, which is a constant 1 for
OpenSTA.  At `ss_0p81V_m40C` its operating point did not converge without the
reset.

## Building Liberty

`make lib CORNER=tt_0p90V_25C` characterises each cell that needs it into
`build/results/<corner>/<cell>.json`, writes one fragment per cell,
`build/lib/<corner>/<cell>.lib`, and merges them (parsed, not pasted) into
`build/lib/osprey_latch_<corner>.lib`.  A results file depends on its cell
description and on the measuring code; a fragment on its results and the
writer; only what changed is rebuilt, and unchanged decks are cache hits.
`make libs` does every default corner.  OpenSTA check:
`OSPREY_LIBS=<lib> sta -no_init -exit tcl/read_liberty.tcl`.

## SDF and gate-level simulation

`osprey-latch write-sdf --netlist N.v --sdc N.sdc --out X.sdf` asks OpenSTA
for every instance's delays and checks at the fast, typ and slow corners and
merges them into `(fast:typ:slow)` triplets.  `osprey-latch sdf-audit --sdf
X.sdf --netlist N.v --sdc N.sdc` counts every IOPATH and check against the
Liberty arcs, reads the SDF back in OpenSTA and recomputes every check value
from the tables.  Both take the corner slots' libraries as `--lib-dir` or
`--lib ROLE=PATH` (default: `build/lib`, made by `make all`).

- **The design's constraints.**  `--sdc` is read at every corner: clocks
  (an ideal clock's `set_clock_transition` is the slew its arcs and the clock
  side of its checks are timed with), `set_input_transition` or
  `set_driving_cell`, `set_load`, `set_case_analysis`.  `--spef PATH` (every
  corner) or `--spef ROLE=PATH` for each of fast, typ and slow adds the
  parasitics and the SDF's `INTERCONNECT` delays.  Without `--sdc` every
  input, the clock included, is driven by `sg13g2_buf_1/X` and every output
  loaded with `sg13g2_buf_1/A` (`--driver`, `--load`), and no clock is
  defined: the SDF header and the log say so.  An SDF is only as true as the
  slews and loads it was computed at, so give the design's SDC.
- **Pins that cannot switch.**  A pin OpenSTA holds constant -- tied in the
  netlist (`1'b1` on a reset Yosys left unused), or by `set_case_analysis`
  (scan enable at 0), or through logic from either -- gets no IOPATH, check
  or WIDTH that needs it to switch, nor any entry whose `COND` the held pins
  make false (`COND SCE == 1'b1` with SCE at 0).  `sdf-audit` expects exactly
  that, counts the held entries apart per kind, and OpenSTA's list of
  unannotated arcs must be exactly the held ones.  It lists every mismatch
  (the first 200 of a kind, then how many more).
- **Every library against its slot.**  Before anything is written, each
  library's `nom_voltage`, `nom_temperature`, `operating_conditions`, `VDD`
  `voltage_map` and the corner and process section its header comment names
  are compared with the corner of the slot it is given for; a library given
  for the wrong corner is one clear error naming the file and what differs.
- **Proved against OpenSTA.**  `osprey-latch design-report` maps the
  project's design (`tests/cases/sensor_front.v`: a clock gate gating a bank
  of reset flops, a positive and a negative latch stage, a scan chain, resets
  tied off; its SDC beside it) onto the typ library, writes its SDF from the
  SDC, audits it, and compares every SDF value with what OpenSTA reports
  (`report_dcalc` in one multi-corner session, `define_corners`) for the same
  instance, arc and corner -> `reports/user_design.md`.  CI does the same on
  a fixed sample of instances with the CI libraries of the design's cells.

`osprey-latch verilog-models` generates the cells' simulation models from the
project's cell descriptions.  `osprey-latch sim` / `check-timescale` refuse
cell models whose time unit is not the SDF TIMESCALE (Icarus ignores
TIMESCALE and would scale by 1000) and any module whose precision is coarser
than the SDF's resolution.  Icarus ignores `COND` IOPATHs; every pin pair
whose arcs are all conditional also gets an unconditional arc holding the
worst of the measured states, which Icarus uses.

## What is where

| stage | where |
|---|---|
| kit paths, cell list, model files in the cache key | `osprey_latch/kit.py` |
| corner file (process section, VDD, temperature, role) | `osprey_latch/corners.toml`, `osprey_latch/corners.py` |
| Liberty header facts (units, thresholds, grids) read from the shipped libraries | `osprey_latch/header.py` |
| cell descriptions (pins, roles, function, arcs, checks, side inputs held) | `osprey_latch/cells/*.toml`, `osprey_latch/cells.py` |
| deck templates | `osprey_latch/decks/*.sp.j2` |
| ngspice run, cache, joblib pool; shared-library runner | `osprey_latch/spice.py`, `osprey_latch/steps.py`; `osprey_latch/ngshared.py`, `osprey_latch/circuit.py` |
| delay / transition, pin capacitance (as a load; the charge one for comparison), timing checks, root search | `osprey_latch/measure/` |
| Liberty writer (model, Jinja2 templates, merge, checks) | `osprey_latch/liberty/`, `tcl/read_liberty.tcl` |
| SDF writer, audit, Icarus, timescale rules | `osprey_latch/sdf/`, `osprey_latch/tcl/` |
| Verilog simulation models | `osprey_latch/verilog/` |
| comparisons: shipped tables, direct runs, OpenSTA queries, paths, long chains (`chains.py`), the single-stage study (`stage_effects.py`), the chain model study (`chain_models.py`, its decks through `decks/study.sp.j2`) | `osprey_latch/compare/` |
| sub-commands | `osprey_latch/commands/` |
| reports (committed, short) and samples | `reports/`, `samples/` |
| the list of figures not yet met; the bars and SDC; report figures read back | `UNMET.toml`, `osprey_latch/unmet.py`; `osprey_latch/spec.py`; `osprey_latch/figures.py` |
| every gate as a pure function, its just-inside / just-past cases | `osprey_latch/gates.py` (`tests/test_gates.py`, `reports/gates.md`) |
| tests: decks, netlists, designs and inputs written for the tests / files taken from elsewhere (origin of each in its README) / the external tools a test needs | `tests/cases/` / `tests/fixtures/` / `tests/tools.py` |

Results go to `build/` (not committed): `build/results/<corner>/<cell>.json`,
`build/lib/`, the run cache `build/cache/spice/`, failed decks `build/failed/`.

## How a number is made

- ngspice runs with a copy of the kit's `.spiceinit` plus `set num_threads=1`,
  `PDK_ROOT` and `PDK=ihp-sg13g2`; the deck sets `.lib cornerMOSlv.lib
  <section>`, `.include sg13g2_stdcell.spice` and `.temp` explicitly.  Input
  ramps are linear with their 20-80 % time equal to the grid slew; delays at
  50 %, slews 20-80 % (all from the shipped header).
- Each worker process keeps one `libngspice.so` (`osprey_latch/ngshared.py`)
  and parses each circuit once: a deck that is the same circuit as one parsed
  before (only its input waveforms, constant inputs, loads, `.tran` and `.meas`
  differ) runs as `alter`s, its own `tran` and its `meas` commands.  That saves
  the ~0.3 s of model parsing and set-up of every `ngspice -b` run: the
  `sg13g2_sdfbbp_1` checks took 1837 s of CPU as separate processes and 1352 s
  this way (same 1392 decks).  The numbers equal `ngspice -b` runs of the same
  deck (`tests/test_ngshared.py`); any ngspice error, or a deck the splitter
  does not know, runs whole on a fresh `libngspice.so` in a process of its own
  (`python -m osprey_latch.ngrun`), which names a failing deck with ngspice's
  message.  `OSPREY_SHARED=0` runs every deck that way.  Each worker works in
  its own folder, `build/run/<pid>/`, removed when it ends; a worker starting
  removes the folders of processes no longer alive (killed by SIGKILL).
  A worker keeps up to 64 parsed circuits (1-8 MB each, measured) and removes
  the least recently used one past that; the jobs of one pool round that are
  the same circuit go to one worker together (chunks of at most the round's
  jobs / (4 x workers), the largest first), so a circuit is parsed about once
  per round and worker.  Before, 32 circuits were kept and then all dropped:
  on the CI gate's first stage (2 workers) about 27 % of the ngspice time was
  runs costing more than 1.3 times their circuit's median per time point,
  most of them parses (a `nand2_1` table deck: 0.02-0.04 s, the same deck
  after a parse 0.4-1.6 s).
- Every run is bounded by a count, never by seconds: its transient may accept
  at most 3 x (stop / maximum step) + 3000 time points (counted through the
  library's data callback, on both paths); past that it is stopped and is an
  error naming the deck and the count.  Measured on 11431 fresh runs (the CI
  sample, its off-grid and path decks, 1 ps references, all `sdfbbp_1` checks
  at `ss_0p81V_m40C`): 96 to 61968 points, each under 0.34 of its bound
  (`osprey_latch/spice.py`).  No tool has a time-out (an Icarus testbench
  must call `$finish`; Yosys runs with `TMPDIR=/tmp`, where abc does not hang).
- Transient: 100 ps maximum step; delay decks of combinational cells use
  `reltol=1e-5`, `trtol=0.3` (delays within 0.27 % of a 1 ps-step reference),
  state-holding cells (flops, latches, clock gates) `reltol=1e-4`, `trtol=0.3`
  (within 0.15 %, at about 70-80 % of the ngspice time in the sweep); `reports/step_study.md` measures
  both classes and every cheaper setting per class (`reltol=1e-4 trtol=1`
  breaks the 0.5 % bar on `lgcp_1`, every looser setting breaks it on `inv_1`).
  Constraint decks: `reltol=1e-5`, `trtol=1` (their own step study is in the
  constraints report).
- A check probe starts from the state its curve's *state deck* left: the
  clock pulse that loads a flop's starting state (for pulse widths, a latch's
  or clock gate's closing edge) runs once per curve, settles, and every node of
  the cell is read; each probe starts there with every node given as `.ic`.
  Against probes that run the pulse themselves: within 1.1 ps (median 0.01 ps)
  on all 344 `sdfbbp_1` checks, and about 40 % less ngspice time per probe.
  (`.nodeset` instead of `.ic` let the operating point drain nodes no
  transistor drives and moved a setup by 7 ps.)
- A delay deck measures two edges of the related pin; only those two ramp at
  the grid slew (the state-setting edges ramp at the fastest slew, and run
  once per arc in a state deck whose node voltages start every table deck as
  `.ic`: delays within 0.06 % of decks that run them, 35 % less ngspice time), and each
  measured output has its own instance with the other outputs at the smallest
  load (loading Q_N moves CLK->Q by up to 4.6 % on `dfrbp_2`, measured).
- The cache key is the sha256 of the rendered deck, the content of every model
  file the deck pulls in (corner library and its includes, OSDI binaries,
  `.spiceinit`, the cell netlist), `ngspice --version` and the content of
  `libngspice.so` (which runs every deck).  A cache entry that is not a
  complete result (not JSON, no or empty `measures`, a measurement the job
  asks for missing or not a number) is never used: one warning line names its
  file, the deck runs again and its result replaces the entry.
- A failed run raises an error naming the deck (kept in `build/failed/`) and
  ngspice's message; it is never cached and never replaced by a default.
- Pin capacitance (`rise_capacitance` / `fall_capacitance`): the load that
  makes OpenSTA's sum of table delays equal a real stage, mean over a fixed
  population of drivers and loads (`osprey_latch/measure/pincap.py`; the
  section on it above).  The charge over a whole edge is kept as
  `charge_capacitance` in the results (one deck per pin and slew: the three
  slews as three instances of one deck took 75 % more CPU in CI, measured).
  The SDF test cases' own small
  libraries (the counter's at ff / ss, `sensor_front`'s at the three default
  corners, the planted-fault case's) carry the charge capacitance instead
  (`--what charge-capacitance`): they are test inputs of the SDF machinery,
  which compares the SDF with OpenSTA reading those same libraries.
- Timing-check searches: an interior table point starts from its Coons-patch
  seed with three probes, the seed and 0.95 x the resolution either side (a
  root within 1.9 ps is then bracketed in one deck: on `dfrbp_2` at
  `tt_0p90V_25C`, every check, 1018 -> 957 decks for 1409 -> 1414 probes).
  Probing an edge point's seed too, and stepping a pulse width up three steps
  a deck, saved 17 more decks for 75 more probes and 8 % more CPU: not kept.
  Values stay within 3.9 ps of the searches
  before (`spec.NEAR_ZERO_ABS_PS`: the 2 ps resolution plus each search's
  measured transient-step term; `tests/test_reference_libraries.py`).
- Delay grid: the shipped 7x7 grid with its first slew interval cut in 3 and its
  first load interval in 5 geometric steps (9x11); the 7x7 grid misses the 5 %
  off-grid bar at light loads (`reports/grid_study.md`).  Constraint and pulse
  width grids: the shipped 4x4 / 4 with the first slew interval cut in 3
  geometric steps (6x6 / 6), since the 4x4 grid misses the off-grid rule
  inside that interval (`reports/check_grid_study.md`); compared with the
  kit's tables on the shipped 4x4 itself.

## The cost of a library

`osprey-latch cost-report` writes `reports/cost.md`: benchmarks, each a
fresh process on an empty run cache and build folder of its own, with a
stated number of workers (`--workers`, default 4; `--cpus` pins them).  CPU
seconds are those of the whole process tree (its worker pool shut down and
waited for before it exits), runs the ngspice runs made, pool utilisation the
workers' busy seconds over workers x wall time of every round that ran
something.  Every job carries its *purpose* (`delay: tables`, `capacitance:
real stages`, `checks: hold search`, ...), so runs and CPU seconds are shown
by purpose and per table value of the entry type they serve (a table value:
one number of a Liberty table, or one rise / fall capacitance).  Its parts:

- `bench`: the INV+DFF benchmark (`sg13g2_inv_1` + `sg13g2_dfrbp_2`,
  `typ_1p20V_25C`, the product's grids), after (this checkout) and before (the
  code of commit 201f52a, in a git worktree, measured the same way), against
  issue 32's bars (`spec.COST_BENCH_*`: at most 1300 runs and 300 CPU-s, the
  pool at least 90 % busy);
- `classes`: one cell of each class alone at `tt_0p90V_25C`;
- `library`: every default cell at `tt_0p90V_25C` in one characterisation,
  with how each pool round filled the pool;
- `gate`: the CI gate's cost as `osprey-latch gate-build` recorded it
  (`build/gate/cost.json`, cold when the run cache was empty at its start).

The cost figures in `reports/cost.md` are read back by
`osprey_latch/figures.py`; a missed bar stands in `UNMET.toml`.  Where they
stand (`osprey-latch cost-report --cpus 0-3 --gate-cost <CI run's
build/gate/cost.json>`, commit 178e378, 2026-12-17, AMD EPYC 8 vCPUs, 4
workers): INV+DFF 2053 -> 1299 runs (bar 1300: met), 417 -> 379 CPU-s (bar
300: missed, in `UNMET.toml`), the pool 92.0 % busy (bar 90 %: met); the
default library at tt_0p90V_25C 15176 runs for 21484 table values (0.71 a
value: 0.23 for delay tables, 4.1 for timing checks, 18 per pin-capacitance
value), the pool 97.7 % busy; the CI gate (2 workers, the CI run on 7392abb)
10897 runs, 1749 CPU-s, 914 s.  The timing-check searches are most of every figure's CPU.

## Libraries

numpy, scipy, pandas, joblib, jinja2, liberty-parser, matplotlib, pytest: all
served by PyPI here.
ngspice's shared library (`libngspice.so`, found in /usr/local/lib and the
usual system folders, `OSPREY_LIBNGSPICE_DIR` to name another) is loaded with
the standard library's `ctypes`; it is required (every run is counted through it).
