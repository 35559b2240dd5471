# Timing checks at `typ_1p20V_25C` against the kit's shipped tables

Made by `osprey-latch compare-constraints --corners typ_1p20V_25C`. Corner: typ_1p20V_25C (mos_tt, 1.2 V, 25 C, typ).
Cells: sg13g2_lgcp_1, sg13g2_slgcp_1, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfrbp_1, sg13g2_sdfbbp_1, sg13g2_dfrbp_2. Every value is a root search over this project's own
ngspice runs (osprey_latch/measure/constraint.py, osprey_latch/measure/search.py); the shipped
library is read only to compare. Error = (ours - shipped) / shipped.

## Method

- **Pushout criterion, X = 10 %.** Where the output must switch, a separation passes when the output starts and ends at the right rails (within 10 % of VDD) and its delay is at most (1 + X) times the delay at the relaxed end of the search, measured in the same deck. The delay runs from the event the output follows (the related edge for flops and clock gates; the constrained pin for transparent latches, D -> Q and RESET_B -> Q) to the output's *last* 50 % crossing, so a late recovery counts in full. Where the output must hold (clock gate kept off, latch closed before new data, reset still holding the state), its largest excursion must stay within X = 10 % of VDD. Why 10 %: it is the common library-characterisation pushout; 5 % moves setup/hold into the flat, noise-limited part of the pushout curve, 20 % is already close to metastability (see the study below). The excursion limit equals the project's settle tolerance for an output at its rail.
- **Sign convention.** setup/recovery: constrained pin's 50 % crossing before the related edge's 50 % crossing; hold/removal: after it. Larger is always safer; hold is searched from the other side with the same criterion. Pulse width: between the pulse's two 50 % crossings, both ramps at the table slew; never shorter than one full ramp (slew / 0.6), so at large slews the shortest full-swing pulse already passes and the value is that floor (counted apart below).
- **Search.** Bracketing root search on the continuous criterion (secant on 1/pushout or on log(excursion), bisection as the safeguard, a last pair of probes straddling the estimate); the bracket ends when it is at most **2 ps** wide and the passing end is reported. Table corners are searched first; the other edge points start from a prediction linear in sqrt(slew) between corners, interior points from a Coons patch over the measured edges. Each round of all points runs as one joblib pool (osprey_latch.steps.run_steps). A curve whose relaxed end does not pass, or whose far end passes, stops with an error naming the deck.
- **Transient.** `.tran 1p <stop> 0 100p`, reltol 1e-05, trtol 1 (constraint.sp.j2, set in the module, not inherited). Output load: the delay grid's smallest load.
- **Starting state.** A flop's probe starts from the state a clock pulse at the fastest slew loads (a latch's or clock gate's pulse-width probe: a closing edge). That prefix runs once per curve in a state deck, which settles and reads every node of the cell; each probe starts at the prefix's end with every node given as `.ic` (kept through the operating point, so charge on undriven nodes stays as the transient left it). Against probes that run the prefix themselves: all 344 checks of sg13g2_sdfbbp_1 at typ_1p20V_25C within 1.1 ps, median 0.01 ps; the prefix was about 40 % of a probe's ngspice time. State decks are not counted in the runs per point below (the speed measurement counts them).
- **Near zero.** Points whose shipped value is within 50 ps of zero are compared in ps, not %.
- **Scan pins.** D with SCE = 0 (`when !SCE`), SCD with SCE = 1 (`when SCE`); SCE with D != SCD, both ways (D=0/SCD=1 and D=1/SCD=0), keeping the larger value per point. Shipped checks have no `when`; they are matched as unconditional.

## Per check type

Bar: median |error| <= 25 % where |shipped| >= 50 ps.

| check | points (not near zero) | median abs % | p90 abs % | worst % | median signed % | near-zero points | near-zero median abs ps | p90 ps | worst ps | mpw at floor | bar |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| setup | 343 | 5.2 | 29.5 | -243.0 | +4.1 | 41 | 7.4 | 31.6 | +100.4 | 0 | pass |
| hold | 323 | 5.9 | 29.9 | -126.0 | -0.9 | 61 | 9.8 | 33.7 | +97.5 | 0 | pass |
| recovery | 66 | 6.7 | 22.2 | -50.0 | +4.6 | 14 | 8.7 | 20.1 | +25.4 | 0 | pass |
| removal | 65 | 4.2 | 18.2 | +37.0 | -1.0 | 15 | 3.9 | 18.7 | -23.5 | 0 | pass |
| mpw | 16 | 9.6 | 63.4 | -70.3 | +0.6 | 0 | - | - | - | 48 | pass |

![setup](constraints_typ_1p20V_25C_setup.png)
![hold](constraints_typ_1p20V_25C_hold.png)
![recovery](constraints_typ_1p20V_25C_recovery.png)
![removal](constraints_typ_1p20V_25C_removal.png)
![mpw](constraints_typ_1p20V_25C_mpw.png)

## Per cell and check

| cell | check | table | points | median abs % | worst % | near-zero | median abs ps |
|---|---|---|---:|---:|---:|---:|---:|
| sg13g2_dfrbp_2 | CLK vs CLK min_pulse_width | fall | 1 | 16.1 | +16.1 | 0 | - |
| sg13g2_dfrbp_2 | CLK vs CLK min_pulse_width | rise | 1 | 4.4 | +4.4 | 0 | - |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | fall | 16 | 11.6 | -33.3 | 2 | 12.6 |
| sg13g2_dfrbp_2 | D vs CLK hold_rising | rise | 16 | 4.2 | -37.4 | 2 | 4.9 |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | fall | 16 | 2.4 | -7.8 | 2 | 4.1 |
| sg13g2_dfrbp_2 | D vs CLK setup_rising | rise | 16 | 6.3 | +14.1 | 3 | 4.1 |
| sg13g2_dfrbp_2 | RESET_B vs CLK recovery_rising | rise | 16 | 6.1 | +14.9 | 3 | 5.6 |
| sg13g2_dfrbp_2 | RESET_B vs CLK removal_rising | rise | 16 | 2.4 | +4.9 | 3 | 3.9 |
| sg13g2_dfrbp_2 | RESET_B vs RESET_B min_pulse_width | fall | 1 | 0.7 | +0.7 | 0 | - |
| sg13g2_dlhq_1 | D vs GATE hold_falling | fall | 16 | 1.1 | -1.6 | 5 | 0.3 |
| sg13g2_dlhq_1 | D vs GATE hold_falling | rise | 16 | 1.2 | -6.3 | 2 | 0.7 |
| sg13g2_dlhq_1 | D vs GATE setup_falling | fall | 16 | 1.3 | -4.4 | 5 | 1.8 |
| sg13g2_dlhq_1 | D vs GATE setup_falling | rise | 16 | 6.0 | +95.8 | 0 | - |
| sg13g2_dlhq_1 | GATE vs GATE min_pulse_width | rise | 1 | 4.8 | -4.8 | 0 | - |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | fall | 16 | 2.7 | +30.3 | 0 | - |
| sg13g2_dllrq_1 | D vs GATE_N hold_rising | rise | 16 | 5.2 | +16.4 | 4 | 9.0 |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | fall | 16 | 5.0 | +83.1 | 0 | - |
| sg13g2_dllrq_1 | D vs GATE_N setup_rising | rise | 16 | 1.9 | +5.7 | 4 | 3.1 |
| sg13g2_dllrq_1 | GATE_N vs GATE_N min_pulse_width | fall | 1 | 2.7 | -2.7 | 0 | - |
| sg13g2_dllrq_1 | RESET_B vs GATE_N recovery_rising | rise | 16 | 18.2 | -50.0 | 4 | 18.8 |
| sg13g2_dllrq_1 | RESET_B vs GATE_N removal_rising | rise | 16 | 15.4 | +34.5 | 3 | 12.6 |
| sg13g2_dllrq_1 | RESET_B vs RESET_B min_pulse_width | fall | 1 | 56.5 | -56.5 | 0 | - |
| sg13g2_lgcp_1 | CLK vs CLK min_pulse_width | fall | 1 | 14.1 | +14.1 | 0 | - |
| sg13g2_lgcp_1 | CLK vs CLK min_pulse_width | rise | 1 | 70.3 | -70.3 | 0 | - |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | fall | 16 | 17.2 | +70.0 | 4 | 29.4 |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 16 | 28.6 | +43.8 | 4 | 18.8 |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | fall | 16 | 17.7 | +57.8 | 2 | 29.3 |
| sg13g2_lgcp_1 | GATE vs CLK setup_rising | rise | 16 | 19.3 | +75.9 | 2 | 23.5 |
| sg13g2_sdfbbp_1 | CLK vs CLK min_pulse_width | fall | 1 | 43.4 | +43.4 | 0 | - |
| sg13g2_sdfbbp_1 | CLK vs CLK min_pulse_width | rise | 1 | 11.7 | +11.7 | 0 | - |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | fall | 16 | 4.1 | -7.5 | 2 | 4.6 |
| sg13g2_sdfbbp_1 | D vs CLK hold_rising when !SCE | rise | 16 | 3.2 | -26.7 | 2 | 5.0 |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | fall | 16 | 4.4 | -42.3 | 2 | 14.7 |
| sg13g2_sdfbbp_1 | D vs CLK setup_rising when !SCE | rise | 16 | 3.2 | +9.1 | 3 | 10.4 |
| sg13g2_sdfbbp_1 | RESET_B vs CLK recovery_rising | rise | 16 | 1.0 | -20.1 | 2 | 1.6 |
| sg13g2_sdfbbp_1 | RESET_B vs CLK removal_rising | rise | 16 | 3.5 | -6.3 | 3 | 2.7 |
| sg13g2_sdfbbp_1 | RESET_B vs RESET_B min_pulse_width | fall | 1 | 7.0 | -7.0 | 0 | - |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | fall | 16 | 4.0 | -8.1 | 2 | 5.3 |
| sg13g2_sdfbbp_1 | SCD vs CLK hold_rising when SCE | rise | 16 | 2.4 | +5.6 | 2 | 11.3 |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | fall | 16 | 6.8 | +46.3 | 1 | 26.2 |
| sg13g2_sdfbbp_1 | SCD vs CLK setup_rising when SCE | rise | 16 | 3.7 | +13.9 | 2 | 14.1 |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | fall | 16 | 6.5 | -24.1 | 2 | 3.0 |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 16 | 37.6 | -126.0 | 3 | 59.1 |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | fall | 16 | 8.9 | -189.0 | 2 | 77.8 |
| sg13g2_sdfbbp_1 | SCE vs CLK setup_rising | rise | 16 | 4.0 | +66.2 | 2 | 13.0 |
| sg13g2_sdfbbp_1 | SET_B vs CLK recovery_rising | rise | 16 | 12.6 | +29.6 | 3 | 17.0 |
| sg13g2_sdfbbp_1 | SET_B vs CLK removal_rising | rise | 16 | 10.9 | +37.0 | 3 | 13.5 |
| sg13g2_sdfbbp_1 | SET_B vs SET_B min_pulse_width | fall | 1 | 8.2 | -8.2 | 0 | - |
| sg13g2_sdfrbp_1 | CLK vs CLK min_pulse_width | rise | 1 | 0.4 | +0.4 | 0 | - |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | fall | 16 | 7.3 | -15.1 | 3 | 11.8 |
| sg13g2_sdfrbp_1 | D vs CLK hold_rising when !SCE | rise | 16 | 2.6 | -15.8 | 1 | 4.2 |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | fall | 16 | 2.9 | +5.5 | 1 | 3.7 |
| sg13g2_sdfrbp_1 | D vs CLK setup_rising when !SCE | rise | 16 | 5.2 | +6.6 | 1 | 0.4 |
| sg13g2_sdfrbp_1 | RESET_B vs CLK recovery_rising | rise | 16 | 6.2 | +19.4 | 2 | 5.6 |
| sg13g2_sdfrbp_1 | RESET_B vs CLK removal_rising | rise | 16 | 2.9 | +5.5 | 3 | 3.9 |
| sg13g2_sdfrbp_1 | RESET_B vs RESET_B min_pulse_width | fall | 1 | 1.6 | +1.6 | 0 | - |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | fall | 16 | 5.2 | -15.4 | 3 | 9.3 |
| sg13g2_sdfrbp_1 | SCD vs CLK hold_rising when SCE | rise | 16 | 2.8 | -15.9 | 1 | 4.2 |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | fall | 16 | 2.7 | +5.5 | 1 | 3.7 |
| sg13g2_sdfrbp_1 | SCD vs CLK setup_rising when SCE | rise | 16 | 4.5 | +6.4 | 1 | 0.4 |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | fall | 16 | 4.2 | -12.7 | 3 | 9.0 |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 16 | 23.0 | -113.8 | 1 | 97.5 |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 16 | 23.8 | -243.0 | 1 | 100.4 |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | rise | 16 | 5.5 | +33.3 | 1 | 0.9 |
| sg13g2_slgcp_1 | CLK vs CLK min_pulse_width | fall | 1 | 11.1 | +11.1 | 0 | - |
| sg13g2_slgcp_1 | CLK vs CLK min_pulse_width | rise | 1 | 70.3 | -70.3 | 0 | - |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | fall | 16 | 9.6 | +19.9 | 2 | 12.8 |
| sg13g2_slgcp_1 | GATE vs CLK hold_rising | rise | 16 | 22.8 | +48.9 | 4 | 23.9 |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | fall | 16 | 5.0 | -25.2 | 2 | 6.4 |
| sg13g2_slgcp_1 | GATE vs CLK setup_rising | rise | 16 | 16.9 | -61.7 | 0 | - |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | fall | 16 | 9.8 | +18.1 | 3 | 11.5 |
| sg13g2_slgcp_1 | SCE vs CLK hold_rising | rise | 16 | 20.6 | +40.0 | 4 | 23.6 |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | fall | 16 | 4.0 | -20.1 | 3 | 9.2 |
| sg13g2_slgcp_1 | SCE vs CLK setup_rising | rise | 16 | 14.6 | -59.8 | 0 | - |

Matching: 736 points by exact, 256 points by unconditional.

Measured but not compared (no shipped twin):

- sg13g2_sdfrbp_1 CLK vs CLK min_pulse_width fall_constraint: no shipped table

Shipped checks not measured here: `non_seq_setup_rising` / `non_seq_hold_rising` of SET_B against RESET_B on sg13g2_sdfbbp_1 (not among the specification's checks, 4.1-4.3).

## Largest differences and what was measured about them

| cell | check | table | median abs % | median (ours - shipped) ps |
|---|---|---|---:|---:|
| sg13g2_slgcp_1 | CLK vs CLK min_pulse_width | rise | 70.3 | -161.9 |
| sg13g2_lgcp_1 | CLK vs CLK min_pulse_width | rise | 70.3 | -161.9 |
| sg13g2_dllrq_1 | RESET_B vs RESET_B min_pulse_width | fall | 56.5 | -101.3 |
| sg13g2_sdfbbp_1 | CLK vs CLK min_pulse_width | fall | 43.4 | +55.5 |
| sg13g2_sdfbbp_1 | SCE vs CLK hold_rising | rise | 37.6 | +109.3 |
| sg13g2_lgcp_1 | GATE vs CLK hold_rising | rise | 28.6 | -42.3 |
| sg13g2_sdfrbp_1 | SCE vs CLK setup_rising | fall | 23.8 | +58.5 |
| sg13g2_sdfrbp_1 | SCE vs CLK hold_rising | rise | 23.0 | +56.9 |

- Flops: the criterion judges Q and Q_N; Q_N, with the shorter delay, reaches 10 % pushout first. The pushout study below gives the size of that choice on sg13g2_dfrbp_2 (column 'Q only').
- sg13g2_lgcp_1 GATE vs CLK, GATE rising: setup differs from shipped by a median +39.4 ps, hold by -42.3 ps, the capture window (setup + hold) by +0.4 ps. The window where GATE must not move is about as wide as the shipped one but sits earlier against the CLK pin: the enable latch closes earlier after CLK's 50 % crossing here than in the shipped characterisation (a possible cause, not measured here: the kit netlists carry no wiring parasitics). The hold side is a quiet check and does not move with X (its excursion is a cliff).
- sg13g2_slgcp_1 GATE vs CLK, GATE rising: setup differs from shipped by a median +32.0 ps, hold by -41.6 ps, the capture window (setup + hold) by -6.5 ps. The window where GATE must not move is about as wide as the shipped one but sits earlier against the CLK pin: the enable latch closes earlier after CLK's 50 % crossing here than in the shipped characterisation (a possible cause, not measured here: the kit netlists carry no wiring parasitics). The hold side is a quiet check and does not move with X (its excursion is a cliff).
- sg13g2_lgcp_1 CLK high pulse: 68 ps against 230 ps shipped. The test holds GATE = 1 and asks GCLK to rise with <= 10 % pushout and reach within 10 % of VDD; nothing inside the cell needs a longer high phase for that, so the shipped value is not reproduced by this criterion.
- sg13g2_slgcp_1 CLK high pulse: 68 ps against 230 ps shipped. The test holds GATE = 1 and asks GCLK to rise with <= 10 % pushout and reach within 10 % of VDD; nothing inside the cell needs a longer high phase for that, so the shipped value is not reproduced by this criterion.
- sg13g2_dllrq_1 RESET_B low pulse: 78 ps against 179 ps shipped. Test: the state holds the value the pin overrides, clock or gate idle; the output must switch with <= 10 % pushout (from the pin's edge) and keep the new value after the release.
- sg13g2_sdfbbp_1 CLK low pulse: 183 ps against 128 ps shipped. Test: data change while the clock is high; the edge that ends the low pulse must capture them with <= 10 % pushout.

## Runs per point and resolution

996 table points in 46 tables (each searched side-input case counts its own runs). ngspice runs per point: **median 4**, mean 4.8, p90 9, max 16 (target: median <= 10). A run is one deck. The first deck of a point holds two probes around its guess, plus the relaxed end when the point measures its own reference delay, each probe a separate cell instance; later decks hold one probe, or two to close the bracket. Probes (cell instances simulated) per point: median 6, mean 6.8. Search resolution: 2 ps (final bracket width; the reported value is its passing end).
Characterising all 7 cells (delay, capacitance and checks) took 7 s wall here: 0 ngspice runs, 7826 cache hits.

## Pushout study

`sg13g2_dfrbp_2` D vs CLK, the four table corners (rows: constrained slew index, related slew index), searched with X = 5, 10 and 20 % (values in ps):

| check | table | point | X = 5 % | X = 10 % | X = 20 % | 5 % - 10 % | 20 % - 10 % | X = 10 %, Q only | shipped |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|
| hold_rising | fall | (0,0) | -7.0 | -16.3 | -27.5 | +9.3 | -11.2 | -22.2 | -31.8 |
| hold_rising | fall | (0,3) | 231.3 | 214.6 | 208.0 | +16.7 | -6.7 | 211.9 | 209.6 |
| hold_rising | fall | (3,0) | -179.5 | -280.1 | -373.9 | +100.6 | -93.8 | -331.2 | -420.1 |
| hold_rising | fall | (3,3) | -186.5 | -228.4 | -242.1 | +41.8 | -13.8 | -233.1 | -239.1 |
| hold_rising | rise | (0,0) | -10.3 | -35.2 | -50.9 | +24.9 | -15.7 | -40.3 | -56.2 |
| hold_rising | rise | (0,3) | 82.1 | 67.6 | 59.2 | +14.5 | -8.3 | 67.5 | 66.6 |
| hold_rising | rise | (3,0) | -130.1 | -232.9 | -322.4 | +102.8 | -89.5 | -263.4 | -336.5 |
| hold_rising | rise | (3,3) | -230.9 | -261.6 | -276.7 | +30.7 | -15.1 | -261.8 | -253.8 |
| setup_rising | fall | (0,0) | 131.3 | 123.2 | 116.0 | +8.2 | -7.2 | 120.0 | 114.9 |
| setup_rising | fall | (0,3) | -142.3 | -164.9 | -177.5 | +22.6 | -12.6 | -165.8 | -166.5 |
| setup_rising | fall | (3,0) | 678.1 | 635.2 | 611.8 | +42.8 | -23.4 | 625.4 | 609.0 |
| setup_rising | fall | (3,3) | 360.6 | 342.4 | 325.9 | +18.3 | -16.5 | 341.5 | 339.4 |
| setup_rising | rise | (0,0) | 141.9 | 125.6 | 111.4 | +16.4 | -14.1 | 118.3 | 110.0 |
| setup_rising | rise | (0,3) | -28.5 | -33.7 | -37.2 | +5.3 | -3.4 | -34.6 | -36.9 |
| setup_rising | rise | (3,0) | 616.6 | 577.7 | 541.6 | +38.9 | -36.1 | 558.1 | 511.9 |
| setup_rising | rise | (3,3) | 344.9 | 326.4 | 319.2 | +18.5 | -7.2 | 323.3 | 307.0 |

`sg13g2_lgcp_1` GATE vs CLK, the four corners, values in ps (setup_rising fall and hold_rising rise are quiet checks: GCLK must stay low, with an excursion limit of X % of VDD):

| check | table | point | X = 5 % | X = 10 % | X = 20 % | shipped |
|---|---|---|---:|---:|---:|---:|
| hold_rising | fall | (0,0) | -34.5 | -34.5 | -34.5 | -19.7 |
| hold_rising | fall | (0,3) | 161.1 | 161.1 | 161.1 | 170.7 |
| hold_rising | fall | (3,0) | -228.9 | -251.9 | -270.7 | -241.4 |
| hold_rising | fall | (3,3) | -40.1 | -44.7 | -46.7 | -3.0 |
| hold_rising | rise | (0,0) | -50.5 | -50.5 | -50.5 | -36.8 |
| hold_rising | rise | (0,3) | -37.0 | -37.0 | -37.0 | -7.5 |
| hold_rising | rise | (3,0) | -384.4 | -384.4 | -384.4 | -310.9 |
| hold_rising | rise | (3,3) | -309.2 | -309.2 | -309.2 | -237.6 |
| setup_rising | fall | (0,0) | 55.0 | 51.5 | 49.3 | 54.9 |
| setup_rising | fall | (0,3) | -122.3 | -139.6 | -149.2 | -146.0 |
| setup_rising | fall | (3,0) | 309.1 | 309.1 | 309.1 | 319.1 |
| setup_rising | fall | (3,3) | 103.5 | 83.3 | 66.4 | 62.3 |
| setup_rising | rise | (0,0) | 104.0 | 95.3 | 83.2 | 74.5 |
| setup_rising | rise | (0,3) | 149.3 | 101.5 | 62.9 | 57.7 |
| setup_rising | rise | (3,0) | 462.7 | 453.2 | 438.7 | 407.4 |
| setup_rising | rise | (3,3) | 460.8 | 402.4 | 344.9 | 326.6 |

Median shift from X = 10 % (sg13g2_dfrbp_2): X = 5 % +20.5 ps, X = 20 % -14.0 ps. Halving X costs more separation than doubling it saves: the pushout curve flattens away from the metastable point, so a small X reads its flat part and a large X sits next to the cliff.

The criterion judges every output (Q and Q_N). Judging Q alone moves these values by a median -4.0 ps (range -51.1 .. -0.0); median |ours - shipped| is 13.1 ps judging both outputs and 8.1 ps judging Q only. Both outputs are kept: a check that lets one output arrive late is not met.

## Transient step and the near-zero bound

The same searches (`sg13g2_dfrbp_2`, D setup/hold and RESET_B recovery/removal, points (0,0) and (3,3)), both run to a 0.25 ps resolution so that their difference is the transient step's, with the table settings and with a 2 ps maximum step as the reference:

| check | table | point | value ps | 2 ps-step ref ps | difference ps |
|---|---|---|---:|---:|---:|
| hold_rising | fall | (0,0) | -17.3 | -17.3 | +0.03 |
| hold_rising | fall | (3,3) | -229.1 | -228.9 | -0.18 |
| hold_rising | rise | (0,0) | -36.0 | -36.0 | -0.01 |
| hold_rising | rise | (3,3) | -261.7 | -261.0 | -0.68 |
| setup_rising | fall | (0,0) | 122.2 | 122.3 | -0.13 |
| setup_rising | fall | (3,3) | 341.8 | 341.7 | +0.03 |
| setup_rising | rise | (0,0) | 125.2 | 125.3 | -0.14 |
| setup_rising | rise | (3,3) | 325.3 | 325.3 | +0.01 |
| recovery_rising | rise | (0,0) | 134.0 | 134.1 | -0.05 |
| recovery_rising | rise | (3,3) | 395.2 | 395.1 | +0.01 |
| removal_rising | rise | (0,0) | -102.8 | -102.8 | +0.00 |
| removal_rising | rise | (3,3) | -384.7 | -384.7 | +0.00 |

Largest step difference: 0.68 ps. **Absolute bound on a value near zero: 2.9 ps** (search resolution 2 ps + largest measured step difference + the study's own 0.25 ps resolution); this is the bound on our own value, not on the difference to the shipped table.

## Speed

All checks of `sg13g2_sdfbbp_1` (344 searched points, the largest of the seven cells) at `typ_1p20V_25C` on an empty cache (a temporary OSPREY_CACHE): **211 s wall** on 4 worker processes on Intel(R) Xeon(R) Processor @ 2.50GHz, 8 cores, 1399 ngspice runs. Each worker runs ngspice as a shared library and parses each probe circuit once (osprey_latch/ngshared.py; 1399 of the 1399 runs went that way, the rest as ngspice -b). CPU time of the workers (user + system, getrusage of the reaped worker processes): **795 s**, i.e. **199 s** of wall time on 4 otherwise idle cores. Target: <= 300 s on 4 cores (met). Load average (1 min) 3.6 before and 3.6 at the end of the run (its own 4 workers included).

