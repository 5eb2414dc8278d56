# Records outside CI

These sweeps are too long for CI. Each is a make target, and its results are kept here with the
run that made them.

## Residual offset against leakage (model)

`make residual` runs the model bench at the four corners, then calibrates the real-number model
with each corner's parameters against LO leakage from -24 % to +24 % of leg bias in 1 % steps
(model/residual.tcl, model/residual_tb.sv). RSTN is released 1.25 ns after a falling edge, and
the residual is read two clock periods after DONE. Run on commit 7df9431, extracted core, with
r_dc read with the quad switching (doc/model.md):

| Corner | DAC span (% of leg bias) | Worst residual, -17 to +17 % | Worst residual, -24 to +24 % | Saturated |
|---|---|---|---|---|
| tt | -25.9 to +25.0 | 3.18 mV | 3.29 mV | none |
| ss_cold | -25.9 to +25.1 | 3.45 mV | 3.45 mV | none |
| ss_hot | -26.6 to +25.8 | 3.00 mV | 3.00 mV | none |
| ff_cold | -26.1 to +25.3 | 3.29 mV | 3.29 mV | none |

![Residual offset after trim against leakage, model, four corners](plots/residual.png)

The plot is drawn by `make plots-residual` from that run. The residual is always between one LSB
below the comparator's offset and the offset itself, because a decision of Q = 1 clears the trial
bit: the search ends on the highest code whose output still lies below the comparator's
threshold. One LSB is r_dc i_unit, 3.0 to 3.5 mV. Before r_dc was read with the quad switching
(commit b9e4d9c) the LSB read 3.7 to 4.2 mV and the worst residual 3.63 to 4.17 mV, 1.8 dB too
large. The leakage here is a percentage of each corner's own leg bias from its gm_pair run (540
to 580 uA), so the DAC spans a little more than the design's -24 % to +23.25 % of 0.6 mA, and no
corner saturates inside ±24 %. The top bench scales its leakage against the design leg bias of
0.6 mA instead. The model's comparator offset is that of the nominal comparator (under 0.003 mV),
so these figures leave out the mismatch offset that offset_mc covers on the transistors. The
saturation at both ends of the code, with DONE still rising, is covered by the sar bench with
the model's design parameters.

## Tracking loop (model)

`make records` runs the model bench at tt (`signoff sim signoff/papillon.toml model --corner tt
--samples 0`) for its parameters, then model/tracking.tcl runs model/tracking_tb.sv in Icarus, one
record at a time, with the tracker of rtl/tracker.sv deciding every clock from the comparator
model after DONE with TRACK high. The run below took 8.6 minutes of CPU on commit 200b05e
(LSB 3.32 mV, the 6 % leakage step is 7.43 DAC units). Leakage starts
at 3 % of leg bias, calibration runs without signal, and the signal starts at DONE. Amplitudes
are differential at the outputs and go to the RF pins through the model's own gain. The
unlocked tone is at 6.11 MHz, whose ratio to the 16 MHz clock is near the golden section, so
each decision sees a new phase. The random data is NRZ at 1 Mbit/s with a fixed seed, a harder
case than a BLE-like FSK signal, whose baseband changes sign within two bits. Settling is
counted from the step to the last return of the output offset within one LSB plus the signal's
amplitude of the comparator's threshold, and "under 20 mV" to the last return of the offset
under 20 mV. Steps of the table below come several limit cycles after DONE (3, 20, 100 and
600 us at RATE 0 to 3).

### RATE settings

| RATE | slow_bits | gain_bits | leak_bits | jump |
|---|---|---|---|---|
| 0 | 1 | 0 | 3 | 4 |
| 1 | 4 | 3 | 7 | 4 |
| 2 | 7 | 6 | 10 | 4 |
| 3 | 10 | 9 | 12 | 4 |

The slow path takes 2, 16, 128 and 1024 net decisions a code step, so the limit cycle with no
signal runs at 4 MHz, 500 kHz, 62.5 kHz and 7.8 kHz. The settings were first found by a search
with a sign-only copy of the loop, not kept in the project, and then kept only if every record
below holds: no step of 1 to 16
LSB hunts (doc/failures/tracker-rate-hunting.md), RATE 0 settles the 6 % step with one gear
shift well inside 1.5 us, no gear shift without a step, and RATE 3 holds its code under a
10 kHz tone. In the same copy the first cut took 20 decisions for an 8 LSB step at RATE 0 and
never shifted at RATE 3.

### Settling after an offset step

Settling time in us, and gear shifts in parentheses where there were any:

| RATE | signal | 1 LSB | 2 LSB | 4 LSB | 6 % (7.43 LSB) | 8 LSB | -8 LSB | 16 LSB |
|---|---|---|---|---|---|---|---|---|
| 0 | none | 0.09 | 0.22 | 0.47 | 0.97 (1) | 0.97 (1) | 0.84 (1) | 2.09 (2) |
| 0 | 4 mV tone | 0.00 | 0.09 | 0.34 | 0.72 (1) | 0.84 (1) | 0.72 (1) | 1.97 (2) |
| 0 | 10 mV tone | 0.00 | 0.00 | 0.09 | 0.59 | 0.59 (1) | 0.47 | 1.22 (1) |
| 1 | none | 0.97 | 1.97 | 7.78 (1) | 4.78 (1) | 4.78 (1) | 3.84 (1) | 9.47 (2) |
| 1 | 4 mV tone | 0.00 | 0.00 | 1.97 | 3.78 (1) | 3.78 (1) | 4.91 (1) | 8.47 (2) |
| 1 | 10 mV tone | 0.00 | 0.00 | 0.72 | 4.41 (1) | 4.41 (1) | 4.22 (1) | 9.09 (2) |
| 2 | none | 3.97 | 12.0 | 58.1 (1) | 34.1 (1) | 34.1 (1) | 34.8 (1) | 71.2 (2) |
| 2 | 4 mV tone | 0.00 | 0.00 | 17.2 | 31.2 (1) | 31.2 (1) | 37.8 (1) | 68.3 (2) |
| 2 | 10 mV tone | 0.00 | 0.00 | 0.00 | 33.5 (1) | 33.5 (1) | 35.4 (1) | 70.7 (2) |
| 3 | none | 0.00 | 88.0 | 216 | 343 (1) | 343 (1) | 478 (1) | 785 (2) |
| 3 | 4 mV tone | 0.00 | 54.7 | 183 | 370 (1) | 370 (1) | 387 (1) | 749 (2) |
| 3 | 10 mV tone | 0.00 | 0.00 | 0.00 | 267 | 267 | 309 (1) | 579 (1) |

The 6 % step falls under 20 mV after 0.34 us at RATE 0 (3.0, 20 and 152 us at RATE 1 to 3
without signal). At RATE 0 the same step from DONE, as in the transistor run, settles after
0.97 us with one gear shift without signal and 0.72 us with one gear shift under the 4 mV tone.
Under the 10 mV tone it settles after 0.59 us on the slow path alone, with no gear shift: the
dither lowers the fast estimate's slope below what reaches the jump. So a transistor run that
must show a gear shift at RATE 0 needs the unlocked tone at 4 mV or less at the outputs (about
0.75 mV a side at the RF pins at tt), not the 13 mV of top's tone. Every gear shift in every
record moved the code exactly once (moves per gear shift 1, the shift's own edge and the next
decision).

### Activity with no signal and with random data

Code moves and gear shifts over 10 ms after DONE:

| RATE | no signal | data, 4 mV | data, 6 mV | data, 10 mV |
|---|---|---|---|---|
| 0 | 80000 moves, 0 shifts | 74985 moves, 0 shifts | 74984 moves, 0 shifts | 80000 moves, 5016 shifts |
| 1 | 10000 moves, 0 shifts | 6094 moves, 0 shifts | 5683 moves, 36 shifts | 6121 moves, 229 shifts |
| 2 | 1250 moves, 0 shifts | 196 moves, 0 shifts | 147 moves, 0 shifts | 145 moves, 0 shifts |
| 3 | 156 moves, 0 shifts | 3 moves, 0 shifts | 2 moves, 0 shifts | 2 moves, 0 shifts |

With no signal every RATE sits in its one-LSB limit cycle and never shifts. Random data of 4 mV
gives no gear shift at any RATE. RATE 1 shifts from 6 mV and RATE 0 at 10 mV, because data bits
of 16 equal decisions outlast their fast estimates.

### Tones locked to CLK

A 10 mV tone at 8 MHz or 4 MHz, with its phase at the decisions swept from 0 to 165 deg in 15 deg
steps, and offset steps of +4, -4 and +8 LSB: the loop stops where the residual first lies within
the tone's sampled swing and holds its code there. The worst residual was 9.0 mV at 8 MHz at
every RATE, and 5.7 mV at 4 MHz (9.0 mV at RATE 0), against A cos(phase) and
A min(|cos|, |sin|) for a loop that stops at the edge of the swing. Over the last half of every record the code moved by at most one LSB and no gear shift
came, so the loop never ran away.

### Response to a baseband tone

Peak-to-peak code (LSB) under a tone from DONE, over the record after the RATE's lead time (three
tone periods at least), with gear shifts in parentheses:

| RATE | amplitude | 1 kHz | 2 kHz | 5 kHz | 10 kHz | 20 kHz | 50 kHz | 100 kHz | 200 kHz | 500 kHz | 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 4 mV | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| 0 | 10 mV | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 3 |
| 1 | 4 mV | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 2 | 1 | 1 |
| 1 | 10 mV | 7 | 7 | 7 | 7 | 7 | 9 (6) | 5 | 2 | 1 | 1 |
| 2 | 4 mV | 3 | 3 | 3 | 3 | 3 | 1 | 1 | 1 | 1 | 1 |
| 2 | 10 mV | 7 | 7 | 10 (6) | 6 | 3 | 1 | 1 | 1 | 1 | 1 |
| 3 | 4 mV | 3 | 3 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| 3 | 10 mV | 7 | 3 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

A span of 1 is the limit cycle alone. A 4 mV tone (2.4 LSB pp) is followed by every RATE below
its corner and never shifts gear. At 10 mV RATE 1 shifts at 50 kHz and RATE 2 at 5 kHz.
RATE 3 at 10 kHz, with amplitudes of 1, 2, 3, 4, 6, 8, 10, 15 and 20 mV and starting leakage of
3.0 to 3.8 % in 0.2 % steps (45 records, each 2 ms after a 600 us lead), never moved the code by
more than one LSB and never shifted.

### Amplitude while tracking

The premise of the loop is a baseband signal much smaller than the offset jump it follows. From
these records we propose that the datasheet allow, while TRACK is high, a baseband signal of at
most 10 mV amplitude at the outputs at RATE 3, and at most 4 mV at RATE 0 to 2. At RATE 3 that is
2.5 times below a 6 % jump (24.6 mV at tt), keeps the code within its limit cycle under a 10 kHz
tone (held up to 20 mV), and leaves at most 9 mV of residual under a tone locked to CLK, inside
the 20 mV offset limit. At RATE 0 to 2 the 4 mV bound is set by random data at RATE 1 and by
5 kHz tones at RATE 2, and at RATE 0 it keeps the gear shift of the 6 % step.

![Tracking records of the model at tt](plots/tracking.png)

The plot is drawn by `make plots-tracking` from the run above. Not run: the tracking records at
the other corners (the loop acts on signs, so a corner moves only the LSB in mV, from 3.0 to
3.5 mV), noise on the decisions, and the comparator's mismatch offset.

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

### Resized core

The transconductor was later resized for linearity (doc/failures/iip3-linearity.md, attempts 4
and 5): a current bleed into IP and IN, a split tail with 100 ohm between the pair's sources, and
a lower VLO. `make iip3-levels` on commit cdbaaaf, extracted core, tt:

| Input a tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IIP3 from this level (dBm) |
|---|---|---|---|
| -35.0 | -28.71 | -88.89 | -4.91 |
| -30.0 | -23.78 | -74.01 | -4.91 |
| -25.0 | -18.94 | -59.12 | -4.93 |

The slopes are 0.99 and 0.97 for the fundamental and 2.99 and 2.97 for IM3, so the bench's level
of -30 dBm still reads the intercept. The same core at the four corners, each from
`signoff sim signoff/papillon.toml` (iip3, conv and nf) on cdbaaaf:

| Corner | IIP3 (dBm) | Conversion gain, code 32 (dB) | Noise estimate (dB) |
|---|---|---|---|
| tt | -4.91 | 7.56 | 14.8 |
| ss_cold | -6.69 | 8.03 | 15.9 |
| ss_hot | -5.35 | 6.26 | 17.0 |
| ff_cold | -4.25 | 8.04 | 13.7 |

The row is read at tt only. IIP3 falls with the pair's headroom: at ss_cold the pair's drain sits
lowest and the switches' Vds least. The gain and noise estimate of each attempt on the way, from
the schematic, are in the failure note.

## Port impedance and output swing (transistors)

`make ports` runs two decks on conv's fixture (code 32, the LO at 0.3 V a side from 50 ohm, the
1 pF and 10 kohm load a side) at the four corners, through tb/ports.toml, a configuration kept
out of CI. The figures below are from the commands of `make ports` on commit 5a4692f, extracted
core, after the transconductor's resize. Those of the core before it, on commit b37825a, read
7 to 10 fF less at the RF port, and compressed at 2.2 to 3.4 dB less input.

The port impedance (tb/ports.spice, tb/post/ports.tcl) is the differential voltage at the pins
over the differential current, which is half the difference of the two pins' currents, each
read across its 50 ohm source resistor. Both are phasors over one IF period (175 to 300 ns),
which holds whole periods of the LO and of the RF tone, so each drops out of the other. The RF
port is read at conv's -45 dBm tone (2.408 GHz) with the LO running. The LO port is read at
2.4 GHz from the LO's own drive, so it is the large-signal impedance that the LO source sees.

| Corner | RF, series (ohm) | RF, parallel | RF S11 re 100 ohm | LO, series (ohm) | LO, parallel | LO S11 re 100 ohm |
|---|---|---|---|---|---|---|
| tt | 112.2 - j807.5 | 5.92 kohm, 80.3 fF | -0.29 dB | 167.5 - j1979.8 | 23.6 kohm, 33.3 fF | -0.07 dB |
| ss_cold | 116.0 - j803.1 | 5.68 kohm, 80.6 fF | -0.30 dB | 152.9 - j1978.8 | 25.8 kohm, 33.3 fF | -0.07 dB |
| ss_hot | 122.1 - j804.1 | 5.42 kohm, 80.3 fF | -0.32 dB | 191.6 - j1995.4 | 21.0 kohm, 32.9 fF | -0.08 dB |
| ff_cold | 107.1 - j793.3 | 5.99 kohm, 81.8 fF | -0.29 dB | 182.1 - j1967.3 | 21.4 kohm, 33.4 fF | -0.08 dB |

Both ports are almost purely capacitive at 2.4 GHz and nearly open against a 100 ohm
differential source, so a source that must be matched needs a network off chip. Across the
corners the parallel capacitance moves by under 2 %, the parallel resistance by up to 11 % at
the RF port and 23 % at the LO port.

The output swing comes from tb/swing.spice, conv at ten RF levels from -45 dBm (conv's level)
to -12 dBm a tone, available from the 100 ohm differential source. tb/post/swing_levels.tcl
finds the level at which the gain has fallen 1 dB from its value at -45 dBm, interpolating
between the two levels around it, and reads the differential output and the lowest and highest
single-ended output there.

| Corner | Gain at -45 dBm | Input at 1 dB compression | Differential output at 1 dB compression | Single-ended outputs | Room to VSS and to VDD |
|---|---|---|---|---|---|
| tt | 7.56 dB | -14.1 dBm | 367 mV peak | 0.503 to 0.887 V | 0.50 V and 0.31 V |
| ss_cold | 8.03 dB | -15.5 dBm | 329 mV peak | 0.453 to 0.798 V | 0.45 V and 0.28 V |
| ss_hot | 6.26 dB | -14.4 dBm | 305 mV peak | 0.462 to 0.783 V | 0.46 V and 0.30 V |
| ff_cold | 8.04 dB | -13.3 dBm | 426 mV peak | 0.540 to 0.989 V | 0.54 V and 0.33 V |

The common mode stays within 0.9 mV of VCMREF (7/12 of the supply) at every level. At the 1 dB
point the outputs are still 0.28 V or more from either rail, so the gain falls before the outputs
run out of room; we have not separated which stage compresses first. The levels at tt:

| Input a tone (dBm) | Gain (dB) | Differential output (mV peak) | Lowest output (V) | Highest output (V) |
|---|---|---|---|---|
| -45.0 | 7.559 | 11.7 | 0.687 | 0.714 |
| -31.0 | 7.540 | 58.6 | 0.663 | 0.737 |
| -27.0 | 7.511 | 92.3 | 0.646 | 0.753 |
| -25.0 | 7.482 | 116.0 | 0.634 | 0.765 |
| -23.0 | 7.436 | 145.2 | 0.619 | 0.779 |
| -21.0 | 7.363 | 181.4 | 0.600 | 0.797 |
| -19.0 | 7.249 | 225.2 | 0.577 | 0.818 |
| -17.0 | 7.066 | 277.7 | 0.550 | 0.844 |
| -15.0 | 6.780 | 337.9 | 0.519 | 0.873 |
| -12.0 | 6.035 | 437.1 | 0.466 | 0.921 |