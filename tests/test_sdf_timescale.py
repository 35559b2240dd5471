"""check-timescale / sim refuse timescales that would make the SDF lie."""
import pytest

from osprey_latch.cli import main
from osprey_latch.sdf.parse import parse_sdf_text
from osprey_latch.sdf.timescale import check_timescales, model_timescale_for, module_timescales

SDF_NS = """(DELAYFILE (SDFVERSION "3.0") (TIMESCALE 1ns)
 (CELL (CELLTYPE "cellx") (INSTANCE u) (DELAY (ABSOLUTE (IOPATH A Y (0.095:0.112:0.148))))))"""
SDF_PS = SDF_NS.replace("1ns", "1ps").replace("0.095:0.112:0.148", "95:112:148")


def _v(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return p


def model(ts):
    return f"`timescale {ts}\nmodule cellx (Y, A); output Y; input A; assign Y = A;\n" \
           "specify (A => Y) = (0, 0); endspecify\nendmodule\n"


def test_safe_combination_passes(tmp_path):
    sdf = parse_sdf_text(SDF_NS, "x.sdf")
    tb = _v(tmp_path, "tb.v", "`timescale 1ns/1ps\nmodule tb; endmodule\n")
    m = _v(tmp_path, "m.v", model("1ns/1ps"))
    assert check_timescales(sdf, [tb, m]) == []
    assert model_timescale_for(sdf) == "1ns/1ps"
    assert model_timescale_for(parse_sdf_text(SDF_PS, "p.sdf")) == "1ps/1ps"


def test_refuses_model_unit_other_than_sdf_timescale(tmp_path):
    sdf = parse_sdf_text(SDF_PS, "p.sdf")
    m = _v(tmp_path, "m.v", model("1ns/1ps"))
    (p,) = check_timescales(sdf, [m])
    assert "cell model" in p and "x1000" in p and "TIMESCALE is 1ps" in p


def test_refuses_testbench_coarser_than_sdf(tmp_path):
    sdf = parse_sdf_text(SDF_PS, "p.sdf")
    tb = _v(tmp_path, "tb.v", "`timescale 1ns/1ns\nmodule tb; endmodule\n")
    m = _v(tmp_path, "m.v", model("1ps/1ps"))
    (p,) = check_timescales(sdf, [tb, m])
    assert "module tb" in p and "coarser than the SDF TIMESCALE 1ps" in p


def test_refuses_precision_coarser_than_resolution(tmp_path):
    sdf = parse_sdf_text(SDF_NS, "x.sdf")          # 3 decimals of 1ns: 1 ps steps
    tb = _v(tmp_path, "tb.v", "`timescale 1ns/10ps\nmodule tb; endmodule\n")
    (p,) = check_timescales(sdf, [tb])
    assert "resolution 1ps" in p


def test_refuses_module_without_timescale_and_follows_compile_order(tmp_path):
    sdf = parse_sdf_text(SDF_NS, "x.sdf")
    net = _v(tmp_path, "net.v", "module top; endmodule\n")
    tb = _v(tmp_path, "tb.v", "`timescale 1ns/1ps\nmodule tb; endmodule\n")
    (p,) = check_timescales(sdf, [net, tb])
    assert "module top has no `timescale" in p
    assert check_timescales(sdf, [tb, net]) == []     # inherited, as Icarus does
    assert [m.timescale.text for m in module_timescales([tb, net])] == ["1ns/1ps", "1ns/1ps"]


def test_cli_exits_non_zero_with_message(tmp_path, capsys):
    sdf = _v(tmp_path, "p.sdf", SDF_PS)
    m = _v(tmp_path, "m.v", model("1ns/1ps"))
    assert main(["check-timescale", "--sdf", str(sdf), str(m)]) == 2
    err = capsys.readouterr().err
    assert "refusing" in err and "x1000" in err
    ok = _v(tmp_path, "ok.v", model("1ps/1ps"))
    assert main(["check-timescale", "--sdf", str(sdf), str(ok)]) == 0


@pytest.mark.parametrize("ts, unit_ok, precision_ok", [
    ("1ns/1ps", True, True),          # the SDF's TIMESCALE and resolution
    ("100ps/1ps", False, True),       # unit one step finer than the TIMESCALE
    ("10ns/1ps", False, True),        # unit one step coarser
    ("1ns/100fs", True, True),        # precision one step finer than the resolution
    ("1ns/10ps", True, False),        # precision one step coarser
])
def test_the_rules_decide_through_the_gates(tmp_path, ts, unit_ok, precision_ok):
    """check_timescales refuses exactly where gates.timescale_unit /
    timescale_precision fail, on a cell model one step either side of the SDF
    (TIMESCALE 1ns, 3 decimals: resolution 1 ps)."""
    from osprey_latch import gates
    sdf = parse_sdf_text(SDF_NS, "x.sdf")
    (m,) = module_timescales([_v(tmp_path, "m.v", model(ts))])
    u = gates.timescale_unit(m.timescale.unit, sdf.timescale_seconds)
    p = gates.timescale_precision(m.timescale.precision, sdf.resolution_seconds)
    assert (u.ok, p.ok) == (unit_ok, precision_ok), (u.detail, p.detail)
    problems = check_timescales(sdf, [tmp_path / "m.v"])
    assert len(problems) == (not unit_ok) + (not precision_ok), problems
    assert any("cell model" in x for x in problems) == (not unit_ok)
    assert any("resolution 1ps" in x for x in problems) == (not precision_ok)


def model_named(name, ts):
    return model(ts).replace("module cellx", f"module {name}")


@pytest.mark.one_item("timescale rules over every compiled module",
                      "one of four modules (testbench, netlist, two cell models) one step off in unit or "
                      "precision, finer or coarser, while the rest are right")
@pytest.mark.parametrize("which, ts, refused", [
    ("cella", "100ps/1ps", "(cell model) uses time unit 100ps"),   # a model's unit one step finer
    ("cella", "10ns/1ps", "(cell model) uses time unit 10ns"),     # ... one step coarser
    ("cellb", "1ns/10ps", "resolution 1ps"),      # a model's precision one step coarser
    ("cellb", "1ns/100fs", None),                 # ... one step finer: still right
    ("tb", "1ns/10ps", "resolution 1ps"),         # the testbench's precision one step coarser
    ("tb", "1ns/100fs", None),
])
def test_one_module_off_among_several(tmp_path, which, ts, refused):
    sdf = parse_sdf_text(SDF_NS, "x.sdf")
    ts_of = {"tb": "1ns/1ps", "cella": "1ns/1ps", "cellb": "1ns/1ps", which: ts}
    tb = _v(tmp_path, "tb.v", f"`timescale {ts_of['tb']}\nmodule tb; endmodule\n")
    net = _v(tmp_path, "net.v", "`timescale 1ns/1ps\nmodule top; cella a (); cellb b (); endmodule\n")
    ma = _v(tmp_path, "a.v", model_named("cella", ts_of["cella"]))
    mb = _v(tmp_path, "b.v", model_named("cellb", ts_of["cellb"]))
    problems = check_timescales(sdf, [tb, net, ma, mb], model_names={"cella", "cellb"})
    if refused is None:
        assert problems == []
    else:
        assert len(problems) == 1 and refused in problems[0], problems
        assert f"module {which}" in problems[0], problems
