"""The merged SDF against what OpenSTA reports (report_dcalc in one
multi-corner session) for the same instance, arc and corner, on the tiny
synthetic three-corner library (tests/sdf_tiny.py): every value equal to the
SDF's resolution, and a value changed by a swap, a factor or one step caught
on its own entry."""
import re

import pytest

from osprey_latch import gates

import sdf_tiny
from osprey_latch.sdf.parse import parse_sdf, parse_sdf_text
from osprey_latch.sdf.reference import (ReferenceError, compare_reference, parse_reference, queries_for,
                                        run_reference, same_when, sample_instances)
from osprey_latch.sdf.libview import load_libview
from osprey_latch.sdf.writer import write_sdf
from tools import tool

SDC = sdf_tiny.SDC


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    tool("sta")
    t = sdf_tiny.make_constrained(tmp_path_factory.mktemp("tinyref"))
    d, net, sdc = t["dir"], t["tied"], t["sdc"]
    out = d / "tied.sdf"
    res = write_sdf(net, t["corners"], out, sdc=sdc, date="test", log=lambda s: None)
    views = {r: load_libview(c.lib) for r, c in t["corners"].items()}
    q = queries_for(net, views)
    text = run_reference(net, "tiny", t["corners"], q, sdc=sdc)
    return dict(t, net=net, sdc=sdc, out=out, res=res, views=views, text=text)


def test_same_when_compares_functions():
    assert same_when("!SCE", "(!SCE)") and same_when("A*B", "B&A") and same_when(None, None)
    assert not same_when("SCE", "!SCE") and not same_when("A", None)


def test_tiny_sdf_equals_opensta_at_every_corner(ref):
    r = compare_reference(parse_sdf(ref["out"]), ref["net"], ref["views"], ref["text"])
    v = gates.sdf_opensta(r.items(), r.resolution_seconds)
    assert v.ok and v.unit == "steps", v.detail
    assert v.value <= 0.5 + 1e-3
    # every instance asked about; 8 IOPATH entries x 2 transitions x 3 positions (u_buf, u_xor x2... ) and checks
    assert set(r.instances) == {"u_buf", "u_xor", "u_ff", "u_out"}
    by = {(c.instance, c.entry, c.what, c.role) for c in r.compared}
    assert ("u_ff", "COND SCE == 1'b0 IOPATH (posedge CLK) Q", "rise", "slow") in by
    assert ("u_ff", "WIDTH (posedge CLK)", "width", "fast") in by
    assert ("u_ff", "SETUPHOLD (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK))", "hold",
            "fast") in by
    # OpenSTA reports setup only at max and hold only at min: the rest counted, not compared
    assert dict(r.not_reported) == {("SETUPHOLD", "setup", "min"): 2, ("SETUPHOLD", "hold", "typ"): 2,
                                    ("SETUPHOLD", "hold", "max"): 2}
    # 8 IOPATH entries x 2 values x 3 positions + SETUPHOLD 2 x (setup typ, max; hold min) + WIDTH 2 x 3
    assert len(r.compared) == 8 * 2 * 3 + 2 * 3 + 2 * 3
    steps = r.by_role()
    assert {k: v[0] for k, v in steps.items()} == {"fast": 4, "typ": 4, "slow": 4}


def _changed(text: str, pattern: str, fn) -> str:
    """``text`` with the first triplet after ``pattern`` changed by ``fn``."""
    i = text.index(pattern) + len(pattern)
    m = re.compile(r"\(([-\d.]+):([-\d.]+):([-\d.]+)\)").search(text, i)
    new = "(" + ":".join(fn([m.group(1), m.group(2), m.group(3)])) + ")"
    return text[:m.start()] + new + text[m.end():]


FAULTS = {
    "min and max swapped": lambda v: [v[2], v[1], v[0]],
    "TYP doubled": lambda v: [v[0], f"{2 * float(v[1]):.3f}", v[2]],
    "MAX one step up": lambda v: [v[0], v[1], f"{float(v[2]) + 0.001:.3f}"],
}


@pytest.mark.one_item("the SDF against OpenSTA (sdf_opensta)",
                       "one IOPATH value of one instance changed (MIN and MAX swapped, TYP doubled, MAX one step "
                       "up) while every other value equals OpenSTA's: only that entry fails")
@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_a_changed_iopath_value_is_caught_on_its_own_entry(ref, fault, tmp_path):
    text = ref["out"].read_text()
    bad = tmp_path / "bad.sdf"
    bad.write_text(_changed(text, "(COND SCE == 1'b0 (IOPATH (posedge CLK) Q ", FAULTS[fault]))
    r = compare_reference(parse_sdf(bad), ref["net"], ref["views"], ref["text"])
    wrong = [c for c in r.compared if c.difference_steps > 0.501]
    assert {(c.instance, c.entry, c.what) for c in wrong} == {("u_ff", "COND SCE == 1'b0 IOPATH (posedge CLK) Q", "rise")}
    assert not r.verdict().ok and "u_ff (sg13g2_sdfrbp_1) COND SCE == 1'b0 IOPATH (posedge CLK) Q rise" in r.verdict().detail


@pytest.mark.one_item("the SDF against OpenSTA (sdf_opensta)",
                       "rise and fall swapped on one IOPATH, or one WIDTH value one step down at MIN, the rest "
                       "equal: only that entry and position fail")
def test_rise_and_fall_swapped_and_a_check_value_changed_are_caught(ref, tmp_path):
    text = ref["out"].read_text()
    m = re.search(r"\(IOPATH A X (\([^)]*\)) (\([^)]*\))\)", text)
    swapped = text[:m.start()] + f"(IOPATH A X {m.group(2)} {m.group(1)})" + text[m.end():]
    bad = tmp_path / "swap.sdf"
    bad.write_text(swapped)
    r = compare_reference(parse_sdf(bad), ref["net"], ref["views"], ref["text"])
    assert {(c.instance, c.what) for c in r.compared if c.difference_steps > 0.501} == {("u_buf", "rise"),
                                                                                           ("u_buf", "fall")}
    bad.write_text(_changed(text, "(WIDTH (negedge CLK) ", lambda v: [f"{float(v[0]) - 0.001:.3f}", v[1], v[2]]))
    r = compare_reference(parse_sdf(bad), ref["net"], ref["views"], ref["text"])
    assert [(c.entry, c.role) for c in r.compared if c.difference_steps > 0.501] == [("WIDTH (negedge CLK)", "fast")]


def test_a_held_entry_written_back_is_compared_and_an_entry_of_no_graph_arc_is_an_error(ref, tmp_path):
    # an entry the case analysis leaves out, written back with made-up values: OpenSTA still reports its
    # graph arc, so the values are compared and differ
    text = ref["out"].read_text()
    anchor = "(COND SCE == 1'b0 (IOPATH (posedge CLK) Q "
    bad = tmp_path / "extra.sdf"
    bad.write_text(text.replace(anchor, "(COND SCE == 1'b1 (IOPATH (posedge CLK) Q (0.1:0.2:0.3) (0.1:0.2:0.3)))\n"
                                        "    " + anchor, 1))
    r = compare_reference(parse_sdf(bad), ref["net"], ref["views"], ref["text"])
    assert {c.entry for c in r.compared if c.difference_steps > 0.501} == {"COND SCE == 1'b1 IOPATH (posedge CLK) Q"}
    # an IOPATH between pins no Liberty arc joins has no graph arc to report
    bad.write_text(text.replace(anchor, "(IOPATH D Q (0.1:0.2:0.3) (0.1:0.2:0.3))\n    " + anchor, 1))
    with pytest.raises(ReferenceError, match=r"u_ff IOPATH D Q rise at fast: in the SDF, not reported by OpenSTA"):
        compare_reference(parse_sdf(bad), ref["net"], ref["views"], ref["text"])


def test_the_sample_takes_one_instance_per_cell_type_and_the_held_ones(ref):
    assert sample_instances(ref["net"]) == ["u_buf", "u_xor", "u_ff"]
    assert sample_instances(ref["net"], constants={"u_out": {"A": 0}}) == ["u_buf", "u_xor", "u_ff", "u_out"]
    assert len(parse_reference(ref["text"])) == len(queries_for(ref["net"], ref["views"]))


SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "test"
*VENDOR "test"
*PROGRAM "hand-written"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET d1 {cap}
*CONN
*I u_buf:X O
*I u_xor:A I
*CAP
1 d1:1 {cap}
*RES
1 u_buf:X d1:1 {res}
2 d1:1 u_xor:A {res}
*END
"""
DRIVING = SDC.replace("set_input_transition 0.2 [all_inputs -no_clocks]",
                      "set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]")


def test_a_spef_per_corner_and_a_driving_cell_time_as_opensta_does(ref, tmp_path):
    """Each corner's own parasitics (the wire RC scaled 0.5 / 1 / 2) and inputs
    driven by a library cell (set_driving_cell): the SDF's cell delays and its
    INTERCONNECT follow each corner's SPEF, and equal OpenSTA's at every corner."""
    spefs = {}
    for r, k in (("fast", 0.5), ("typ", 1.0), ("slow", 2.0)):
        spefs[r] = tmp_path / f"{r}.spef"
        spefs[r].write_text(SPEF.format(cap=0.01 * k, res=2.0 * k))
    sdc = tmp_path / "driving.sdc"
    sdc.write_text(DRIVING)
    out = tmp_path / "rc.sdf"
    res = write_sdf(ref["net"], ref["corners"], out, sdc=sdc, spef=spefs, date="test", log=lambda s: None)
    s = parse_sdf(out)
    assert any(c == "Parasitics: fast fast.spef, typ typ.spef, slow slow.spef." for c in s.comments)
    wire = next(i for i in s.by_instance()[""].interconnects if i.src == "u_buf/X" and i.dst == "u_xor/A")
    lo, mid, hi = wire.values[0].min, wire.values[0].typ, wire.values[0].max
    assert 0 < lo < mid < hi
    # one SPEF for all corners gives another INTERCONNECT at MIN: the per-corner file was read
    one = write_sdf(ref["net"], ref["corners"], tmp_path / "one.sdf", sdc=sdc, spef=spefs["typ"], date="test",
                    log=lambda s: None)
    w1 = next(i for i in parse_sdf(one.path).by_instance()[""].interconnects if i.src == "u_buf/X")
    assert w1.values[0].min > lo
    views = ref["views"]
    text = run_reference(ref["net"], "tiny", ref["corners"], queries_for(ref["net"], views), sdc=sdc, spefs=spefs)
    r = compare_reference(s, ref["net"], views, text)
    v = gates.sdf_opensta(r.items(), r.resolution_seconds)
    assert v.ok, v.detail
    # the reference without the SPEFs does not match the SDF written with them
    bare = compare_reference(s, ref["net"], views, run_reference(ref["net"], "tiny", ref["corners"],
                                                                 queries_for(ref["net"], views), sdc=sdc))
    assert not bare.ok
    assert {c.instance for c in bare.compared if c.difference_steps > 0.501} >= {"u_buf"}
