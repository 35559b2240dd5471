"""SDF reader: triplets, COND text, checks, and errors that name the line."""
import pytest

from osprey_latch.sdf.parse import SdfError, parse_sdf_text

TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "d")
 (VOLTAGE 0.99:0.9:0.81)
 (TEMPERATURE 25:25:-40)
 (TIMESCALE 1ns)
 // a comment
 (CELL (CELLTYPE "c") (INSTANCE u1)
  (DELAY (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.1:0.2:0.3) (0.11:0.21:0.31))
    (COND SCE == 1'b0 (IOPATH (posedge CLK) Q_N (1:2:3)))
    (IOPATH RESET_B Q () (0.5:0.6:0.7))
  ))
  (TIMINGCHECK
    (SETUPHOLD (COND SCE == 1'b0 (posedge D)) (posedge CLK) (0.01:0.02:0.03) (-0.01:-0.02:-0.03))
    (RECREM (posedge RESET_B) (posedge CLK) (0.1:0.2:0.3) (0.0:0.0:0.0))
    (WIDTH (negedge CLK) (0.4:0.5:0.6))
  )
 )
)
"""


def test_reads_header_paths_and_checks():
    s = parse_sdf_text(TEXT, "t.sdf")
    assert s.header["SDFVERSION"] == "3.0"
    assert s.header["VOLTAGE"].values == (0.99, 0.9, 0.81)
    assert s.header["TEMPERATURE"].values == (25.0, 25.0, -40.0)
    assert s.comments == ["a comment"]
    c = s.by_instance()["u1"]
    p = c.iopaths[0]
    assert (p.src.edge, p.src.name, p.dst, p.cond) == ("posedge", "CLK", "Q", None)
    assert p.rise_fall()[0].values == (0.1, 0.2, 0.3) and p.rise_fall()[1].select("max") == 0.31
    assert c.iopaths[1].cond == "SCE == 1'b0"           # exact source text
    assert c.iopaths[1].rise_fall()[1].values == (1, 2, 3)   # one value: rise and fall
    assert c.iopaths[2].values[0] is None                # () = no rise
    sh, rr, w = c.checks
    assert sh.kind == "SETUPHOLD" and sh.ports[0].cond == "SCE == 1'b0" and sh.ports[0].edge == "posedge"
    assert sh.values[1].values == (-0.01, -0.02, -0.03)
    assert rr.kind == "RECREM" and w.kind == "WIDTH" and w.ports[0].edge == "negedge"
    assert s.timescale_seconds == pytest.approx(1e-9)
    assert s.decimals() == 2 and s.resolution_seconds == pytest.approx(1e-11)


@pytest.mark.parametrize("bad, msg", [
    (TEXT.replace("(0.1:0.2:0.3) (0.11", "(0.1:0.2) (0.11"), "t.sdf:10: value (0.1:0.2)"),
    (TEXT.replace("(TIMESCALE 1ns)", "(TIMESCALE 2ns)"), "TIMESCALE '2ns'"),
    (TEXT.replace("(WIDTH (negedge CLK) (0.4:0.5:0.6))", "(SKEW A B (1))"), "t.sdf:17: timing check 'SKEW'"),
    (TEXT[:-3], "'(' is never closed"),
])
def test_errors_name_file_and_line(bad, msg):
    with pytest.raises(SdfError, match=msg.replace("(", r"\(").replace(")", r"\)")):
        parse_sdf_text(bad, "t.sdf")
