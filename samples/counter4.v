/* counter4_areset.v mapped by Yosys onto osprey_latch_tt_0p90V_25C.lib (osprey-latch sdf-report) */

module counter4(clk, rst_n, en, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  output [3:0] q;
  wire [3:0] q;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire [3:0] _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  sg13g2_inv_1 _14_ (
    .A(q[0]),
    .Y(_04_)
  );
  sg13g2_inv_1 _15_ (
    .A(q[2]),
    .Y(_05_)
  );
  sg13g2_nand2_1 _16_ (
    .A(_10_[0]),
    .B(en),
    .Y(_06_)
  );
  sg13g2_o21ai_1 _17_ (
    .A1(_04_),
    .A2(en),
    .B1(_06_),
    .Y(_00_)
  );
  sg13g2_and2_1 _18_ (
    .A(q[0]),
    .B(en),
    .X(_07_)
  );
  sg13g2_nand2_1 _19_ (
    .A(q[1]),
    .B(_07_),
    .Y(_08_)
  );
  sg13g2_xor2_1 _20_ (
    .A(q[1]),
    .B(_07_),
    .X(_01_)
  );
  sg13g2_nor2_1 _21_ (
    .A(_05_),
    .B(_08_),
    .Y(_09_)
  );
  sg13g2_xnor2_1 _22_ (
    .A(q[2]),
    .B(_08_),
    .Y(_02_)
  );
  sg13g2_xor2_1 _23_ (
    .A(q[3]),
    .B(_09_),
    .X(_03_)
  );
  sg13g2_dfrbp_2 _24_ (
    .CLK(clk),
    .D(_00_),
    .Q(q[0]),
    .Q_N(_10_[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _25_ (
    .CLK(clk),
    .D(_01_),
    .Q(q[1]),
    .Q_N(_13_),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _26_ (
    .CLK(clk),
    .D(_02_),
    .Q(q[2]),
    .Q_N(_12_),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _27_ (
    .CLK(clk),
    .D(_03_),
    .Q(q[3]),
    .Q_N(_11_),
    .RESET_B(rst_n)
  );
  assign _10_[3:1] = q[3:1];
endmodule
