"""SDF writer + audit on a tiny synthetic three-corner library (tests/sdf_tiny.py):
triplet order, header, edges, COND text, check kinds; the audit and OpenSTA
catch what is missing or altered; check values equal the Liberty tables."""
import dataclasses
import re

import pytest

import sdf_tiny
from osprey_latch import gates
from osprey_latch.sdf.audit import audit_counts, prove_checks, sta_counts
from osprey_latch.sdf.libcorner import LibraryCornerError
from osprey_latch.sdf.libview import load_libview
from osprey_latch.sdf.opensta import annotate
from osprey_latch.sdf.parse import parse_sdf, parse_sdf_text
from osprey_latch.sdf.writer import ANALYSIS, SdfWriteError, write_sdf


@pytest.fixture(scope="module")
def tiny(tmp_path_factory):
    d = tmp_path_factory.mktemp("tiny")
    t = sdf_tiny.make(d)
    res = write_sdf(t["netlist"], t["corners"], d / "tiny.sdf", date="test")
    t.update(res=res, sdf_path=d / "tiny.sdf", text=(d / "tiny.sdf").read_text(), dir=d)
    return t


def test_header_and_structure(tiny):
    s = parse_sdf(tiny["sdf_path"])
    h = s.header
    assert h["SDFVERSION"] == "3.0" and h["DESIGN"] == "tiny" and h["DIVIDER"] == "/"
    assert h["VOLTAGE"].values == (0.99, 0.9, 0.81)
    assert h["TEMPERATURE"].values == (25, 25, -40)
    assert h["PROCESS"] == "ff_0p99V_25C:tt_0p90V_25C:ss_0p81V_m40C"
    assert h["TIMESCALE"] == "1ns" and s.decimals() == 3
    assert not any("EXTRAPOLATED" in c for c in s.comments)
    ff = s.by_instance()["u_ff"]
    keys = [(p.cond, p.src.edge, p.src.name, p.dst) for p in ff.iopaths]
    assert ("SCE == 1'b0", "posedge", "CLK", "Q") in keys and ("SCE == 1'b1", "posedge", "CLK", "Q_N") in keys
    assert (None, "negedge", "RESET_B", "Q") in keys and (None, "negedge", "RESET_B", "Q_N") in keys
    clear = next(p for p in ff.iopaths if p.src.name == "RESET_B" and p.dst == "Q")
    assert clear.values[0] is None and clear.values[1] is not None        # fall only
    assert [c.kind for c in ff.checks] == ["SETUPHOLD", "SETUPHOLD", "RECREM", "WIDTH", "WIDTH", "WIDTH"]
    sh = ff.checks[0]
    assert sh.ports[0].cond == "SCE == 1'b0" and sh.ports[1].cond == "SCE == 1'b0"
    assert "(COND B == 1'b1 (IOPATH A X " in tiny["text"]                # sdf_cond byte for byte


def test_triplets_are_fast_typ_slow(tiny):
    """The synthetic libraries scale every table by 0.6 / 1.0 / 1.6, so each
    triplet must be strictly increasing (and every value filled)."""
    s = parse_sdf(tiny["sdf_path"])
    n = 0
    for c in s.cells:
        for p in c.iopaths:
            for t in p.values:
                if t is not None:
                    assert t.min < t.typ < t.max, (c.instance, p)
                    n += 1
    assert n == 22
    u = s.by_instance()["u_ff"].checks[3]           # WIDTH (posedge CLK): positive values
    assert u.values[0].min < u.values[0].typ < u.values[0].max


def test_audit_and_opensta_accept_the_written_sdf(tiny):
    s = parse_sdf(tiny["sdf_path"])
    view = load_libview(tiny["corners"]["typ"].lib)
    a = audit_counts(s, tiny["netlist"], view)
    assert a.ok
    assert a.totals() == {"IOPATH": (12, 12), "SETUPHOLD": (2, 2), "RECREM": (1, 1), "WIDTH": (3, 3)}
    # the Liberty's arcs and the SDF's entries, per kind
    v = gates.annotation_counts({k: e for k, (e, _) in a.totals().items()}, {k: f for k, (_, f) in a.totals().items()})
    assert v.ok, v.detail
    an = annotate(tiny["corners"]["typ"].lib, tiny["netlist"], "tiny", tiny["sdf_path"])
    assert an.ok
    # OpenSTA: every arc of each kind annotated (it counts graph arcs, not SDF entries)
    total, annotated = sta_counts(an)
    assert {k: total[k] for k in gates.ANNOTATION_KINDS} == {"IOPATH": 12, "SETUPHOLD": 2, "RECREM": 2, "WIDTH": 2}
    v = gates.annotation_counts(total, annotated)
    assert v.ok, v.detail
    assert [(r.kind, r.total, r.annotated) for r in an.delay_rows] == [("cell arcs", 12, 12)]
    assert {r.kind: r.annotated for r in an.check_rows} == {
        "cell setup arcs": 1, "cell hold arcs": 1, "cell recovery arcs": 1, "cell removal arcs": 1,
        "cell width arcs": 2}


def _tampered(tiny, old, new, name):
    assert old in tiny["text"], old
    p = tiny["dir"] / name
    p.write_text(tiny["text"].replace(old, new, 1))
    return p


@pytest.mark.parametrize("old, new, missing, extra, sta_ok", [
    # a conditional arc dropped
    ("    (COND B == 1'b0 (IOPATH A X", None, 1, 0, False),
    # the wrong edge on a clock arc
    ("(COND SCE == 1'b1 (IOPATH (posedge CLK) Q ", "(COND SCE == 1'b1 (IOPATH (negedge CLK) Q ", 1, 1, False),
    # a COND OpenSTA would not match
    ("(COND B == 1'b1 (IOPATH", "(COND (B == 1'b1) (IOPATH", 1, 1, False),
    # blanks only: OpenSTA matches it (blank-insensitive), the audit does not (byte for byte)
    ("(COND A == 1'b0 (IOPATH", "(COND A==1'b0 (IOPATH", 1, 1, True),
    # an entry written twice: extra only, nothing missing (OpenSTA takes the second)
    ("(COND B == 1'b1 (IOPATH A X", "DUPLICATE", 0, 1, None),
    # a check kind split: SETUPHOLD -> SETUP
    ("(SETUPHOLD (COND SCE == 1'b0 (negedge D))", "(SETUP (COND SCE == 1'b0 (negedge D))", 1, 1, None),
])
@pytest.mark.one_item("SDF annotation audit", "one entry of one instance deleted, added, moved to another "
                      "COND or edge, or split: missing / extra counted apart")
def test_audit_catches_altered_entries(tiny, old, new, missing, extra, sta_ok):
    if new is None:               # delete the whole line
        line = next(l for l in tiny["text"].splitlines() if old in l)
        p = tiny["dir"] / "t_deleted.sdf"
        p.write_text(tiny["text"].replace(line + "\n", ""))
    elif new == "DUPLICATE":          # the whole line twice
        line = next(l for l in tiny["text"].splitlines() if old in l)
        p = tiny["dir"] / "t_duplicate.sdf"
        p.write_text(tiny["text"].replace(line + "\n", line + "\n" + line + "\n", 1))
    elif "(SETUP (COND" in new:     # drop the hold value so the SETUP line stays well formed
        line = next(l for l in tiny["text"].splitlines() if old in l)
        new_line = line.replace(old, new).rsplit(" (", 1)[0] + ")"
        p = tiny["dir"] / "t_setup.sdf"
        p.write_text(tiny["text"].replace(line, new_line))
    else:
        p = _tampered(tiny, old, new, f"t_{abs(hash(new))}.sdf")
    s = parse_sdf(p)
    a = audit_counts(s, tiny["netlist"], load_libview(tiny["corners"]["typ"].lib))
    assert not a.ok
    assert (len(a.missing), len(a.extra)) == (missing, extra), (a.missing, a.extra)
    if sta_ok is not None:
        an = annotate(tiny["corners"]["typ"].lib, tiny["netlist"], "tiny", p)
        assert an.ok == sta_ok
        assert gates.annotation_counts(*sta_counts(an)).ok == sta_ok


@pytest.mark.one_item("SDF check-value proof", "one value of one SETUPHOLD triplet moved by one written step "
                      "(+1 ps, -1 ps) while every other value stays")
def test_check_values_equal_the_liberty_and_a_changed_value_is_caught(tiny):
    res = tiny["res"]
    slews = {r: res.runs[r].slews for r in res.runs}
    s = parse_sdf(tiny["sdf_path"])
    proofs = prove_checks(s, tiny["netlist"], res.views, slews, ANALYSIS)
    assert len(proofs) == (2 * 2 + 2 + 3) * 3           # 2 SETUPHOLD x2, RECREM x2, 3 WIDTH; 3 corners
    for q in proofs:
        v = gates.sdf_check_value(q.sdf_value, q.liberty_value, q.tolerance)
        assert v.ok and v.bar == pytest.approx(0.0005 + 1e-6), v.detail
    # one value of one triplet -- the fast setup value of the first SETUPHOLD -- moved by the smallest
    # written step (1 ps at 3 decimals of 1 ns), up and down: that value alone fails, the rest pass
    line = next(l for l in tiny["text"].splitlines() if "SETUPHOLD" in l)
    fast = re.search(r"\((-?\d+\.\d+):-?\d+\.\d+:-?\d+\.\d+\)", line).group(1)
    for step in (+0.001, -0.001):
        bumped = f"{float(fast) + step:.3f}"
        p = _tampered(tiny, line, line.replace(f"({fast}:", f"({bumped}:", 1), f"t_value_{step:+g}.sdf")
        got = prove_checks(parse_sdf(p), tiny["netlist"], res.views, slews, ANALYSIS)
        bad = [q for q in got if not q.ok]
        assert len(got) == len(proofs) and len(bad) == 1, [q.verdict().detail for q in bad]
        assert bad[0].family == "setup" and bad[0].role == "fast"
        # the value moved by one step off a value that agreed within half a step
        assert bad[0].sdf_value - bad[0].liberty_value == pytest.approx(step, abs=5.01e-4)


def test_extrapolated_corner_is_named_and_bad_input_is_refused(tiny, tmp_path):
    corners = dict(tiny["corners"])
    cold = dataclasses.replace(corners["slow"].corner, name="ss_0p81V_m55C", temperature=-55.0)
    # the slow slot's library must describe the -55 C corner (a -40 C one is refused)
    with pytest.raises(LibraryCornerError, match=r"tiny_slow.lib: given as the slow corner ss_0p81V_m55C "
                                                 r".* its nom_temperature is -40 C"):
        write_sdf(tiny["netlist"], dict(corners, slow=dataclasses.replace(corners["slow"], corner=cold)),
                  tmp_path / "w.sdf", date="test")
    lib55 = tmp_path / "tiny_slow_m55C.lib"
    lib55.write_text(corners["slow"].lib.read_text().replace("nom_temperature : -40.0;", "nom_temperature : -55;"))
    corners["slow"] = dataclasses.replace(corners["slow"], corner=cold, lib=lib55)
    out = tmp_path / "x.sdf"
    write_sdf(tiny["netlist"], corners, out, date="test")
    s = parse_sdf(out)
    assert s.header["TEMPERATURE"].values == (25, 25, -55)
    assert any("EXTRAPOLATED corner: ss_0p81V_m55C" in c for c in s.comments)
    bad = tmp_path / "bad.v"
    bad.write_text(sdf_tiny.NETLIST.replace("sg13g2_buf_1 u_out", "sg13g2_nor2_1 u_out"))
    with pytest.raises(SdfWriteError, match=r"bad.v:13: instance u_out is a sg13g2_nor2_1"):
        write_sdf(bad, tiny["corners"], tmp_path / "y.sdf")
    swapped = dict(tiny["corners"], fast=tiny["corners"]["slow"])
    with pytest.raises(SdfWriteError, match="has role slow, given as the fast corner"):
        write_sdf(tiny["netlist"], swapped, tmp_path / "z.sdf")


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

*D_NET d1 0.01
*CONN
*I u_buf:X O
*I u_xor:A I
*CAP
1 d1:1 0.01
*RES
1 u_buf:X d1:1 2.0
2 d1:1 u_xor:A 2.0
*END
"""


def test_wire_delays_become_interconnect(tiny, tmp_path):
    spef = tmp_path / "tiny.spef"
    spef.write_text(SPEF)
    out = tmp_path / "w.sdf"
    res = write_sdf(tiny["netlist"], tiny["corners"], out, spef=spef, date="test")
    s = parse_sdf(out)
    top = s.by_instance()[""]
    assert res.counts["INTERCONNECT"] == len(top.interconnects) == 10
    wire = next(i for i in top.interconnects if i.src == "u_buf/X" and i.dst == "u_xor/A")
    assert wire.values[0].max > wire.values[0].min > 0          # the RC net: a real wire delay
    assert audit_counts(s, tiny["netlist"], load_libview(tiny["corners"]["typ"].lib)).ok
    an = annotate(tiny["corners"]["typ"].lib, tiny["netlist"], "tiny", out, nets=True)
    assert an.ok and {r.kind for r in an.delay_rows} >= {"cell arcs", "internal net arcs"}
