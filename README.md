# osprey-latch

Liberty and SDF models of IHP SG13G2 state-holding cells (latches, integrated
clock gates, scan flops) at low-voltage corners, characterised with ngspice from
the kit's own transistor netlists and models.

Cells: `sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfrbp_1
sg13g2_sdfbbp_1 sg13g2_dfrbp_2`, plus a small combinational set
(`inv_1 buf_1 nand2_1 nor2_1 and2_1 or2_1 xor2_1 xnor2_1 a21oi_1 o21ai_1`) so
real designs map onto the same corners.

## Two commands on a fresh machine

Needs the machine's ngspice 45, `PDK_ROOT` naming the folder that holds
`ihp-sg13g2`, Python 3.11 and PyPI.

```sh
make all     # installs into .venv, then characterises the default cells at the default corners
make test    # installs into .venv, then runs the tests
```

`.ci/run` calls `make test`.

## What is where

| stage | where |
|---|---|
| kit paths, cell list, model files in the cache key | `osprey_latch/kit.py` |
| corner file (process section, VDD, temperature, role) | `osprey_latch/corners.toml`, `osprey_latch/corners.py` |
| Liberty header facts (units, thresholds, grids) read from the shipped libraries | `osprey_latch/header.py` |
| cell descriptions (pins, roles, function, arcs, side inputs held) | `osprey_latch/cells/*.toml`, `osprey_latch/cells.py` |
| deck templates | `osprey_latch/decks/*.sp.j2` |
| ngspice run, cache, joblib pool | `osprey_latch/spice.py`, `osprey_latch/steps.py` |
| delay / transition, capacitance | `osprey_latch/measure/` |
| comparison with the shipped tables | `osprey_latch/compare/` |
| reports (committed, short) | `reports/` |

Results go to `build/` (not committed): `build/results/<corner>/<cell>.json`,
the run cache `build/cache/spice/`, failed decks `build/failed/`.

## Commands

All sub-commands: `.venv/bin/osprey-latch --help`.

| report | command |
|---|---|
| `reports/foundation.md` | `osprey-latch foundation-report` |
| `reports/shipped_typ_1p20V_25C.md` | `osprey-latch compare-shipped --corners typ_1p20V_25C` |

## How a number is made

- Every ngspice run gets its own temporary folder with a copy of the kit's
  `.spiceinit` plus `set num_threads=1`, `PDK_ROOT` and `PDK=ihp-sg13g2`; the
  deck sets `.lib cornerMOSlv.lib <section>`, `.include sg13g2_stdcell.spice`
  and `.temp` explicitly.
- The cache key is the sha256 of the rendered deck, the content of every model
  file the deck pulls in (corner library and its includes, OSDI binaries,
  `.spiceinit`, the cell netlist) and `ngspice --version`.
- A failed run raises an error naming the deck (kept in `build/failed/`) and
  ngspice's message; it is never cached and never replaced by a default.

## Libraries

numpy, scipy, pandas, joblib, jinja2, liberty-parser, matplotlib, pytest: all
served by PyPI here.
