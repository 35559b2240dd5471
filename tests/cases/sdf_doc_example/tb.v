// Documented-example testbench: drive A of one NAND2 (B held high) and print
// when Y moves.  The testbench runs at 1ns/1ps as in the reference; the cell
// model must use the SDF's TIMESCALE (1ps) as its unit.
`timescale 1ns/1ps
module doc_tb;
  reg A = 1'b0, B = 1'b1;
  wire Y;
  real t_in = 0.0;
  sg13g2_nand2_1 g5 (.Y(Y), .A(A), .B(B));
  initial begin
    $sdf_annotate(`SDF_FILE);
    #10  A = 1'b1; t_in = $realtime;     // Y falls: fall value
    #500 A = 1'b0; t_in = $realtime;     // Y rises: rise value
    #500 $finish;                        // long enough to see a x1000 mistake too
  end
  always @(Y) if ($realtime > 5)
    $display("OSPREY_EDGE %s %.6f %.6f", Y ? "rise" : "fall", $realtime, $realtime - t_in);
endmodule
