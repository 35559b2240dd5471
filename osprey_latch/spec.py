"""The specification in one place: the mission's bars, the project's own bars
from earlier issues, the SDC every Tcl script uses, and where the limits and
corner pairings written into a library come from.

Every report, gate and test takes its bar from here (never a copy);
``tests/test_spec.py`` compares these values with what the specification
states: the mission's text (the bars), the corner file against each corner's
name and the shipped headers' ``operating_conditions``, the header
thresholds and ``slew_derate_from_library``, the shipped per-pin
``max_transition`` / ``max_capacitance``, and the SDC below against the Tcl
scripts.
"""
from __future__ import annotations

# --- the mission's bars ---------------------------------------------------------
# Re-characterised shipped corners against the kit's own tables: median
# |error| per arc type (delay, transition, capacitance) and per check type
# (setup, hold, recovery, removal, min_pulse_width; values not near zero).
MEDIAN_PLAIN_PCT = 25.0          # from the kit's plain (schematic) netlists
MEDIAN_EXTRACTED_PCT = 10.0      # from extracted netlists (issue 21)
# The new corners' Liberty (as OpenSTA computes it) against direct ngspice
# runs at off-grid points: worst |error| of delays and transitions, and of
# timing checks whose value is not near zero (near zero: an absolute bound in
# ps with its measured reason, compare.checks.NEAR_ZERO_ABS_PS).
OFFGRID_WORST_PCT = 5.0
# Whole timed paths (OpenSTA arrival against one transistor-level netlist).
PATH_WORST_PCT = 10.0
# Long mixed chains between state elements (issue 15): every chain within
# 3 % at every corner, and at the slow corner (setup sign-off) none more than
# 1 % optimistic (OpenSTA's arrival early against ngspice).
CHAIN_WORST_PCT = 3.0
CHAIN_SLOW_OPTIMISTIC_PCT = 1.0
# CI: `.ci/run` on a fresh clone, 2 cores.
CI_MINUTES = 60.0
CI_CORES = 2

# --- the project's own bars (set by earlier issues) ------------------------------
STEP_DELAY_PCT = 0.5             # issue 3: a delay within 0.5 % of its 1 ps-step reference
DELAY_SPEED_S = 120.0            # issue 3: sdfbbp_1 delay tables (shipped 7x7), 4 workers, empty cache
CHECK_SPEED_S = 300.0            # issue 4: every sdfbbp_1 check, 4 workers, empty cache
CHECK_RUNS_MEDIAN = 10           # issue 4: ngspice runs per searched table point (median)

# --- SDC: the one stated set the Tcl scripts use ---------------------------------
# tcl/read_liberty.tcl links a mapped netlist against the written library to
# prove it times (osprey-latch liberty check): a 10 ns clock, 1 ns input and
# output delays; its values are literals in that script (it is run by hand).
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
