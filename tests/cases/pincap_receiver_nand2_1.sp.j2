* Written by hand (independent of osprey_latch.measure and the deck builders):
* the receiver side of a pin-capacitance check.
* Stimulus: a linear ramp on pin A of one sg13g2_nand2_1, 0-100 % in
*   {{ ramp_ns }} ns, {{ 'rising' if rise else 'falling' }} from 1 ns; B tied to VDD (the
*   state in which Y follows A, inverted).
* Load: 3.529 fF on Y (the reference load: the delay grid's third load).
* Measured: A 50 % -> Y 50 %.
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=0.3
VDD vdd 0 {{ vdd }}
VSS vss 0 0
{% if rise -%}
VA a 0 PWL(0 0 1n 0 {{ 1 + ramp_ns }}n {{ vdd }})
{% else -%}
VA a 0 PWL(0 {{ vdd }} 1n {{ vdd }} {{ 1 + ramp_ns }}n 0)
{% endif -%}
* sg13g2_nand2_1 pins: Y A B VDD VSS
X1 y a vdd vdd vss sg13g2_nand2_1
CL y 0 3.529f
.tran 1p 12n 0 100p
.meas tran d TRIG v(a) VAL={{ vdd / 2 }} TD=0.9n {{ 'RISE' if rise else 'FALL' }}=1 TARG v(y) VAL={{ vdd / 2 }} TD=0.9n {{ 'FALL' if rise else 'RISE' }}=1
.end
