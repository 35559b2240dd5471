* Written by hand (independent of osprey_latch.measure and the deck builders):
* the real stage of a pin-capacitance check.
* Stimulus: a linear ramp on the input of one sg13g2_inv_1, 0-100 % in
*   {{ ramp_ns }} ns, rising from 1 ns (the net falls) and falling from 11 ns
*   (the net rises).
* The inverter drives the real pin A of one sg13g2_nand2_1 (B tied to VDD), whose
*   output Y carries 3.529 fF; nothing else is on the net.
* State before each edge: settled (10 ns after the previous edge).
* Measured: inverter input 50 % -> nand2 output 50 % (t_fall: the net falls,
*   t_rise: the net rises).
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=0.3
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN in 0 PWL(0 0 1n 0 {{ 1 + ramp_ns }}n {{ vdd }} 11n {{ vdd }} {{ 11 + ramp_ns }}n 0)
* sg13g2_inv_1 pins: Y A VDD VSS
X1 net in vdd vss sg13g2_inv_1
* sg13g2_nand2_1 pins: Y A B VDD VSS
X2 y net vdd vdd vss sg13g2_nand2_1
CL y 0 3.529f
.tran 1p 21n 0 100p
.meas tran t_fall TRIG v(in) VAL={{ vdd / 2 }} TD=0.9n RISE=1 TARG v(y) VAL={{ vdd / 2 }} TD=0.9n RISE=1
.meas tran t_rise TRIG v(in) VAL={{ vdd / 2 }} TD=10.9n FALL=1 TARG v(y) VAL={{ vdd / 2 }} TD=10.9n FALL=1
.end
