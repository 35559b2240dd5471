"""sensor_front's libraries (``osprey_latch.gate_design``): its cells at the
three default corners on small grids, and the design mapped onto the typ one.
``make test`` builds them before pytest (``osprey-latch gate-build``), so
here they come from the cache."""
import re

import pytest

from osprey_latch.corners import ROLES, load_corners
from osprey_latch.liberty.writer import parse_text
from osprey_latch.sdf.netlist import read_netlist
from tools import tool


@pytest.fixture(scope="module")
def case(gb):
    from osprey_latch import gate_design
    tool("yosys")
    return gate_design.build(gb)


def _tied_high(net: str) -> bool:
    return re.fullmatch(r"1'[hb]1", net.replace(" ", "")) is not None


def test_mapped_netlist_holds_the_expected_sequential_cells(case):
    from osprey_latch.gate_design import EXPECTED_SEQ, SEQ
    insts = read_netlist(case.netlist).top(case.top).instances
    seq = {}
    for i in insts:
        if i.cell in SEQ:
            seq[i.cell] = seq.get(i.cell, 0) + 1
    assert seq == EXPECTED_SEQ
    assert {i.cell for i in insts} <= set(case.cells)
    by_name = {i.name: i for i in insts}
    assert all(by_name[f"u_scan{k}"].cell == "sg13g2_sdfrbp_1" for k in range(4))
    assert by_name["u_icg"].cell == "sg13g2_lgcp_1"
    # the register without reset: dfrbp_2 with RESET_B tied off
    tied = [i for i in insts if i.cell == "sg13g2_dfrbp_2" and _tied_high(i.pins["RESET_B"])]
    assert len(tied) == 4
    # the latch stages: four dlhq_1 open on clk, four on an inverted clk (the negative stage)
    gates_ = [i.pins["GATE"] for i in insts if i.cell == "sg13g2_dlhq_1"]
    assert gates_.count("clk") == 4
    inverted = {i.pins["Y"] for i in insts if i.cell == "sg13g2_inv_1" and i.pins["A"] == "clk"}
    assert sorted(g for g in gates_ if g != "clk") == sorted(inverted) and len(inverted) == 4


def test_checks_are_one_point_tables_and_delays_two_by_two(case):
    from osprey_latch.gate_design import ONE_CONSTRAINT, ONE_MPW
    from osprey_latch.gate_counter import SMALL_DELAY
    text = case.corners["typ"].lib.read_text()
    assert f"rise_constraint ({ONE_CONSTRAINT})" in text and f"rise_constraint ({ONE_MPW})" in text
    assert f"cell_rise ({SMALL_DELAY})" in text
    assert "CONSTRAINT_2x2_counter)" not in text.replace("lu_table_template (CONSTRAINT_2x2_counter)", "")


def test_three_libraries_name_the_three_default_corners(case):
    cs = load_corners()
    by = cs.by_role(list(cs.default))
    assert set(case.corners) == set(ROLES)
    for role in ROLES:
        cl = case.corners[role]
        assert cl.corner.name == by[role].name
        lib = parse_text(cl.lib.read_text(), str(cl.lib))
        assert str(lib.args[0]).strip('"') == f"osprey_latch_{by[role].name}"
        cells = {str(g.args[0]).strip('"') for g in lib.get_groups("cell")}
        assert cells == set(case.cells)
    assert case.sdc.is_file() and case.lib_args()[1].startswith("fast=")
