* Written by hand (independent of osprey_latch.measure and the deck builders):
* the driver side of a pin-capacitance check.
* Stimulus: a linear ramp on the input of one sg13g2_inv_1, 0-100 % in
*   {{ ramp_ns }} ns, rising from 1 ns and falling from 11 ns.
* State before each edge: the inverter settled (10 ns after the previous edge).
* Load: a capacitor of {{ cap_ff }} fF on the output, nothing else.
* Measured: input 50 % -> output 50 % (d_fall: output falls, d_rise: output
*   rises) and the output's 20 % / 80 % crossings (the 20-80 % slew).
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=0.3
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VIN in 0 PWL(0 0 1n 0 {{ 1 + ramp_ns }}n {{ vdd }} 11n {{ vdd }} {{ 11 + ramp_ns }}n 0)
* sg13g2_inv_1 pins: Y A VDD VSS
X1 out in vdd vss sg13g2_inv_1
CL out 0 {{ cap_ff }}f
.tran 1p 21n 0 100p
.meas tran d_fall TRIG v(in) VAL={{ vdd / 2 }} TD=0.9n RISE=1 TARG v(out) VAL={{ vdd / 2 }} TD=0.9n FALL=1
.meas tran f80 WHEN v(out)={{ 0.8 * vdd }} TD=0.9n FALL=1
.meas tran f20 WHEN v(out)={{ 0.2 * vdd }} TD=0.9n FALL=1
.meas tran d_rise TRIG v(in) VAL={{ vdd / 2 }} TD=10.9n FALL=1 TARG v(out) VAL={{ vdd / 2 }} TD=10.9n RISE=1
.meas tran r20 WHEN v(out)={{ 0.2 * vdd }} TD=10.9n RISE=1
.meas tran r80 WHEN v(out)={{ 0.8 * vdd }} TD=10.9n RISE=1
.end
