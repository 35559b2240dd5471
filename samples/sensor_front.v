/* sensor_front.v mapped by Yosys onto osprey_latch_tt_0p90V_25C.lib (osprey-latch sdf-report) */

module sensor_front(clk, rst_n, en, scan_en, scan_in, din, count, sample, word, scan_out);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input scan_en;
  wire scan_en;
  input scan_in;
  wire scan_in;
  input [3:0] din;
  wire [3:0] din;
  output [3:0] count;
  wire [3:0] count;
  output [3:0] sample;
  wire [3:0] sample;
  output [3:0] word;
  wire [3:0] word;
  output scan_out;
  wire scan_out;
  wire [3:0] _00_;
  wire [3:0] _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire [3:0] _17_;
  wire [3:0] _18_;
  wire [3:0] _19_;
  wire [3:0] _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire [4:0] chain;
  wire [3:0] cnt;
  wire gclk;
  wire [3:0] ln;
  wire [3:0] lp;
  wire [3:0] qn;
  wire [3:0] w;
  sg13g2_inv_1 _28_ (
    .A(lp[1]),
    .Y(_06_)
  );
  sg13g2_inv_1 _29_ (
    .A(lp[3]),
    .Y(_07_)
  );
  sg13g2_inv_1 _30_ (
    .A(cnt[2]),
    .Y(_08_)
  );
  sg13g2_inv_1 _31_ (
    .A(clk),
    .Y(_02_)
  );
  sg13g2_nand2_1 _32_ (
    .A(cnt[1]),
    .B(cnt[0]),
    .Y(_09_)
  );
  sg13g2_xor2_1 _33_ (
    .A(cnt[1]),
    .B(cnt[0]),
    .X(_20_[1])
  );
  sg13g2_and2_1 _34_ (
    .A(ln[2]),
    .B(w[2]),
    .X(_10_)
  );
  sg13g2_xor2_1 _35_ (
    .A(ln[2]),
    .B(w[2]),
    .X(_17_[2])
  );
  sg13g2_nand2_1 _36_ (
    .A(ln[1]),
    .B(w[1]),
    .Y(_11_)
  );
  sg13g2_nor2_1 _37_ (
    .A(ln[1]),
    .B(w[1]),
    .Y(_12_)
  );
  sg13g2_xor2_1 _38_ (
    .A(ln[1]),
    .B(w[1]),
    .X(_17_[1])
  );
  sg13g2_nand2_1 _39_ (
    .A(ln[0]),
    .B(w[0]),
    .Y(_13_)
  );
  sg13g2_o21ai_1 _40_ (
    .A1(_12_),
    .A2(_13_),
    .B1(_11_),
    .Y(_14_)
  );
  sg13g2_xor2_1 _41_ (
    .A(_17_[2]),
    .B(_14_),
    .X(_18_[2])
  );
  sg13g2_nor2_1 _42_ (
    .A(_06_),
    .B(lp[2]),
    .Y(_00_[2])
  );
  sg13g2_and2_1 _43_ (
    .A(_06_),
    .B(lp[0]),
    .X(_00_[1])
  );
  sg13g2_nor2_1 _44_ (
    .A(lp[0]),
    .B(_07_),
    .Y(_00_[0])
  );
  sg13g2_xor2_1 _45_ (
    .A(din[2]),
    .B(cnt[2]),
    .X(_01_[2])
  );
  sg13g2_xor2_1 _46_ (
    .A(cnt[1]),
    .B(din[1]),
    .X(_01_[1])
  );
  sg13g2_xor2_1 _47_ (
    .A(cnt[0]),
    .B(din[0]),
    .X(_01_[0])
  );
  sg13g2_xor2_1 _48_ (
    .A(ln[3]),
    .B(w[3]),
    .X(_17_[3])
  );
  sg13g2_xor2_1 _49_ (
    .A(ln[0]),
    .B(w[0]),
    .X(_17_[0])
  );
  sg13g2_a21oi_1 _50_ (
    .A1(_17_[2]),
    .A2(_14_),
    .B1(_10_),
    .Y(_15_)
  );
  sg13g2_xnor2_1 _51_ (
    .A(_17_[3]),
    .B(_15_),
    .Y(_18_[3])
  );
  sg13g2_xnor2_1 _52_ (
    .A(_17_[1]),
    .B(_13_),
    .Y(_18_[1])
  );
  sg13g2_nor2_1 _53_ (
    .A(_08_),
    .B(_09_),
    .Y(_16_)
  );
  sg13g2_xnor2_1 _54_ (
    .A(cnt[2]),
    .B(_09_),
    .Y(_20_[2])
  );
  sg13g2_xor2_1 _55_ (
    .A(cnt[3]),
    .B(_16_),
    .X(_20_[3])
  );
  sg13g2_and2_1 _56_ (
    .A(lp[2]),
    .B(_07_),
    .X(_00_[3])
  );
  sg13g2_xor2_1 _57_ (
    .A(cnt[3]),
    .B(din[3]),
    .X(_01_[3])
  );
  sg13g2_inv_1 _58_ (
    .A(clk),
    .Y(_03_)
  );
  sg13g2_inv_1 _59_ (
    .A(clk),
    .Y(_04_)
  );
  sg13g2_inv_1 _60_ (
    .A(clk),
    .Y(_05_)
  );
  sg13g2_dlhq_1 _61_ (
    .D(_01_[0]),
    .GATE(clk),
    .Q(lp[0])
  );
  sg13g2_dlhq_1 _62_ (
    .D(_01_[1]),
    .GATE(clk),
    .Q(lp[1])
  );
  sg13g2_dlhq_1 _63_ (
    .D(_01_[2]),
    .GATE(clk),
    .Q(lp[2])
  );
  sg13g2_dlhq_1 _64_ (
    .D(_01_[3]),
    .GATE(clk),
    .Q(lp[3])
  );
  sg13g2_dlhq_1 _65_ (
    .D(_00_[0]),
    .GATE(_05_),
    .Q(ln[0])
  );
  sg13g2_dlhq_1 _66_ (
    .D(_00_[1]),
    .GATE(_04_),
    .Q(ln[1])
  );
  sg13g2_dlhq_1 _67_ (
    .D(_00_[2]),
    .GATE(_03_),
    .Q(ln[2])
  );
  sg13g2_dlhq_1 _68_ (
    .D(_00_[3]),
    .GATE(_02_),
    .Q(ln[3])
  );
  sg13g2_dfrbp_2 _69_ (
    .CLK(clk),
    .D(_17_[0]),
    .Q(w[0]),
    .Q_N(_25_),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbp_2 _70_ (
    .CLK(clk),
    .D(_18_[1]),
    .Q(w[1]),
    .Q_N(_24_),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbp_2 _71_ (
    .CLK(clk),
    .D(_18_[2]),
    .Q(w[2]),
    .Q_N(_23_),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbp_2 _72_ (
    .CLK(clk),
    .D(_18_[3]),
    .Q(w[3]),
    .Q_N(_21_),
    .RESET_B(1'h1)
  );
  sg13g2_dfrbp_2 _73_ (
    .CLK(gclk),
    .D(_19_[0]),
    .Q(cnt[0]),
    .Q_N(_19_[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _74_ (
    .CLK(gclk),
    .D(_20_[1]),
    .Q(cnt[1]),
    .Q_N(_27_),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _75_ (
    .CLK(gclk),
    .D(_20_[2]),
    .Q(cnt[2]),
    .Q_N(_26_),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_2 _76_ (
    .CLK(gclk),
    .D(_20_[3]),
    .Q(cnt[3]),
    .Q_N(_22_),
    .RESET_B(rst_n)
  );
  sg13g2_lgcp_1 u_icg (
    .CLK(clk),
    .GATE(en),
    .GCLK(gclk)
  );
  sg13g2_sdfrbp_1 u_scan0 (
    .CLK(clk),
    .D(_17_[0]),
    .Q(chain[1]),
    .Q_N(qn[0]),
    .RESET_B(rst_n),
    .SCD(scan_in),
    .SCE(scan_en)
  );
  sg13g2_sdfrbp_1 u_scan1 (
    .CLK(clk),
    .D(_17_[1]),
    .Q(chain[2]),
    .Q_N(qn[1]),
    .RESET_B(rst_n),
    .SCD(chain[1]),
    .SCE(scan_en)
  );
  sg13g2_sdfrbp_1 u_scan2 (
    .CLK(clk),
    .D(_17_[2]),
    .Q(chain[3]),
    .Q_N(qn[2]),
    .RESET_B(rst_n),
    .SCD(chain[2]),
    .SCE(scan_en)
  );
  sg13g2_sdfrbp_1 u_scan3 (
    .CLK(clk),
    .D(_17_[3]),
    .Q(scan_out),
    .Q_N(qn[3]),
    .RESET_B(rst_n),
    .SCD(chain[3]),
    .SCE(scan_en)
  );
  assign _20_[0] = _19_[0];
  assign _19_[3:1] = cnt[3:1];
  assign _18_[0] = _17_[0];
  assign { chain[4], chain[0] } = { scan_out, scan_in };
  assign word = w;
  assign sample = ln;
  assign count = cnt;
endmodule
