# Records outside CI

These sweeps are too long for CI. Each is a make target, and its results are kept here with the
run that made them.

## Residual offset against leakage (model)

`make residual` runs the model bench at the four corners, then calibrates the real-number model
with each corner's parameters against LO leakage from -24 % to +24 % of leg bias in 1 % steps
(model/residual.tcl, model/residual_tb.sv). RSTN is released 1.25 ns after a falling edge, and
the residual is read two clock periods after DONE. Run on commit b9e4d9c, extracted core:

| Corner | DAC span (% of leg bias) | Worst residual, -17 to +17 % | Worst residual, -24 to +24 % | Saturated |
|---|---|---|---|---|
| tt | -25.9 to +25.0 | 3.91 mV | 4.05 mV | none |
| ss_cold | -25.9 to +25.1 | 4.17 mV | 4.17 mV | none |
| ss_hot | -26.6 to +25.8 | 3.63 mV | 3.63 mV | none |
| ff_cold | -26.1 to +25.3 | 3.73 mV | 3.73 mV | none |

![Residual offset after trim against leakage, model, four corners](plots/residual.png)

The residual is always between one LSB below the comparator's offset and the offset itself,
because a decision of Q = 1 clears the trial bit: the search ends on the highest code whose
output still lies below the comparator's threshold. One LSB is r_dc i_unit, 3.7 to 4.2 mV. The
leakage here is a percentage of each corner's own leg bias from its gm_pair run (540 to 580 uA),
so the DAC spans a little more than the design's -24 % to +23.25 % of 0.6 mA, and no corner
saturates inside ±24 %. The top bench scales its leakage against the design leg bias of 0.6 mA
instead. The model's comparator offset is that of the nominal comparator (under 0.003 mV), so
these figures leave out the mismatch offset that offset_mc covers on the transistors. The
saturation at both ends of the code, with DONE still rising, is covered by the sar bench with
the model's design parameters.

## IM3 against input level (transistors)

The iip3 bench reads IIP3 from one input level, which assumes that IM3 rises 3 dB and the
fundamental 1 dB for each dB of input. `make iip3-levels` runs the bench at tt at three levels
5 dB apart and prints both slopes (tb/post/iip3_levels.tcl). We first ran it around the bench's
former level of -20 dBm a tone, on commit b9e4d9c, then the bench at -35 and -30 dBm on the same
commit, extracted core:

| Input a tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IIP3 from this level (dBm) |
|---|---|---|---|
| -35.0 | -27.73 | -81.60 | -8.07 |
| -30.0 | -22.87 | -66.78 | -8.07 |
| -25.0 | -18.19 | -52.26 | -7.98 |
| -20.0 | -14.16 | -38.79 | -7.69 |
| -15.0 | -11.50 | -28.09 | -6.71 |

| Between | Fundamental slope | IM3 slope |
|---|---|---|
| -35 and -30 dBm | 0.98 | 2.98 |
| -30 and -25 dBm | 0.93 | 2.90 |
| -25 and -20 dBm | 0.80 | 2.69 |
| -20 and -15 dBm | 0.53 | 2.14 |

At -20 dBm the assumption fails: the mixer already compresses (the fundamental rises 0.8 dB a dB
from -25 dBm), IM3 rises 2.7 dB a dB, and the single-level figure read 0.38 dB high (-7.69 dBm).
The bench now drives -30 dBm a tone, where the slopes are 0.98 and 2.98 and the figure is
-8.07 dBm, and the target's levels are -35, -30 and -25 dBm.

## Port impedance and output swing (transistors)

`make ports` runs two decks on conv's fixture (code 32, the LO at 0.3 V a side from 50 ohm, the
1 pF and 10 kohm load a side) at the four corners, through tb/ports.toml, a configuration kept
out of CI. The figures below are from `make ports` on commit b37825a, extracted core.

The port impedance (tb/ports.spice, tb/post/ports.tcl) is the differential voltage at the pins
over the differential current, which is half the difference of the two pins' currents, each
read across its 50 ohm source resistor. Both are phasors over one IF period (175 to 300 ns),
which holds whole periods of the LO and of the RF tone, so each drops out of the other. The RF
port is read at conv's -45 dBm tone (2.408 GHz) with the LO running. The LO port is read at
2.4 GHz from the LO's own drive, so it is the large-signal impedance that the LO source sees.

| Corner | RF, series (ohm) | RF, parallel | RF S11 re 100 ohm | LO, series (ohm) | LO, parallel | LO S11 re 100 ohm |
|---|---|---|---|---|---|---|
| tt | 136.6 - j893.9 | 5.98 kohm, 72.3 fF | -0.29 dB | 168.0 - j1977.6 | 23.4 kohm, 33.3 fF | -0.07 dB |
| ss_cold | 136.6 - j873.5 | 5.72 kohm, 73.9 fF | -0.30 dB | 154.1 - j1983.2 | 25.7 kohm, 33.2 fF | -0.07 dB |
| ss_hot | 145.2 - j915.9 | 5.92 kohm, 70.4 fF | -0.29 dB | 192.6 - j1999.3 | 20.9 kohm, 32.9 fF | -0.08 dB |
| ff_cold | 123.8 - j889.5 | 6.51 kohm, 72.9 fF | -0.26 dB | 182.6 - j1967.4 | 21.4 kohm, 33.4 fF | -0.08 dB |

Both ports are almost purely capacitive at 2.4 GHz and nearly open against a 100 ohm
differential source, so a source that must be matched needs a network off chip. Across the
corners the parallel capacitance moves by under 5 %, the parallel resistance by up to 14 % at
the RF port and 23 % at the LO port.

The output swing comes from tb/swing.spice, conv at ten RF levels from -45 dBm (conv's level)
to -12 dBm a tone, available from the 100 ohm differential source. tb/post/swing_levels.tcl
finds the level at which the gain has fallen 1 dB from its value at -45 dBm, interpolating
between the two levels around it, and reads the differential output and the lowest and highest
single-ended output there.

| Corner | Gain at -45 dBm | Input at 1 dB compression | Differential output at 1 dB compression | Single-ended outputs | Room to VSS and to VDD |
|---|---|---|---|---|---|
| tt | 8.51 dB | -17.0 dBm | 292 mV peak | 0.544 to 0.851 V | 0.54 V and 0.35 V |
| ss_cold | 9.71 dB | -18.4 dBm | 286 mV peak | 0.476 to 0.776 V | 0.48 V and 0.30 V |
| ss_hot | 7.03 dB | -16.6 dBm | 259 mV peak | 0.489 to 0.763 V | 0.49 V and 0.32 V |
| ff_cold | 8.97 dB | -16.7 dBm | 320 mV peak | 0.598 to 0.936 V | 0.60 V and 0.38 V |

The common mode stays within 1.4 mV of VCMREF (7/12 of the supply) at every level. At the 1 dB
point the outputs are still 0.30 V or more from either rail, so the gain falls before the outputs
run out of room; we have not separated which stage compresses first. The levels at tt:

| Input a tone (dBm) | Gain (dB) | Differential output (mV peak) | Lowest output (V) | Highest output (V) |
|---|---|---|---|---|
| -45.0 | 8.507 | 13.1 | 0.689 | 0.714 |
| -31.0 | 8.467 | 65.3 | 0.663 | 0.739 |
| -27.0 | 8.404 | 102.4 | 0.644 | 0.758 |
| -25.0 | 8.343 | 128.3 | 0.630 | 0.770 |
| -23.0 | 8.247 | 159.7 | 0.614 | 0.786 |
| -21.0 | 8.097 | 197.7 | 0.594 | 0.804 |
| -19.0 | 7.864 | 242.2 | 0.571 | 0.826 |
| -17.0 | 7.504 | 292.7 | 0.544 | 0.851 |
| -15.0 | 6.965 | 346.1 | 0.515 | 0.877 |
| -12.0 | 5.678 | 421.2 | 0.473 | 0.914 |
