// sensor_front: a design of the project's own for the SDF of a user's design
// (osprey-latch specification, 6 and 8.4-8.8), larger than the 4-bit counter.
//  - a clock gate (sg13g2_lgcp_1, instantiated) gating a bank of reset flops:
//    a 4-bit counter with an asynchronous active-low reset (sg13g2_dfrbp_2);
//  - a positive latch stage (open while clk is high: sg13g2_dlhq_1) and a
//    negative latch stage (open while clk is low).  Yosys 0.69 (dfflegalize)
//    maps a latch without reset onto a library latch without reset whatever
//    its enable polarity, adding an inverter: the negative stage is
//    sg13g2_dlhq_1 on an inverted clk;
//  - a register without reset (sg13g2_dfrbp_2 with RESET_B tied off);
//  - a scan chain of four sg13g2_sdfrbp_1 (instantiated), functional input
//    from the register and the latches, scan input from the previous stage.
// Mapped by Yosys onto one of the project's libraries (the two instantiated
// cells are read from it as black boxes).
module sensor_front (
  input        clk,
  input        rst_n,
  input        en,
  input        scan_en,
  input        scan_in,
  input  [3:0] din,
  output [3:0] count,
  output [3:0] sample,
  output [3:0] word,
  output       scan_out
);
  wire gclk;
  sg13g2_lgcp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));

  reg [3:0] cnt;
  always @(posedge gclk or negedge rst_n)
    if (!rst_n)
      cnt <= 4'd0;
    else
      cnt <= cnt + 4'd1;
  assign count = cnt;

  reg [3:0] lp;
  always @*
    if (clk)
      lp = din ^ cnt;

  reg [3:0] ln;
  always @*
    if (!clk)
      ln = {lp[2:0], lp[3]} & ~lp;
  assign sample = ln;

  reg [3:0] w;
  always @(posedge clk)
    w <= w + ln;
  assign word = w;

  wire [4:0] chain;
  wire [3:0] qn;
  assign chain[0] = scan_in;
  sg13g2_sdfrbp_1 u_scan0 (.CLK(clk), .D(w[0] ^ ln[0]), .SCD(chain[0]), .SCE(scan_en), .RESET_B(rst_n),
                           .Q(chain[1]), .Q_N(qn[0]));
  sg13g2_sdfrbp_1 u_scan1 (.CLK(clk), .D(w[1] ^ ln[1]), .SCD(chain[1]), .SCE(scan_en), .RESET_B(rst_n),
                           .Q(chain[2]), .Q_N(qn[1]));
  sg13g2_sdfrbp_1 u_scan2 (.CLK(clk), .D(w[2] ^ ln[2]), .SCD(chain[2]), .SCE(scan_en), .RESET_B(rst_n),
                           .Q(chain[3]), .Q_N(qn[2]));
  sg13g2_sdfrbp_1 u_scan3 (.CLK(clk), .D(w[3] ^ ln[3]), .SCD(chain[3]), .SCE(scan_en), .RESET_B(rst_n),
                           .Q(chain[4]), .Q_N(qn[3]));
  assign scan_out = chain[4];
endmodule
