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
