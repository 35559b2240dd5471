# Candidate stage models against a 12-gate chain

Made by `osprey-latch chain-model-study` (a study: the product's libraries are not changed by it; `ramp-written` is the model the libraries use).

A 12-gate fanout-1 chain (``inv_1``, ``nand2_1``, ``nor2_1``, ``buf_1``,
driven by an ``inv_1`` from a linear ramp, ending on an ``inv_1``) is
simulated whole.  Each candidate model then predicts the chain the way NLDM
tables made by that model would: stage by stage, the stage's delay and output
slew are simulated as that model's characterisation deck would measure them
(the same decks a table point would run, at exactly the stage's slew and
load, so no interpolation enters), and the output slew is the next stage's
input slew.  Error = (sum of predicted stage delays - ngspice chain delay) /
ngspice chain delay, from node 0 (the chain's first net) to the last net.

Models (receiver pin capacitances are the charge capacitances, the value the
libraries wrote before the pin capacitance became a load, from the main job's results
``charge_capacitance``, ``rise_capacitance`` / ``fall_capacitance`` by the
net's edge):

* ``ramp-cap``: a linear ramp of the slew into the pin, the load a capacitor
  equal to the receiver's charge capacitance -- how the libraries were made
  before the pin capacitance became a load;
* ``ramp-written``: as ``ramp-cap``, the load the capacitance the library now
  writes (:mod:`osprey_latch.measure.pincap`: stage-matched over a driver
  population) -- the model chosen;
* ``driver-cap``: the pin driven by an ``inv_1`` whose input ramp is found
  (Brent's method on its log) so that the ``inv_1`` gives the slew into a
  capacitor equal to the pin's capacitance; capacitor loads;
* ``driver-oracle``: a diagnosis, not a model a library could use: as
  ``driver-cap``, but each stage's driver is the chain's own previous gate
  (the same cell, pin and side inputs; ``inv_1`` before stage 0), so the
  waveform shape a stage sees comes from the gate that really drives it;
* ``driver-ceff``: as ``driver-cap``, with every pin capacitance replaced by
  the capacitor that gives an ``inv_1`` (from a ``RAMP_SLEW_NS`` ramp) the same
  50 % delay as the real pin does (Brent's method);
* ``oracle-ceff``: a diagnosis too: the chain's own previous gate as the
  driver (as ``driver-oracle``) and the delay-matched capacitances of
  ``driver-ceff`` as loads;
* ``driver-receivers``: the ``inv_1`` driver, calibrated and loaded by
  receivers: ``inv_1`` inputs (each loaded by one ``inv_1`` capacitance)
  whose capacitances sum to the load, at most ``MAX_RECEIVERS``, the rest a
  capacitor; slews measured on that net;
* ``eqslew-receivers``: a linear ramp in, receivers as loads, and the output
  "slew" an *equivalent* one: an ideal copy of the output net drives a
  reference ``inv_1`` (loaded by one ``inv_1`` capacitance); the slew written
  is that of the linear ramp which gives the reference the same 50 % delay
  (Brent's method on its log), so a driver's own waveform tail is carried to
  the next stage as the reference receiver feels it.

A slew below what the driver reaches from a 1 ps ramp is taken at that floor
and counted in the report.

### ff_0p99V_125C

| model | node 0 edge | chain delay, ngspice (ns) | chain error % | mean abs stage error % |
|---|---|---:|---:|---:|
| ramp-cap | fall | 0.5563 | +1.42 | 5.0 |
| ramp-written | fall | 0.5563 | -1.40 | 4.4 |
| driver-cap | fall | 0.5563 | +4.90 | 4.8 |
| driver-oracle | fall | 0.5563 | +7.99 | 8.0 |
| driver-ceff | fall | 0.5563 | -6.41 | 6.7 |
| oracle-ceff | fall | 0.5563 | -2.56 | 2.8 |
| driver-receivers | fall | 0.5563 | -0.93 | 4.2 |
| eqslew-receivers | fall | 0.5563 | +1.24 | 3.9 |
| ramp-cap | rise | 0.5971 | +1.33 | 3.9 |
| ramp-written | rise | 0.5971 | -1.67 | 3.5 |
| driver-cap | rise | 0.5971 | +5.21 | 6.7 |
| driver-oracle | rise | 0.5971 | +8.36 | 8.7 |
| driver-ceff | rise | 0.5971 | -6.02 | 5.6 |
| oracle-ceff | rise | 0.5971 | -2.05 | 2.3 |
| driver-receivers | rise | 0.5971 | +3.09 | 4.6 |
| eqslew-receivers | rise | 0.5971 | +4.87 | 5.8 |

1720 ngspice decks asked for (the cache answers repeats); 0 slews taken at a floor (the driver's 1 ps ramp, or the smallest equivalent slew searched).

### tt_0p90V_25C

| model | node 0 edge | chain delay, ngspice (ns) | chain error % | mean abs stage error % |
|---|---|---:|---:|---:|
| ramp-cap | fall | 0.9787 | -1.05 | 5.8 |
| ramp-written | fall | 0.9787 | -2.12 | 5.2 |
| driver-cap | fall | 0.9787 | +2.33 | 4.3 |
| driver-oracle | fall | 0.9787 | +6.48 | 6.4 |
| driver-ceff | fall | 0.9787 | -9.01 | 9.2 |
| oracle-ceff | fall | 0.9787 | -3.54 | 3.8 |
| driver-receivers | fall | 0.9787 | -2.86 | 4.9 |
| eqslew-receivers | fall | 0.9787 | +1.46 | 4.2 |
| ramp-cap | rise | 1.0379 | -0.14 | 3.9 |
| ramp-written | rise | 1.0379 | -1.27 | 3.9 |
| driver-cap | rise | 1.0379 | +3.99 | 5.9 |
| driver-oracle | rise | 1.0379 | +8.14 | 8.2 |
| driver-ceff | rise | 1.0379 | -7.48 | 7.0 |
| oracle-ceff | rise | 1.0379 | -1.80 | 3.0 |
| driver-receivers | rise | 1.0379 | +2.70 | 4.7 |
| eqslew-receivers | rise | 1.0379 | +6.71 | 6.9 |

1672 ngspice decks asked for (the cache answers repeats); 0 slews taken at a floor (the driver's 1 ps ramp, or the smallest equivalent slew searched).

### ss_0p81V_m40C

| model | node 0 edge | chain delay, ngspice (ns) | chain error % | mean abs stage error % |
|---|---|---:|---:|---:|
| ramp-cap | fall | 2.3473 | -3.92 | 7.9 |
| ramp-written | fall | 2.3473 | -3.07 | 6.4 |
| driver-cap | fall | 2.3473 | +0.21 | 5.2 |
| driver-oracle | fall | 2.3473 | +4.75 | 5.0 |
| driver-ceff | fall | 2.3473 | -10.54 | 10.6 |
| oracle-ceff | fall | 2.3473 | -4.33 | 4.7 |
| driver-receivers | fall | 2.3473 | -7.06 | 7.1 |
| eqslew-receivers | fall | 2.3473 | -1.55 | 4.0 |
| ramp-cap | rise | 2.5075 | -1.51 | 5.8 |
| ramp-written | rise | 2.5075 | -0.27 | 5.6 |
| driver-cap | rise | 2.5075 | +2.92 | 4.9 |
| driver-oracle | rise | 2.5075 | +7.58 | 7.3 |
| driver-ceff | rise | 2.5075 | -8.08 | 7.9 |
| oracle-ceff | rise | 2.5075 | -1.55 | 4.0 |
| driver-receivers | rise | 2.5075 | -0.25 | 4.2 |
| eqslew-receivers | rise | 2.5075 | +4.97 | 6.3 |

1782 ngspice decks asked for (the cache answers repeats); 1 slews taken at a floor (the driver's 1 ps ramp, or the smallest equivalent slew searched).

