// Latch-based design: positive-enable latches (map onto sg13g2_dlhq_1) and
// negative-enable latches with an asynchronous active-low reset (sg13g2_dllrq_1).
module latches (input g, input g_n, input rst_n, input [1:0] d, output reg [1:0] qp, output reg [1:0] qn);
  always @*
    if (g)
      qp = {d[0] & d[1], d[0] | d[1]};
  always @*
    if (!rst_n)
      qn = 2'b00;
    else if (!g_n)
      qn = {d[1], ~d[0]};
endmodule
