"""A tiny SYNTHETIC three-corner library and netlist for the SDF tests.

The numbers below are invented test data (round values scaled per corner so
fast < typ < slow), not characterisation results and not copied from any
library.  They exercise every construct the SDF writer maps: a plain arc,
conditional combinational arcs, conditional edge arcs, clear/preset arcs, a
conditional setup/hold, recovery/removal and min_pulse_width.
"""
from __future__ import annotations

from pathlib import Path

from osprey_latch.corners import load_corners

SCALE = {"fast": 0.6, "typ": 1.0, "slow": 1.6}
CORNERS = {"fast": "ff_0p99V_25C", "typ": "tt_0p90V_25C", "slow": "ss_0p81V_m40C"}

NETLIST = """\
module tiny (clk, rst_n, se, si, d, b, q);
  input clk;
  input rst_n;
  input se;
  input si;
  input d;
  input b;
  output q;
  wire d1, x1, q0, qn;
  sg13g2_buf_1 u_buf (.A(d), .X(d1));
  sg13g2_xor2_1 u_xor (.A(d1), .B(b), .X(x1));
  sg13g2_sdfrbp_1 u_ff (.CLK(clk), .D(x1), .Q(q0), .Q_N(qn), .RESET_B(rst_n), .SCD(si), .SCE(se));
  sg13g2_buf_1 u_out (.A(q0), .X(q));
endmodule
"""


# The same netlist with the flop's reset tied off, and the design constraints
# the SDC tests read (one clock with an ideal transition, input transitions,
# output loads, the scan enable held at 0 by case analysis).
TIED = NETLIST.replace(".RESET_B(rst_n)", ".RESET_B(1'b1)")
SDC = """create_clock -name clk -period 10.0 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.2 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_case_analysis 0 [get_ports se]
"""


def _t2(name, base, k, slope_a=0.3, slope_b=2.0):
    """A 2x2 table: base + slope_a*index_1 + slope_b*index_2, scaled by k."""
    i1, i2 = (0.01, 0.5), (0.001, 0.05)
    rows = []
    for a in i1:
        rows.append(", ".join(f"{k * (base + slope_a * a + slope_b * b):.6f}" for b in i2))
    return (f'        {name} (delay_2x2) {{\n          index_1 ("{i1[0]}, {i1[1]}");\n'
            f'          index_2 ("{i2[0]}, {i2[1]}");\n          values ("' + '", "'.join(rows) + '");\n        }\n')


def _c2(name, base, k):
    i = (0.01, 0.5)
    rows = [", ".join(f"{k * (base + 0.2 * a - 0.1 * b):.6f}" for b in i) for a in i]
    return (f'        {name} (constraint_2x2) {{\n          index_1 ("{i[0]}, {i[1]}");\n'
            f'          index_2 ("{i[0]}, {i[1]}");\n          values ("' + '", "'.join(rows) + '");\n        }\n')


def _m1(name, base, k):
    i = (0.01, 0.5)
    vals = ", ".join(f"{k * (base + 0.3 * a):.6f}" for a in i)
    return f'        {name} (mpw_1) {{\n          index_1 ("{i[0]}, {i[1]}");\n          values ("{vals}");\n        }}\n'


def _timing(rp, tt, sense, k, base, tables=("rise", "fall"), when=None, sdf_cond=None):
    s = f'      timing () {{\n        related_pin : "{rp}";\n        timing_type : {tt};\n'
    if sense:
        s += f"        timing_sense : {sense};\n"
    if when:
        s += f'        when : "{when}";\n        sdf_cond : "{sdf_cond}";\n'
    if "rise" in tables:
        s += _t2("cell_rise", base, k) + _t2("rise_transition", base / 2, k)
    if "fall" in tables:
        s += _t2("cell_fall", base * 0.9, k) + _t2("fall_transition", base / 2, k)
    return s + "      }\n"


def _check(rp, tt, k, base, tables=("rise", "fall"), when=None, sdf_cond=None):
    s = f'      timing () {{\n        related_pin : "{rp}";\n        timing_type : {tt};\n'
    if when:
        s += f'        when : "{when}";\n        sdf_cond : "{sdf_cond}";\n'
    if "rise" in tables:
        s += _c2("rise_constraint", base, k)
    if "fall" in tables:
        s += _c2("fall_constraint", base * 0.8, k)
    return s + "      }\n"


def _mpw(rp, k, rise=None, fall=None):
    s = f'      timing () {{\n        related_pin : "{rp}";\n        timing_type : min_pulse_width;\n'
    if rise is not None:
        s += _m1("rise_constraint", rise, k)
    if fall is not None:
        s += _m1("fall_constraint", fall, k)
    return s + "      }\n"


def liberty_text(role: str) -> str:
    k = SCALE[role]
    c = load_corners()[CORNERS[role]]
    L = [f"library (tiny_{role}) {{",
         '  delay_model : table_lookup;', '  time_unit : "1ns";', '  voltage_unit : "1V";',
         '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
         "  capacitive_load_unit (1, pf);",
         "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
         f"  nom_voltage : {c.vdd};", f"  nom_temperature : {c.temperature};", "  nom_process : 1;",
         "  lu_table_template (delay_2x2) {", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", '    index_1 ("0.01, 0.5");',
         '    index_2 ("0.001, 0.05");', "  }",
         "  lu_table_template (constraint_2x2) {", "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;", '    index_1 ("0.01, 0.5");', '    index_2 ("0.01, 0.5");',
         "  }",
         "  lu_table_template (mpw_1) {", "    variable_1 : constrained_pin_transition;",
         '    index_1 ("0.01, 0.5");', "  }"]
    buf = ("  cell (sg13g2_buf_1) {\n    area : 1;\n"
           "    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
           '    pin (X) {\n      direction : output;\n      function : "A";\n'
           + _timing("A", "combinational", "positive_unate", k, 0.05) + "    }\n  }")
    xor = ("  cell (sg13g2_xor2_1) {\n    area : 1;\n"
           "    pin (A) {\n      direction : input;\n      capacitance : 0.003;\n    }\n"
           "    pin (B) {\n      direction : input;\n      capacitance : 0.003;\n    }\n"
           '    pin (X) {\n      direction : output;\n      function : "(A^B)";\n'
           + _timing("A", "combinational", "negative_unate", k, 0.07, when="B", sdf_cond="B == 1'b1")
           + _timing("A", "combinational", "positive_unate", k, 0.08, when="!B", sdf_cond="B == 1'b0")
           + _timing("B", "combinational", "negative_unate", k, 0.06, when="A", sdf_cond="A == 1'b1")
           + _timing("B", "combinational", "positive_unate", k, 0.065, when="!A", sdf_cond="A == 1'b0")
           + "    }\n  }")
    ff = ("  cell (sg13g2_sdfrbp_1) {\n    area : 1;\n"
          '    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "(SCE*SCD)+(!SCE*D)";\n'
          '      clear : "!RESET_B";\n    }\n'
          "    pin (CLK) {\n      direction : input;\n      clock : true;\n      capacitance : 0.002;\n"
          + _mpw("CLK", k, rise=0.15, fall=0.12) + "    }\n"
          "    pin (D) {\n      direction : input;\n      capacitance : 0.002;\n"
          + _check("CLK", "setup_rising", k, 0.09, when="!SCE", sdf_cond="SCE == 1'b0")
          + _check("CLK", "hold_rising", k, -0.03, when="!SCE", sdf_cond="SCE == 1'b0") + "    }\n"
          "    pin (SCD) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
          "    pin (SCE) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
          "    pin (RESET_B) {\n      direction : input;\n      capacitance : 0.002;\n"
          + _check("CLK", "recovery_rising", k, 0.11, tables=("rise",))
          + _check("CLK", "removal_rising", k, -0.05, tables=("rise",))
          + _mpw("RESET_B", k, fall=0.14) + "    }\n"
          '    pin (Q) {\n      direction : output;\n      function : "IQ";\n'
          + _timing("CLK", "rising_edge", "non_unate", k, 0.20, when="!SCE", sdf_cond="SCE == 1'b0")
          + _timing("CLK", "rising_edge", "non_unate", k, 0.21, when="SCE", sdf_cond="SCE == 1'b1")
          + _timing("RESET_B", "clear", "positive_unate", k, 0.25, tables=("fall",)) + "    }\n"
          '    pin (Q_N) {\n      direction : output;\n      function : "IQN";\n'
          + _timing("CLK", "rising_edge", "non_unate", k, 0.18, when="!SCE", sdf_cond="SCE == 1'b0")
          + _timing("CLK", "rising_edge", "non_unate", k, 0.19, when="SCE", sdf_cond="SCE == 1'b1")
          + _timing("RESET_B", "preset", "negative_unate", k, 0.23, tables=("rise",)) + "    }\n  }")
    L += [buf, xor, ff, "}"]
    return "\n".join(L) + "\n"


def make(tmp: Path) -> dict:
    """Write the three libraries and the netlist; returns paths and CornerLibs."""
    from osprey_latch.sdf.writer import CornerLib
    tmp.mkdir(parents=True, exist_ok=True)
    cs = load_corners()
    corners = {}
    for role, name in CORNERS.items():
        p = tmp / f"tiny_{role}.lib"
        p.write_text(liberty_text(role))
        corners[role] = CornerLib(cs[name], p)
    net = tmp / "tiny.v"
    net.write_text(NETLIST)
    return {"corners": corners, "netlist": net}


def make_constrained(tmp: Path) -> dict:
    """:func:`make`, plus the netlist with the reset tied (``tied``) and the
    SDC (``sdc``) written beside it."""
    t = make(tmp)
    tied, sdc = tmp / "tied.v", tmp / "tiny.sdc"
    tied.write_text(TIED)
    sdc.write_text(SDC)
    return dict(t, dir=tmp, tied=tied, sdc=sdc)
