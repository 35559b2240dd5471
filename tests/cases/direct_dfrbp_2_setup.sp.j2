* Direct run written by hand (independent of osprey_latch.measure): sg13g2_dfrbp_2 D setup
* against CLK rising, D rising, both ramps {{ ramp_ps }} ps 0-100 % (slew {{ slew_ns }} ns).
* Three instances share the clock: D's 50 % crossing {{ relaxed_ps }} ps (relaxed),
* {{ inside_ps }} ps (inside the found setup) and {{ outside_ps }} ps (outside it) before CLK's 50 % crossing.
.lib {{ corner_lib }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol=1e-5 trtol=1
VDD vdd 0 {{ vdd }}
VSS vss 0 0
VRB rb 0 {{ vdd }}
* clock: a first edge at 0.1 ns loads Q = 0 (D = 0), falls at 1.2 ns; the measured edge is centred at 3 ns
VCLK clk 0 PWL(0 0 100p 0 {{ 100 + ramp_ps }}p {{ vdd }} 1200p {{ vdd }} {{ 1200 + ramp_ps }}p 0 {{ 3000 - ramp_ps / 2 }}p 0 {{ 3000 + ramp_ps / 2 }}p {{ vdd }})
{% for name, sep in (("relaxed", relaxed_ps), ("inside", inside_ps), ("outside", outside_ps)) -%}
VD_{{ name }} d_{{ name }} 0 PWL(0 0 {{ 3000 - sep - ramp_ps / 2 }}p 0 {{ 3000 - sep + ramp_ps / 2 }}p {{ vdd }})
X{{ name }} q_{{ name }} qn_{{ name }} clk d_{{ name }} rb vdd vss sg13g2_dfrbp_2
C{{ name }} q_{{ name }} 0 1f
CN{{ name }} qn_{{ name }} 0 1f
.meas tran d_{{ name }} TRIG v(clk) VAL={{ vdd / 2 }} TD=2900p RISE=1 TARG v(q_{{ name }}) VAL={{ vdd / 2 }} TD=2900p RISE=LAST
.meas tran dn_{{ name }} TRIG v(clk) VAL={{ vdd / 2 }} TD=2900p RISE=1 TARG v(qn_{{ name }}) VAL={{ vdd / 2 }} TD=2900p FALL=LAST
.meas tran end_{{ name }} FIND v(q_{{ name }}) AT=4500p
{% endfor -%}
.tran 1p 4600p 0 100p
.end
