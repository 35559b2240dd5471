* Written by hand (independent of osprey_latch.measure and the deck builders):
* the real arrival of a pin-capacitance check on a flop's data pin.
* Stimulus: a linear ramp on the input of one sg13g2_inv_1, 0-100 % in
*   {{ ramp_ns }} ns, rising from 1 ns (the net falls) and falling from 11 ns
*   (the net rises).
* The inverter drives the real pin D of one sg13g2_dfrbp_2 with CLK low and
*   RESET_B high (the flop holds; its master follows D), Q and Q_N on 3.529 fF
*   each; nothing else is on the net.
* Measured: inverter input 50 % -> the net's (the D pin's) 50 %.
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=0.3
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN in 0 PWL(0 0 1n 0 {{ 1 + ramp_ns }}n {{ vdd }} 11n {{ vdd }} {{ 11 + ramp_ns }}n 0)
* sg13g2_inv_1 pins: Y A VDD VSS
X1 net in vdd vss sg13g2_inv_1
* sg13g2_dfrbp_2 pins: Q Q_N CLK D RESET_B VDD VSS
X2 q qn vss net vdd vdd vss sg13g2_dfrbp_2
CQ q 0 3.529f
CQN qn 0 3.529f
.tran 1p 21n 0 100p
.meas tran t_fall TRIG v(in) VAL={{ vdd / 2 }} TD=0.9n RISE=1 TARG v(net) VAL={{ vdd / 2 }} TD=0.9n FALL=1
.meas tran t_rise TRIG v(in) VAL={{ vdd / 2 }} TD=10.9n FALL=1 TARG v(net) VAL={{ vdd / 2 }} TD=10.9n RISE=1
.end
