"""The SDF of a design at its own constraints, on the tiny synthetic
three-corner library (tests/sdf_tiny.py): the SDC sets the slews and loads,
tied pins and case analysis leave out the arcs and checks that need a held
pin, the audit expects exactly that, and a library given for the wrong
corner slot is refused."""
import dataclasses
import re
from collections import Counter

import pytest

import sdf_tiny
from osprey_latch.cli import main
from osprey_latch.sdf.audit import (annotation_problems, audit_counts, held_sta_keys, listed, problems_text,
                                    unannotated_keys)
from osprey_latch.sdf.constants import CondError, arc_held, check_held, cond_value
from osprey_latch.sdf.libcorner import LibraryCornerError
from osprey_latch.sdf.libview import ArcKey, CheckKey, load_libview
from osprey_latch.sdf.opensta import annotate
from osprey_latch.sdf.parse import parse_sdf
from osprey_latch.sdf.writer import SdfWriteError, spef_per_role, write_sdf
from tools import tool



@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    tool("sta")
    t = sdf_tiny.make_constrained(tmp_path_factory.mktemp("tinyc"))
    return dict(t, view=load_libview(t["corners"]["typ"].lib))


# ---------------------------------------------------------------- conditions
@pytest.mark.parametrize("text,values,want", [
    ("SCE == 1'b1", {"SCE": 0}, 0), ("SCE == 1'b1", {"SCE": 1}, 1), ("SCE == 1'b1", {}, None),
    ("SCE == 1'b0", {"SCE": 0}, 1), ("SCE != 1'b0", {"SCE": 0}, 0),
    ("A1 == 1'b1 && A2 == 1'b0", {"A2": 1}, 0), ("A1 == 1'b1 && A2 == 1'b0", {"A2": 0}, None),
    ("A1 == 1'b1 || A2 == 1'b0", {"A2": 0}, 1), ("A1 == 1'b1 || A2 == 1'b0", {"A2": 1}, None),
    ("!(B == 1'b1)", {"B": 1}, 0), ("~B", {"B": 0}, 1), ("(A ^ B) == 1'b1", {"A": 1, "B": 1}, 0),
    ("'b1", {}, 1), ("0", {}, 0),
])
def test_cond_value_with_held_pins(text, values, want):
    assert cond_value(text, values) == want


@pytest.mark.parametrize("text", ["SCE ==", "(A == 1'b1", "A == 1'b1)", "A = 1'b1", "A == 2'b10"])
def test_cond_value_refuses_what_it_cannot_read(text):
    with pytest.raises(CondError, match=re.escape(text.strip()[:3])):
        cond_value(text, {})


def test_held_arcs_and_checks_by_pin_and_by_condition():
    clk_q_scan = ArcKey("CLK", "posedge", "Q", "SCE == 1'b1")
    clk_q_func = ArcKey("CLK", "posedge", "Q", "SCE == 1'b0")
    assert arc_held(clk_q_scan, {"SCE": 0}) == "COND SCE == 1'b1 false"
    assert arc_held(clk_q_func, {"SCE": 0}) is None
    assert arc_held(ArcKey("RESET_B", "negedge", "Q", None), {"RESET_B": 1}) == "RESET_B held at 1"
    assert arc_held(ArcKey("A", None, "Y", None), {"Y": 0}) == "Y held at 0"           # output held
    sh = CheckKey("SETUPHOLD", "D", "posedge", "CLK", "posedge", "SCE == 1'b0", "SCE == 1'b0")
    assert check_held(sh, {"SCE": 0}) is None
    assert check_held(sh, {"SCE": 1}) == "COND SCE == 1'b0 false"
    assert check_held(sh, {"CLK": 0}) == "CLK held at 0"
    assert check_held(CheckKey("WIDTH", "RESET_B", "negedge", None, None), {"RESET_B": 1}) == "RESET_B held at 1"
    assert check_held(CheckKey("WIDTH", "CLK", "posedge", None, None), {"RESET_B": 1}) is None


# ---------------------------------------------------------------- tied pins and case analysis
def _held(res):
    return sorted((h.instance, h.kind, h.label, h.reason) for h in res.held)


@pytest.mark.one_item("OpenSTA read-back against the held pins (annotation_problems)",
                       "one held arc left out of the expected list while the others are in it: that arc is "
                       "named unexplained and its kind's count differs")
def test_tied_reset_leaves_out_its_arcs_and_checks_and_the_audit_expects_it(tiny):
    out = tiny["dir"] / "tied.sdf"
    res = write_sdf(tiny["tied"], tiny["corners"], out, date="test", log=lambda s: None)
    assert res.constants == {"u_ff": {"RESET_B": 1}}
    assert _held(res) == [
        ("u_ff", "IOPATH", "IOPATH (negedge RESET_B) Q", "RESET_B held at 1"),
        ("u_ff", "IOPATH", "IOPATH (negedge RESET_B) Q_N", "RESET_B held at 1"),
        ("u_ff", "RECREM", "RECREM (posedge RESET_B) (posedge CLK)", "RESET_B held at 1"),
        ("u_ff", "WIDTH", "WIDTH (negedge RESET_B)", "RESET_B held at 1")]
    text = out.read_text()
    assert "RESET_B" not in re.sub(r"//[^\n]*", "", text)
    assert "1 instance pins held constant" in text
    s = parse_sdf(out)
    a = audit_counts(s, tiny["tied"], tiny["view"], constants=res.constants)
    assert a.ok, problems_text(a)
    assert a.totals() == {"IOPATH": (10, 10), "SETUPHOLD": (2, 2), "RECREM": (0, 0), "WIDTH": (2, 2)}
    assert a.held_totals() == {"IOPATH": 2, "SETUPHOLD": 0, "RECREM": 1, "WIDTH": 1}
    # without the held pins the audit expects what was left out, and says so
    blind = audit_counts(s, tiny["tied"], tiny["view"])
    assert not blind.ok and len(blind.missing) == 4
    # OpenSTA lists exactly the held ones unannotated; nothing else is missing
    an = annotate(tiny["corners"]["typ"].lib, tiny["tied"], "tiny", out)
    keys = held_sta_keys(a.held, a.written)
    assert keys == Counter({("delay", "u_ff", "RESET_B", "Q", None): 1, ("delay", "u_ff", "RESET_B", "Q_N", None): 1,
                            ("recovery", "u_ff", "CLK", "RESET_B", None): 1,
                            ("removal", "u_ff", "CLK", "RESET_B", None): 1,
                            ("width", "u_ff", "RESET_B", "RESET_B", None): 1})
    assert unannotated_keys(an) == keys
    assert annotation_problems(an, keys) == []
    # with one held arc forgotten, OpenSTA's list is no longer explained
    fewer = keys - Counter({("width", "u_ff", "RESET_B", "RESET_B", None): 1})
    probs = annotation_problems(an, fewer)
    assert probs[:2] == ["OpenSTA lists unannotated, not explained by a held pin (1):",
                         "  width u_ff/RESET_B -> u_ff/RESET_B"]
    assert any("annotated + held differ from the total" in p and "WIDTH" in p for p in probs)


def test_case_analysis_leaves_out_the_arcs_whose_condition_it_makes_false(tiny):
    out = tiny["dir"] / "case.sdf"
    res = write_sdf(tiny["netlist"], tiny["corners"], out, sdc=tiny["sdc"], date="test", log=lambda s: None)
    assert res.constants == {"u_ff": {"SCE": 0}}
    assert _held(res) == [("u_ff", "IOPATH", "COND SCE == 1'b1 IOPATH (posedge CLK) Q", "COND SCE == 1'b1 false"),
                          ("u_ff", "IOPATH", "COND SCE == 1'b1 IOPATH (posedge CLK) Q_N", "COND SCE == 1'b1 false")]
    s = parse_sdf(out)
    ff = s.by_instance()["u_ff"]
    assert [p.cond for p in ff.iopaths if p.src.name == "CLK"] == ["SCE == 1'b0", "SCE == 1'b0"]
    assert [c.kind for c in ff.checks] == ["SETUPHOLD", "SETUPHOLD", "RECREM", "WIDTH", "WIDTH", "WIDTH"]
    assert not res.assumed
    assert any(c.startswith("Constraints: tiny.sdc (sha256 ") for c in s.comments)
    assert not any("Assumed" in c for c in s.comments)
    a = audit_counts(s, tiny["netlist"], tiny["view"], constants=res.constants)
    assert a.ok
    an = annotate(tiny["corners"]["typ"].lib, tiny["netlist"], "tiny", out)
    assert annotation_problems(an, held_sta_keys(a.held, a.written)) == []


def test_the_sdc_sets_the_slews_and_without_one_the_defaults_are_stated(tiny):
    lines = []
    plain = write_sdf(tiny["netlist"], tiny["corners"], tiny["dir"] / "plain.sdf", date="test", log=lines.append)
    assert lines == [f"write-sdf: {x}" for x in plain.assumed] and len(lines) == 2
    assert "driven by sg13g2_buf_1/X" in lines[0] and "no clock defined" in lines[1]
    text = (tiny["dir"] / "plain.sdf").read_text()
    assert text.count("// Assumed, ") == 2
    con = write_sdf(tiny["netlist"], tiny["corners"], tiny["dir"] / "sdc.sdf", sdc=tiny["sdc"], date="test",
                    log=lines.append)
    # the clock pin's slew: the SDC's ideal clock transition (0.05 ns) at every corner, against the
    # buffer-driven default
    for r in ("fast", "typ", "slow"):
        assert con.runs[r].slews["u_ff/CLK"]["max"] == (pytest.approx(0.05), pytest.approx(0.05))
        assert plain.runs[r].slews["u_ff/CLK"]["max"][0] != pytest.approx(0.05, abs=1e-3)
        # a data input: the SDC's 0.2 ns transition through the buffer's table
        assert con.runs[r].slews["u_buf/A"]["max"] == (pytest.approx(0.2), pytest.approx(0.2))


def test_a_library_for_the_wrong_corner_slot_is_refused_before_anything_is_written(tiny, tmp_path):
    wrong = dict(tiny["corners"], slow=dataclasses.replace(tiny["corners"]["slow"], lib=tiny["corners"]["typ"].lib))
    out = tmp_path / "never.sdf"
    with pytest.raises(LibraryCornerError, match=r"tiny_typ.lib: given as the slow corner ss_0p81V_m40C .*"
                                                 r"its nom_voltage is 0.9 V; its nom_temperature is 25 C"):
        write_sdf(tiny["netlist"], wrong, out, date="test")
    assert not out.exists() and not (tmp_path / ".never.corners").exists()


def test_the_commands_refuse_a_wrong_corner_library_in_one_line(tiny, tmp_path, capsys):
    c = tiny["corners"]
    args = ["--corners", "ff_0p99V_25C,tt_0p90V_25C,ss_0p81V_m40C", "--lib", f"fast={c['fast'].lib}",
            "--lib", f"typ={c['typ'].lib}", "--lib", f"slow={c['typ'].lib}"]
    assert main(["write-sdf", "--netlist", str(tiny["netlist"]), "--out", str(tmp_path / "x.sdf"), *args]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "given as the slow corner ss_0p81V_m40C" in err[0]
    assert not (tmp_path / "x.sdf").exists()
    assert main(["sdf-audit", "--sdf", str(tmp_path / "x.sdf"), "--netlist", str(tiny["netlist"]), *args]) == 2
    assert "given as the slow corner" in capsys.readouterr().err


def test_sdf_audit_command_with_the_sdc_passes_and_counts_the_held(tiny, tmp_path, capsys):
    c = tiny["corners"]
    args = ["--corners", "ff_0p99V_25C,tt_0p90V_25C,ss_0p81V_m40C",
            *[a for r in ("fast", "typ", "slow") for a in ("--lib", f"{r}={c[r].lib}")]]
    sdf = tmp_path / "t.sdf"
    assert main(["write-sdf", "--netlist", str(tiny["tied"]), "--out", str(sdf), "--sdc", str(tiny["sdc"]),
                 *args]) == 0
    assert "6 arcs and checks not written (they need a held pin)" in capsys.readouterr().out
    for extra in ([], ["--no-prove-checks"]):
        assert main(["sdf-audit", "--sdf", str(sdf), "--netlist", str(tiny["tied"]), "--sdc", str(tiny["sdc"]),
                     *args, *extra]) == 0
        out = capsys.readouterr().out
        assert "(12 entries; 6 left out because they need a held pin)" in out
        assert "annotated 11 of its 18 graph arcs without a warning, and the 7 it lists unannotated are exactly the held ones" in out
        assert "| WIDTH | 2 | 1 | 1 | 0 |" in out          # OpenSTA: one width arc per pin
    # the same SDF audited without the SDC: the case-analysis arcs are then expected, and missing
    assert main(["sdf-audit", "--sdf", str(sdf), "--netlist", str(tiny["tied"]), *args, "--no-prove-checks"]) == 1
    err = capsys.readouterr().err
    assert "missing from the SDF (2):" in err and "COND SCE == 1'b1 IOPATH (posedge CLK) Q" in err


def test_every_problem_is_listed_or_counted():
    items = [f"x{i}" for i in range(5)]
    assert listed("t", items, limit=5) == ["t (5):"] + [f"  x{i}" for i in range(5)]
    assert listed("t", items, limit=3) == ["t (5):", "  x0", "  x1", "  x2", "  ... and 2 more"]
    assert listed("t", []) == []


def test_spef_is_one_for_all_or_one_per_role(tmp_path):
    a = tmp_path / "a.spef"
    assert spef_per_role(None) == {"fast": None, "typ": None, "slow": None}
    assert spef_per_role(a) == {"fast": a, "typ": a, "slow": a}
    assert spef_per_role({"fast": a, "typ": a, "slow": a})["slow"] == a
    with pytest.raises(SdfWriteError, match="SPEF given for fast, slow only"):
        spef_per_role({"fast": a, "slow": a})
    with pytest.raises(SdfWriteError, match="unknown corner role"):
        spef_per_role({"hot": a})


def test_a_held_conditional_arc_with_its_unconditional_twin_written_is_annotated_by_opensta():
    """OpenSTA applies an IOPATH without COND to every arc between its pins,
    so the held COND SCE == 1'b1 arc is annotated through the written
    worst-state twin, and only a twin-less one is expected unannotated."""
    held = [("u1", "sg13g2_sdfrbp_1", ArcKey("CLK", "posedge", "Q", "SCE == 1'b1"), "COND SCE == 1'b1 false"),
            ("u1", "sg13g2_sdfrbp_1", ArcKey("CLK", "posedge", "Q_N", "SCE == 1'b1"), "COND SCE == 1'b1 false")]
    written = {("u1", ArcKey("CLK", "posedge", "Q", None)), ("u1", ArcKey("CLK", "posedge", "Q", "SCE == 1'b0"))}
    assert held_sta_keys(held, written) == Counter({("delay", "u1", "CLK", "Q_N", "SCE == 1'b1"): 1})
    assert held_sta_keys(held) == Counter({("delay", "u1", "CLK", "Q", "SCE == 1'b1"): 1,
                                           ("delay", "u1", "CLK", "Q_N", "SCE == 1'b1"): 1})
    # a twin on another instance does not count
    assert len(held_sta_keys(held, {("u2", ArcKey("CLK", "posedge", "Q", None))})) == 2
