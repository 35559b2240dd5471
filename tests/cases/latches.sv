// Latch-based design: positive-enable latches (map onto sg13g2_dlhq_1) and
// negative-enable latches with an asynchronous active-low reset (sg13g2_dllrq_1).
module latches (input logic g, input logic g_n, input logic rst_n, input logic [1:0] d,
                output logic [1:0] qp, output logic [1:0] qn);
  always_latch
    if (g)
      qp = {d[0] & d[1], d[0] | d[1]};
  always_latch
    if (!rst_n)
      qn = 2'b00;
    else if (!g_n)
      qn = {d[1], ~d[0]};
endmodule
