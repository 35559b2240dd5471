"""The SDF of a user's design at its own constraints, on what CI builds.

The project's design (tests/cases/sensor_front.v: a clock gate gating a bank
of reset flops, a positive and a negative latch stage, a scan chain, resets
tied off) is mapped onto the CI libraries of its cells at the three default
corners (``osprey_latch.gate_design``, small grids; ``make test`` builds them
before pytest, so here they come from the cache).  Its SDF is written from
its SDC, audited in full, and a fixed sample of its values compared with
OpenSTA at every corner."""
import re
from collections import Counter

import pytest

from osprey_latch import gates

from osprey_latch.cli import main
from osprey_latch.corners import ROLES
from osprey_latch.sdf.design import check_design, wrong_corner_refusals
from osprey_latch.sdf.parse import parse_sdf
from osprey_latch.sdf.reference import compare_reference
from tools import tool


@pytest.fixture(scope="module")
def design(gb, tmp_path_factory):
    from osprey_latch import gate_design
    tool("sta", "yosys")
    case = gate_design.build(gb)
    d = tmp_path_factory.mktemp("design")
    dc = check_design(case.netlist, case.top, case.corners, d / "design.sdf", sdc=case.sdc, sample=True,
                      date="test", log=lambda s: None)
    return case, dc, d


def test_design_sdf_from_its_sdc_passes_the_full_audit(design):
    case, dc, _ = design
    assert dc.problems == [] and dc.counts.ok
    assert dc.proofs and all(p.ok for p in dc.proofs)
    # the header names the SDC, not the assumed defaults
    s = parse_sdf(dc.sdf_path)
    assert any(c.startswith(f"Constraints: {case.sdc.name} (sha256 ") for c in s.comments)
    assert not any(c.startswith("Assumed") for c in s.comments)
    # the register's tied reset (4 dfrbp_2) and the scan enable held by case analysis (4 sdfrbp_1)
    held = Counter((h.celltype, h.kind, h.reason) for h in dc.write.held)
    assert held == Counter({("sg13g2_dfrbp_2", "IOPATH", "RESET_B held at 1"): 8,
                            ("sg13g2_dfrbp_2", "RECREM", "RESET_B held at 1"): 4,
                            ("sg13g2_dfrbp_2", "WIDTH", "RESET_B held at 1"): 4,
                            ("sg13g2_sdfrbp_1", "IOPATH", "COND SCE == 1'b1 false"): 8,
                            ("sg13g2_sdfrbp_1", "SETUPHOLD", "COND SCE == 1'b1 false"): 8,
                            ("sg13g2_sdfrbp_1", "SETUPHOLD", "SCE held at 0"): 8})
    # no entry of a flop whose reset is tied names its reset; the counter's flops keep theirs
    from osprey_latch.sdf.netlist import read_netlist
    tied = {i.name for i in read_netlist(case.netlist).top(case.top).instances
            if i.cell == "sg13g2_dfrbp_2" and i.pins["RESET_B"].replace(" ", "") in ("1'h1", "1'b1")}
    assert len(tied) == 4
    for e in s.cells:
        if e.celltype != "sg13g2_dfrbp_2":
            continue
        resets = [p for p in e.iopaths if p.src.name == "RESET_B"] + [
            c for c in e.checks if any(q.name == "RESET_B" for q in c.ports)]
        assert (not resets) == (e.instance in tied), e.instance


def test_design_sdf_equals_opensta_on_a_sample_at_every_corner(design):
    case, dc, _ = design
    ref = dc.reference
    v = gates.sdf_opensta(ref.items(), ref.resolution_seconds)
    assert v.ok, v.detail
    assert v.value <= 0.501
    by = ref.by_role()
    for r in ROLES:
        ninst, nent, nval, worst = by[r]
        assert ninst >= 6 and nent >= 20 and nval >= 30, (r, by[r])
    # the sample holds every cell type of the design
    types = {c.celltype for c in ref.compared}
    assert {"sg13g2_lgcp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_sdfrbp_1"} <= types
    kinds = {c.what for c in ref.compared}
    assert {"rise", "fall", "setup", "hold", "width"} <= kinds


@pytest.mark.one_item("the SDF against OpenSTA (sdf_opensta)",
                      "the design's SDF with one scan flop's CLK -> Q rise at MAX one step up, every other value "
                      "as written: only that value fails")
def test_one_value_one_step_off_at_one_corner_is_caught(design, tmp_path):
    case, dc, _ = design
    text = dc.sdf_path.read_text()
    i = text.index("(INSTANCE u_scan0)")
    m = re.compile(r"\(IOPATH \(posedge CLK\) Q \(([-\d.]+):([-\d.]+):([-\d.]+)\)").search(text, i)
    bumped = f"(IOPATH (posedge CLK) Q ({m.group(1)}:{m.group(2)}:{float(m.group(3)) + 0.001:.3f})"
    bad = tmp_path / "bad.sdf"
    bad.write_text(text[:m.start()] + bumped + text[m.end():])
    r = compare_reference(parse_sdf(bad), case.netlist, dc.write.views, dc.reference.log, case.top)
    wrong = [(c.instance, c.what, c.role) for c in r.compared if c.difference_steps > 0.501]
    assert wrong == [("u_scan0", "rise", "slow")]
    assert not r.ok


def test_a_library_for_the_wrong_corner_is_refused(design, tmp_path):
    case, _, _ = design
    out = wrong_corner_refusals(case.netlist, case.top, case.corners, tmp_path, sdc=case.sdc)
    assert [(slot, msg is not None) for slot, _, msg in out] == [("fast", True), ("typ", True), ("slow", True)]
    fast, typ, slow = (by.corner for by in (case.corners[r] for r in ROLES))
    assert f"given as the slow corner {slow.name}" in out[2][2] and f"its nom_voltage is {typ.vdd:g} V" in out[2][2]
    assert not list(tmp_path.glob("wrong_*.sdf"))


def test_write_sdf_and_sdf_audit_commands_take_the_sdc(design, tmp_path, capsys):
    case, dc, _ = design
    sdf = tmp_path / "cli.sdf"
    assert main(["write-sdf", "--netlist", str(case.netlist), "--top", case.top, "--out", str(sdf),
                 "--sdc", str(case.sdc), *case.lib_args()]) == 0
    assert "arcs and checks not written (they need a held pin)" in capsys.readouterr().out
    assert main(["sdf-audit", "--sdf", str(sdf), "--netlist", str(case.netlist), "--top", case.top,
                 "--sdc", str(case.sdc), *case.lib_args()]) == 0
    out = capsys.readouterr().out
    assert f"left out because they need a held pin)" in out and "exactly the held ones" in out
    assert re.search(r"check values recomputed from the Liberty tables: (\d+)/\1 equal", out)
    # the same SDF audited without the design's SDC: the arcs the case analysis left out are expected
    assert main(["sdf-audit", "--sdf", str(sdf), "--netlist", str(case.netlist), "--top", case.top,
                 "--no-prove-checks", *case.lib_args()]) == 1
    err = capsys.readouterr().err
    assert re.search(r"missing from the SDF \(\d+\):", err) and "SCE" in err


def test_a_non_unate_iopath_without_an_edge_holds_the_extreme_of_both_input_transitions(design):
    """The unconditional xor / xnor arc (the worst-state arc Icarus reads) is
    non-unate: OpenSTA's own write_sdf keeps one input transition's delay per
    output transition, the SDF takes the larger of the two at TYP and MAX and
    the smaller at MIN."""
    from osprey_latch.sdf.parse import parse_sdf as parse
    case, dc, _ = design
    s = parse_sdf(dc.sdf_path)
    corner = {r: parse(dc.write.runs[r].sdf).by_instance() for r in ROLES}
    n_wider = 0
    for e in s.cells:
        if e.celltype not in ("sg13g2_xor2_1", "sg13g2_xnor2_1"):
            continue
        for p in e.iopaths:
            if p.cond is not None:
                continue
            (q,) = {r: [x for x in corner[r][e.instance].iopaths if x.src.name == p.src.name and x.cond is None]
                    for r in ROLES}["typ"]
            for ours, theirs in zip(p.values, q.values):
                assert ours.typ >= theirs.max - 0.0005          # typ position: max analysis at the typ corner
                n_wider += ours.typ > theirs.max + 0.0005
    assert n_wider >= 1
