"""Verilog models generated from the cell descriptions: paths Icarus honours,
behaviour from the descriptions."""
import re

import pytest

from osprey_latch.cells import DEFAULT_CELLS, load_cells
from osprey_latch.sdf.icarus import run_icarus
from osprey_latch.verilog import render_cell, render_models, write_models


@pytest.fixture(scope="module")
def cells():
    return {c.name: c for c in load_cells(list(DEFAULT_CELLS))}


def test_all_models_compile(tmp_path, cells):
    m = write_models(tmp_path / "m.v", list(cells.values()), "1ns/1ps")
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; initial $finish; endmodule\n")
    run = run_icarus([tb, m], "tb", "typ", workdir=tmp_path)
    assert "$finish" in run.output
    text = m.read_text()
    assert text.count("`timescale 1ns/1ps") == len(cells)
    assert not re.search(r"^\s*ifnone", text, re.M)


def test_scan_flop_has_explicit_paths_for_both_sce_values(cells):
    v = render_cell(cells["sg13g2_sdfrbp_1"])
    assert "if (SCE == 1'b0) (posedge CLK => (Q +: D)) = (0, 0);" in v
    assert "if (SCE == 1'b1) (posedge CLK => (Q +: SCD)) = (0, 0);" in v
    assert "if (SCE == 1'b0) (posedge CLK => (Q_N -: D)) = (0, 0);" in v
    assert "(negedge RESET_B => (Q +: RESET_B)) = (0, 0);" in v       # clear: Q falls as RESET_B falls
    assert "(negedge RESET_B => (Q_N -: RESET_B)) = (0, 0);" in v
    # one path per Liberty arc of the description
    n_arcs = sum(len(a.outputs) for a in cells["sg13g2_sdfrbp_1"].delay_arcs)
    assert len(re.findall(r"\) = \(0, 0\);", v)) == n_arcs


def test_conditional_combinational_paths_use_sdf_cond(cells):
    v = render_cell(cells["sg13g2_xor2_1"])
    assert "if (B == 1'b0) (A => X) = (0, 0);" in v and "if (B == 1'b1) (A => X) = (0, 0);" in v


TB = """`timescale 1ns/1ps
module tb;
  reg CLK = 0, D = 0, RB = 1, SB = 1, SCD = 0, SCE = 0, G = 0, GATE = 0;
  wire Q, QN, LQ, GCLK;
  sg13g2_sdfbbp_1 ff (.Q(Q), .Q_N(QN), .CLK(CLK), .D(D), .RESET_B(RB), .SCD(SCD), .SCE(SCE), .SET_B(SB));
  sg13g2_dlhq_1 lat (.Q(LQ), .D(D), .GATE(G));
  sg13g2_lgcp_1 cg (.GCLK(GCLK), .CLK(CLK), .GATE(GATE));
  initial begin
    #1 D = 1; #1 CLK = 1; #1 $display("A %b%b", Q, QN);          // captures D
    #1 CLK = 0; SCE = 1; SCD = 0; #1 CLK = 1; #1 $display("B %b%b", Q, QN);   // scan path
    #1 RB = 0; SB = 0; #1 $display("C %b%b", Q, QN);              // both asserted: H, L
    #1 SB = 1; #1 $display("D %b%b", Q, QN);                      // clear only
    #1 RB = 1; CLK = 0; D = 0; G = 1; #1 $display("E %b", LQ);    // latch transparent
    #1 G = 0; #1 D = 1; #1 $display("F %b", LQ);                  // latch holds
    #1 GATE = 1; #1 CLK = 1; #1 $display("G %b", GCLK);           // gate latched while CLK low
    #1 GATE = 0; #1 $display("H %b", GCLK);                       // CLK high: gate held
    #1 CLK = 0; #1 CLK = 1; #1 $display("I %b", GCLK);            // gate off latched
    $finish;
  end
endmodule
"""


def test_behaviour_follows_the_descriptions(tmp_path, cells):
    m = tmp_path / "m.v"
    m.write_text(render_models([cells[n] for n in ("sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1")]))
    tb = tmp_path / "tb.v"
    tb.write_text(TB)
    out = run_icarus([tb, m], "tb", "typ", workdir=tmp_path).output
    got = dict(l.split() for l in out.splitlines() if re.match(r"^[A-I] ", l))
    assert got == {"A": "10", "B": "01", "C": "10", "D": "01", "E": "0", "F": "0", "G": "1", "H": "1", "I": "0"}
