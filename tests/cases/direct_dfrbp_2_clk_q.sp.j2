* Direct run of one grid point, written by hand (independent of osprey_latch.measure):
* sg13g2_dfrbp_2 CLK->Q, input slew {{ slew_ns }} ns (20-80 %), Q load {{ load_pf }} pF, Q_N 1 fF.
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=0.3
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VRB rb 0 {{ vdd }}
* clock: edges at 2, 12, 22 ns; full ramp = slew / 0.6
VCLK clk 0 PWL(0 0 2n 0 {{ 2 + ramp }}n {{ vdd }} 7n {{ vdd }} {{ 7 + ramp }}n 0 12n 0 {{ 12 + ramp }}n {{ vdd }} 17n {{ vdd }} {{ 17 + ramp }}n 0 22n 0 {{ 22 + ramp }}n {{ vdd }} 27n {{ vdd }})
VD d 0 PWL(0 0 9n 0 9.05n {{ vdd }} 19n {{ vdd }} 19.05n 0)
X1 q qn clk d rb vdd vss sg13g2_dfrbp_2
CQ q 0 {{ load_pf }}p
CQN qn 0 1f
.tran 1p 30n 0 100p
.meas tran q_rise TRIG v(clk) VAL={{ vdd / 2 }} TD=11.9n RISE=1 TARG v(q) VAL={{ vdd / 2 }} TD=11.9n RISE=1
.meas tran q_fall TRIG v(clk) VAL={{ vdd / 2 }} TD=21.9n RISE=1 TARG v(q) VAL={{ vdd / 2 }} TD=21.9n FALL=1
.end
