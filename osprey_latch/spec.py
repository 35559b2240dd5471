"""The specification's bars in one place: the bars of the osprey-latch
specification, the project's own bars, where a timing check counts as near
zero (with the measured reason of its absolute bound), the SDC every Tcl
script uses, and where the limits and corner pairings written into a library
come from.

Every report, gate and test takes its bar from here (never a copy);
``tests/test_spec.py`` compares these values with what the specification
states: its numbered items (the bars), the corner file against each corner's
name and the shipped headers' ``operating_conditions``, the header
thresholds and ``slew_derate_from_library``, the shipped per-pin
``max_transition`` / ``max_capacitance``, and the SDC below against the Tcl
scripts.
"""
from __future__ import annotations

# --- the specification's bars (osprey-latch specification, 8 and 9) -------------
# Re-characterised shipped corners against the kit's own tables: median
# |error| per arc type (delay, transition, capacitance) and per check type
# (setup, hold, recovery, removal, min_pulse_width; values not near zero)
# (specification, 8.1).
MEDIAN_PLAIN_PCT = 25.0          # from the kit's plain (schematic) netlists
MEDIAN_EXTRACTED_PCT = 10.0      # from extracted netlists
# The new corners' Liberty (as OpenSTA computes it) against direct ngspice
# runs at off-grid points: worst |error| of delays and transitions, and of
# timing checks whose value is not near zero (near zero: an absolute bound in
# ps with its measured reason, NEAR_ZERO_ABS_PS below) (specification, 8.2).
OFFGRID_WORST_PCT = 5.0
# Whole timed paths (OpenSTA arrival against one transistor-level netlist)
# (specification, 8.3).
PATH_WORST_PCT = 10.0
# Long mixed chains between state elements (the project's bar beside 8.3):
# every chain within 3 % at every corner, and at the slow corner (setup
# sign-off) none more than 1 % optimistic (OpenSTA's arrival early against
# ngspice).
CHAIN_WORST_PCT = 3.0
CHAIN_SLOW_OPTIMISTIC_PCT = 1.0
# CI: `.ci/run` on a fresh clone, 2 cores (specification, 9.7).
CI_MINUTES = 60.0
CI_CORES = 2

# --- the project's own bars -------------------------------------------------------
STEP_DELAY_PCT = 0.5             # a delay within 0.5 % of its 1 ps-step reference
DELAY_SPEED_S = 120.0            # sdfbbp_1 delay tables (shipped 7x7), 4 workers, empty cache
CHECK_SPEED_S = 300.0            # every sdfbbp_1 check, 4 workers, empty cache
CHECK_RUNS_MEDIAN = 10           # ngspice runs per searched table point (median)
# The cost of a library (issue 32; osprey-latch cost-report, reports/cost.md):
# the INV+DFF benchmark (inv_1 + dfrbp_2, typ_1p20V_25C, the product's grids,
# empty cache, 4 workers) and CI on 2 cores from a fresh clone.
COST_BENCH_MAX_RUNS = 1300
COST_BENCH_MAX_CPU_S = 300.0
COST_BENCH_MIN_POOL = 0.90
CI_TARGET_MINUTES = 20.0         # the project's target (the specification's bar is CI_MINUTES)

# --- near zero: where a timing check is compared in ps, not in % ------------------
# Against the kit's shipped tables: a shipped value within 50 ps of zero is
# compared by its absolute difference (a relative error means nothing there).
SHIPPED_NEAR_ZERO_NS = 0.05
# Off the grid (Liberty through OpenSTA against a direct search): the
# absolute bound (ps) on |Liberty - direct| where the value is near zero.
# Measured reason (reports/constraints_typ_1p20V_25C.md, "Runs per point and
# resolution" and "Transient step and the near-zero bound"):
#  - both the table points and the direct points are the passing end of a
#    bracket at most CHECK_RESOLUTION_PS = 2 ps wide above the same
#    criterion's crossing, so the search alone moves their difference by at
#    most 2 ps (not 4: both sit on the same side of their crossing);
#  - the transient step moved a searched value by at most 0.70 ps against a
#    2 ps-step reference, measured to the study's own 0.25 ps resolution:
#    0.95 ps on each of the two values, which need not cancel: 1.9 ps;
#  - OpenSTA's bilinear interpolation inside the grid weights the four table
#    values with non-negative weights summing to 1, so the *measurement*
#    part of a table value's bound carries over unchanged to the interpolated
#    value.
# 2 + 2 * (0.70 + 0.25) = 3.9 ps.  That study was made at typ_1p20V_25C; at a
# lower supply the step effect was not measured.
# The bound does NOT cover interpolation error, i.e. how far the true check
# value bows away from the bilinear surface between grid lines.  Measured at
# ss_0p81V_m40C (direct searches at 6 related slews between two grid lines,
# the table's own code): slgcp_1 GATE hold fall bows -21.5 ps below the chord
# at 0.616 ns (interval 0.516-1.263 ns, the value rising 166 -> 450 ps/ns
# across it), its GATE setup fall -9.5 ps; sdfbbp_1 SCE setup rise: the two
# side-input cases swap which one is larger near 1.6 ns, so the kept maximum
# has a kink (27 ps of the +36.8 ps there) on top of -9 ps of bow.  Near zero
# the value crosses zero on a steep slope, so this error is largest exactly
# there.  The table points themselves agree with independent searches to
# 0.53 ps.  Concave bows make the Liberty value the larger one, which for a
# timing check is pessimistic; the report counts the two signs apart.
CHECK_RESOLUTION_PS = 2.0        # the check search's final bracket (measure.constraint.RESOLUTION; a test holds them equal)
CHECK_STEP_DIFF_PS = 0.70
CHECK_STEP_STUDY_RES_PS = 0.25
NEAR_ZERO_ABS_PS = CHECK_RESOLUTION_PS + 2 * (CHECK_STEP_DIFF_PS + CHECK_STEP_STUDY_RES_PS)
# Near zero: |direct| below which OFFGRID_WORST_PCT of it is narrower than
# that bound (3.9 ps / 5 % = 78 ps), and never below the 50 ps used against
# the shipped tables.
NEAR_ZERO_LIMIT_NS = max(SHIPPED_NEAR_ZERO_NS, NEAR_ZERO_ABS_PS * 1e-12 / (OFFGRID_WORST_PCT / 100.0) / 1e-9)

# --- SDC: the one stated set the Tcl scripts use ---------------------------------
# tcl/read_liberty.tcl links a mapped netlist against the written library to
# prove it times (osprey-latch liberty check): a 10 ns clock, 1 ns input and
# output delays; its values are literals in that script (a script run on its own, outside the product).
LIB_CHECK_CLOCK_PERIOD_NS = 10.0
LIB_CHECK_INPUT_DELAY_NS = 1.0
LIB_CHECK_OUTPUT_DELAY_NS = 1.0
# osprey_latch/tcl/path_arrival.tcl (compare.paths): an unconstrained arrival,
# so the clock period only has to exceed every path (1000 ns); the clock
# port's input transition is each of PATH_CLOCK_SLEWS_NS (off the 7x7 grid).
PATH_CLOCK_PERIOD_NS = 1000.0
PATH_CLOCK_SLEWS_NS = (0.2, 0.9)
PATH_OUTPUT_LOAD_PF = 0.02       # the clock_gate_to_flop path's output port
# osprey_latch/tcl/sdf_corner.tcl (write-sdf): primary inputs driven by a
# cell of the same library, primary outputs loaded with a cell's input pin.
SDF_DRIVER = ("sg13g2_buf_1", "X")
SDF_LOAD = ("sg13g2_buf_1", "A")
# No set_timing_derate anywhere: every value is the table's own.
TIMING_DERATE = None

# --- limits written into every library ------------------------------------------
# max_transition on every input pin and max_capacitance on every output pin
# are the largest slew and load of the pin's own table grid; they must equal
# the kit's shipped per-pin values (tests/test_spec.py reads them from the
# shipped libraries; a pin that does not is a row of UNMET.toml).

# --- corner <-> RC pairing -------------------------------------------------------
# Each corner of the corner file names its wire RC corner (key ``rc``).  No
# corner carries wire RC yet: every cell is characterised from the kit's
# plain netlist and no SPEF is read, stated as "none".
RC_NONE = "none"
