# SDF audit: (fast:typ:slow) triplets, annotation, proofs

Made by `osprey-latch sdf-report`.

## Inputs

- design `tests/cases/counter4_areset.v` (top `counter4`) mapped by Yosys onto the typ Liberty -> `samples/counter4.v` (14 instances)
- Liberty (this project's, from its own ngspice runs):
  - fast: `build/lib/osprey_latch_ff_0p99V_125C.lib` (sha256 5eb681d2d9ff), ff_0p99V_125C (mos_ff, 0.99 V, 125 C, fast)
  - typ: `build/lib/osprey_latch_tt_0p90V_25C.lib` (sha256 5b295246a10d), tt_0p90V_25C (mos_tt, 0.9 V, 25 C, typ)
  - slow: `build/lib/osprey_latch_ss_0p81V_m40C.lib` (sha256 2b11ea5d988b), ss_0p81V_m40C (mos_ss, 0.81 V, -40 C, slow)
- SDF: `samples/counter4.sdf`, TIMESCALE 1ns, 3 decimals (resolution 1ps); VOLTAGE 0.99:0.9:0.81, TEMPERATURE 125:25:-40, PROCESS "ff_0p99V_125C:tt_0p90V_25C:ss_0p81V_m40C"
- delay calculation: OpenSTA 3.1.0; triplet MIN = fast corner, OpenSTA min analysis; TYP = typ corner, OpenSTA max analysis; MAX = slow corner, OpenSTA max analysis. Primary inputs driven by sg13g2_buf_1/X, outputs loaded with sg13g2_buf_1/A (both from the same Liberty).

## Audit: every IOPATH and check against the Liberty arcs

Expected = arcs of each instance's cell in the typ Liberty (edge from the arc, COND = `sdf_cond` byte for byte); found = entries in the SDF with exactly that key.

| cell type | instances | kind | expected (Liberty) | held (not expected) | found (SDF) | |
|---|---:|---|---:|---:|---:|---|
| sg13g2_and2_1 | 1 | IOPATH | 2 | 0 | 2 | ok |
| sg13g2_dfrbp_2 | 4 | IOPATH | 16 | 0 | 16 | ok |
| sg13g2_dfrbp_2 | 4 | SETUPHOLD | 8 | 0 | 8 | ok |
| sg13g2_dfrbp_2 | 4 | RECREM | 4 | 0 | 4 | ok |
| sg13g2_dfrbp_2 | 4 | WIDTH | 12 | 0 | 12 | ok |
| sg13g2_inv_1 | 2 | IOPATH | 2 | 0 | 2 | ok |
| sg13g2_nand2_1 | 2 | IOPATH | 4 | 0 | 4 | ok |
| sg13g2_nor2_1 | 1 | IOPATH | 2 | 0 | 2 | ok |
| sg13g2_o21ai_1 | 1 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_xnor2_1 | 1 | IOPATH | 6 | 0 | 6 | ok |
| sg13g2_xor2_1 | 2 | IOPATH | 12 | 0 | 12 | ok |
| **all** | | IOPATH 50/50, SETUPHOLD 8/8, RECREM 4/4, WIDTH 12/12 | 74 | 0 | 74 | |

Missing: 0; extra: 0; other problems: 0.

## OpenSTA read-back (typ Liberty)

`read_sdf`, then `report_annotated_delay -cell` and `report_annotated_check` (setup, hold, recovery, removal, nochange, width, period, max_skew) with `-report_annotated -report_unannotated`:

| OpenSTA report | kind | total | annotated | not annotated |
|---|---|---:|---:|---:|
| report_annotated_delay | cell arcs | 50 | 50 | 0 |
| report_annotated_check | cell setup arcs | 4 | 4 | 0 |
| report_annotated_check | cell hold arcs | 4 | 4 | 0 |
| report_annotated_check | cell recovery arcs | 4 | 4 | 0 |
| report_annotated_check | cell removal arcs | 4 | 4 | 0 |
| report_annotated_check | cell width arcs | 8 | 8 | 0 |

| SDF kind | OpenSTA arcs | annotated | held (not written) | neither |
|---|---:|---:|---:|---:|
| IOPATH | 50 | 50 | 0 | 0 |
| SETUPHOLD | 8 | 8 | 0 | 0 |
| RECREM | 8 | 8 | 0 | 0 |
| WIDTH | 8 | 8 | 0 | 0 |

Unannotated arcs listed: 0; warnings/errors printed: 0.

## Timing-check values, proved by parsing (Icarus ignores checks)

Every SETUPHOLD / RECREM / WIDTH value of every instance at every triplet position recomputed here from that corner's Liberty table (bilinear, numpy) at the instance's OpenSTA slews (constrained pin at the position's analysis, reference pin at the other analysis; WIDTH at the slew of the edge ending the pulse): **108/108 equal** to the SDF's resolution (worst |difference| 0.0005 1ns; half a step is 0.0005). Values per family: hold 24, recovery 12, removal 12, setup 24, width 36.

Examples (_24_):

| check | value | corner | SDF | Liberty at slews | slews (ns) |
|---|---|---|---:|---:|---|
| SETUPHOLD (posedge D) (posedge CLK) | setup | fast | 0.148 | 0.14780 | 0.0245, 0.08 |
| SETUPHOLD (posedge D) (posedge CLK) | hold | fast | -0.036 | -0.03635 | 0.0245, 0.08 |
| SETUPHOLD (posedge D) (posedge CLK) | setup | typ | 0.27 | 0.26966 | 0.0894, 0.1375 |
| SETUPHOLD (posedge D) (posedge CLK) | hold | typ | -0.034 | -0.03358 | 0.0894, 0.1375 |
| SETUPHOLD (posedge D) (posedge CLK) | setup | slow | 0.737 | 0.73718 | 0.1577, 0.2993 |
| SETUPHOLD (posedge D) (posedge CLK) | hold | slow | 0.045 | 0.04545 | 0.1577, 0.2993 |

## Icarus: the documented example

`tests/fixtures/sdf_doc_example/`: `(IOPATH A Y (95:112:148) (88:105:139))` (TIMESCALE 1ps) on the generated `sg13g2_nand2_1` model (`timescale 1ps/1ps), testbench at 1ns/1ps, `iverilog -gspecify -T <mtm>`:

| -T | rise SDF | rise measured (ps) | fall SDF | fall measured (ps) | |
|---|---:|---:|---:|---:|---|
| min | 95 | 95.000 | 88 | 88.000 | equal |
| typ | 112 | 112.000 | 105 | 105.000 | equal |
| max | 148 | 148.000 | 139 | 139.000 | equal |

## Icarus: the counter, `_24_` (sg13g2_dfrbp_2, drives q[0]) (posedge CLK) -> Q

Generated models (`timescale 1ns/1ps), edge-probe testbench, `-gspecify -T <mtm>`; measured from the instance's CLK edge to its Q edge, in ns:

| -T | rise SDF | rise measured | fall SDF | fall measured | |
|---|---:|---:|---:|---:|---|
| min | 0.294 | 0.294 | 0.272 | 0.272 | equal |
| typ | 0.552 | 0.552 | 0.488 | 0.488 | equal |
| max | 1.349 | 1.349 | 1.218 | 1.218 | equal |

Icarus warned it ignores 15 COND IOPATH entries (the conditional arcs of sg13g2_o21ai_1, sg13g2_xnor2_1, sg13g2_xor2_1; Icarus 13 has no COND support, so those model paths keep delay 0 -- the count audit and OpenSTA above are their proof) and 4 TIMINGCHECK blocks.

## Timescale refusals (`osprey-latch check-timescale` / `sim`)

- doc example SDF (TIMESCALE 1ps) with models at `timescale 1ns/1ps: **refused**
  - build/sdf/sim/refuse/models_1ns.v:11: module sg13g2_nand2_1 (cell model) uses time unit 1ns (build/sdf/sim/refuse/models_1ns.v:9) but the SDF TIMESCALE is 1ps: Icarus ignores the SDF TIMESCALE and scales every SDF number by the model's unit, so each delay would come out x1000; generate the models with `timescale 1ps/...
- counter4 SDF with a testbench at `timescale 1ns/1ns: **refused**
  - build/sdf/sim/refuse/tb_1ns_1ns.v:2: module coarse_tb: `timescale 1ns/1ns (build/sdf/sim/refuse/tb_1ns_1ns.v:1) has precision 1ns, coarser than the SDF's resolution 1ps (TIMESCALE 1ns, 3 decimals): delays would be rounded
  - build/sdf/counter4.v:3: module counter4: `timescale 1ns/1ns (build/sdf/sim/refuse/tb_1ns_1ns.v:1) has precision 1ns, coarser than the SDF's resolution 1ps (TIMESCALE 1ns, 3 decimals): delays would be rounded
