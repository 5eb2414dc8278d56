# papillon-mix datasheet

papillon-mix is a 2.4 GHz double-balanced CMOS downconversion mixer for IHP SG13G2 (sg13_lv
devices) that trims its own output offset when the receiver wakes up. A Gilbert cell drives a split
PMOS load with rppd resistors. A 6-bit offset-binary PMOS current DAC steers current into one leg
against a fixed mid-scale source in the other, so code 32 is null and the range is -24 % to
+23.25 % of the 0.6 mA leg bias in steps of 0.75 %. The transconductor's pair runs at 1.4 times
the leg bias, because PMOS sources bleed 0.25 mA into each of its drains, and a 100 ohm rppd
between the sources of its split tail degenerates it, for linearity at the same gain. A
successive-approximation loop reads the sign
of the baseband offset through a StrongARM comparator and finds the code in 7 cycles of a 16 MHz
clock. After DONE the code is held, or, with TRACK high, a gear-shifting loop keeps it on the
offset while the receiver runs.

The transconductor, quad, load and DAC are drawn. The CMFB amplifier, bias and comparator are
schematics, and the SAR and tracking logic is SystemVerilog.

![The assembled core: quad at the top, the pair upside down below it, then load and dac](plots/core_layout.png)

*The drawn core as one cell, made by `make picture` from build/layout/core.gds.*

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF at 2.4 GHz, AC-coupled on chip |
| LOP, LON | input | LO at 2.4 GHz, AC-coupled on chip |
| IBIAS | input | bias current into the IP |
| CLK | input | calibration clock, CMOS levels, into a kit buffer |
| RSTN | input | calibration reset, active low, synchronous to CLK |
| OUTP, OUTN | output | baseband outputs |
| TRACK | input | high: after DONE the comparator keeps deciding and the code tracks the offset; low: the code is held from DONE |
| RATE[1:0] | input | tracking rate, 0 fastest, 3 slowest; set it while TRACK is low, because a change while tracking restarts the loop's estimates |
| DONE | output | high once the calibration's code is final |
| CODE[5:0] | output | trim code, offset binary, 32 is null |
| SHIFT | output | high for one clock period after each gear shift of the tracking loop |

## Operating conditions

| Condition | Value |
|---|---|
| Supply (VDD) | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| IBIAS | 20 uA |
| LO | 2.4 GHz, 0.3 V amplitude a side from 50 ohm |
| CLK | 16 MHz, running from power-up |
| Output load, each side | 0.5 to 2 pF in parallel with 10 kohm, both to VSS. A resistance across the outputs loads the common mode no more than an open load does |

Every figure below is simulated at four corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C,
resistors and capacitors wcs), ss_hot (1.08 V, 85 C, resistors bcs, capacitors wcs) and ff_cold
(1.32 V, -20 C, bcs). The mismatch set is 10 fixed seeds at tt with the leakage in both signs.
The benches drive RF from 50 ohm a side and load each output with 1 pF in parallel with 10 kohm.
Conversion gain, supply current, the CMFB margin and start-up were also run at the ends of the
load range above, at the four corners, and hold there (Corners and crossings, section Baseband
load). The output common mode follows the internal reference VCMREF, 0.70 V at tt.

## Calibration

The calibration runs once after power-up:

- CLK runs from power-up. RSTN is held low through the supply ramp and for at least 300 ns after
  VDD, IBIAS and the LO are valid, so that the bias and the output common mode have settled. This
  holds for a supply ramp of 100 ns or longer. After a supply step of about 1 ns it does not,
  because at the slow corners the output common mode is still settling 300 ns later.
- RSTN is released after a falling edge of CLK, because the SAR samples it on rising edges.
- While RSTN is low the code is 32 and the comparator is off.
- The first rising edge that sees RSTN high enables the comparator. The next six rising edges each
  resolve one bit, and the last of them applies the final code and raises DONE, 7 cycles in all.
- The comparator evaluates while CLK is low, so the DAC and the outputs settle during the high
  phase.
- With TRACK low, the comparator's clock is gated off after DONE, so it stays idle during
  reception, and the code is held until RSTN is pulled low again. With TRACK high the comparator
  keeps deciding and the tracking loop moves the code (section Tracking).
- RSTN low resets the SAR and the tracking loop together, so a second wake-up calibrates again
  from code 32.

The whole-circuit bench (top) ramps the supply in 100 ns and releases RSTN 1.25 ns after the
falling edge at 406.25 ns, 307.5 ns after the ramp. The first rising edge that samples it is at
437.5 ns. The plot below is its run at tt with leakage of +17 % of leg bias. The offset of
-73 mV before trim is brought to 0.76 mV by code 54, DONE rises at 813 ns, 405 ns after RSTN, and
the tone at LO + 8 MHz starts at 822.5 ns.

![Differential output and code through the supply ramp, reset, calibration and the tone](plots/calibration.png)

*Wake-up calibration on transistors (assembled core, merged extraction), top bench at tt with
leakage +17 %, from CI on 5a4692f. The output is averaged over bins of 2.5 ns (six LO periods), and the code is read at
the end of each bin. Drawn by `make plots`.*

## Tracking

During reception the LO leakage can move, for instance as the antenna's match changes, and the
calibrated code then leaves an offset. With TRACK high after DONE the comparator keeps deciding
at every clock, on outputs that now carry the received signal too, and a gear-shifting loop
after the adaptive offset cancellation paper (section 3) keeps the code on the offset. The
signal dithers the comparator, so the mean decision still measures the offset.

- The slow path is the applied code. It steps by one code when the decisions since the last move
  add up to 2^slow_bits of one sign, so with no signal the code sits in a one-step limit cycle.
- The fast path is an estimate that gains 2^-gain_bits code a decision and leaks towards the
  code. When it stands 4 codes or more from the code, the loop shifts gear: the code takes the
  fast estimate, rounded, and SHIFT is high for one clock period.
- Every code move clears the slow path's count, and a gear shift also puts the fast estimate on
  the new code, so one gear shift moves the code once. The code saturates at 0 and 63.
- With TRACK low the code is held and the comparator is stopped, as without tracking. RSTN low
  resets the loop with the SAR.

| RATE | Net decisions a slow step | Slow path's time a step | Limit cycle, no signal | 6 % step (7.4 steps) settled | Under 20 mV | Gear shifts on it | Allowed signal at the outputs |
|---|---|---|---|---|---|---|---|
| 0 | 2 | 0.125 us | 4 MHz | 0.97 us | 0.34 us | 1 | 4 mV |
| 1 | 16 | 1 us | 500 kHz | 4.8 us | 3.0 us | 1 | 4 mV |
| 2 | 128 | 8 us | 62.5 kHz | 34 us | 20 us | 1 | 4 mV |
| 3 | 1024 | 64 us | 7.8 kHz | 343 us | 152 us | 1 | 10 mV |

*Model at tt, `make records` on 200b05e, with the comparator's offset from its schematic run,
no signal, the step several limit cycles after DONE. The slow path's time a step holds while
every decision has one sign, 2^slow_bits clock periods, and sets how fast the code slews. The allowed signal is the amplitude of the
differential baseband signal at the outputs while tracking (doc/records.md, section Amplitude
while tracking).*

The table's settings come from the model's records (doc/records.md, section Tracking loop):

- Settling: a step of 1 to 16 steps settles at every RATE without hunting, with one gear shift
  for 6 to 8 steps and two for 16 (one for 4 steps at RATE 1 and 2). Every gear shift moved the
  code exactly once.
- Activity: with no signal every RATE stays in its limit cycle and never shifts gear; under
  random data of 4 mV at 1 Mbit/s no RATE shifts gear. Above the allowed signal the fast RATEs
  follow it (RATE 1 shifts 36 times in 10 ms under 6 mV of data, RATE 0 5016 times under 10 mV).
- Baseband tones: RATE 3 holds the code within its limit cycle under a 10 kHz tone of 1 to 20 mV.
  A 4 mV tone is followed, about 3 steps peak to peak, below a RATE's corner, and above it the
  code stays within its limit cycle: from 5 kHz at RATE 3, 50 kHz at RATE 2 and 500 kHz at
  RATE 1, while RATE 0 follows up to 1 MHz.
- Tones locked to CLK (8 MHz is half the clock, 4 MHz a quarter) dither nothing, so the loop
  stops wherever the residual first lies within the tone's sampled swing. Under 10 mV tones at
  8 and 4 MHz swept over phase, the residual was at most 9.0 mV at every RATE, the code moved by
  at most one step once held, and no gear shift came. Under unlocked signals the loop settles
  within one step plus the signal's amplitude of the comparator's threshold.

On transistors, one run at tt shows the loop closed through the comparator, DAC and mixer (track
bench, `signoff sim signoff/papillon.toml track --corner tt --samples 0` on a95d4c0, assembled
core from its merged extraction, CMFB, bias and comparator from their schematics). It starts at
the settled supply with +6 % of leg bias of leakage, releases RSTN after two clock periods with
TRACK high and RATE 0, and steps the leakage by 6 % more right after DONE, with a 6.11 MHz tone
of 4 mV at the outputs.

| Event or figure | Value |
|---|---|
| DONE, code 39 | 563 ns |
| Leakage step and tone | 570 ns |
| Slow steps, 39 to 45 | 688 to 1313 ns, one every 125 ns |
| Residual back under 20 mV for good | 390 ns after the step (track_settle, at most 1260 ns) |
| Gear shift, 45 to 49 | 1438 ns, then one slow step back to 48 |
| Residual at the end, 2 us | 0.83 mV (track_residual, at most 20 mV) |
| Code moves, gear shifts, net change after the step | 8, 1, +9 |
| IF gain with tracking on | 8.42 dB (conv at tt, code 32: 8.51 dB) |

The run took 739 s of CPU alone on one thread. On the resized transconductor, the same bench in
CI on 5a4692f read DONE at 563 ns, 8 code moves and one gear shift, +9 codes in all, the residual
back under 20 mV for good 407 ns after the step, 0.84 mV at the end and an IF gain of 7.51 dB
(conv at tt, code 32: 7.56 dB). The specification's rows are all read with TRACK low.

## Timing

All logic inputs are sampled at rising edges of CLK, and every logic output changes just after
one. The comparator evaluates while CLK is low.

| Parameter | Value |
|---|---|
| CLK | 16 MHz (62.5 ns period), about 50 % duty, running from power-up |
| RSTN low after VDD, IBIAS and the LO are valid | at least 300 ns, for a supply ramp of 100 ns or longer. After a supply step of about 1 ns the output common mode is still settling 300 ns later at the slow corners |
| RSTN release | while CLK is low, so that the next rising edge samples it |
| EN, comparator enabled | at the first rising edge that sees RSTN high |
| DONE | rises at the sixth rising edge after that, 375 ns later (7 rising edges counting the first), and stays high until RSTN is pulled low |
| CODE[5:0] during calibration | one bit resolved at each of those six edges, the final code applied at the edge that raises DONE |
| CODE[5:0] while tracking | changes only at a rising edge, by one step or by one gear shift, at most once a clock period |
| SHIFT | high from the rising edge that applies a gear shift to the next rising edge |
| TRACK | takes effect at the next rising edge; the first tracking decision is the one after EN has been high for a whole period |
| RATE[1:0] | read at every rising edge; a change restarts the tracking loop's estimates |
| Logic outputs after a rising edge | below 1 ns in the benches, where the SAR runs in d_cosim with 100 ps delays |
| Output settling after a code step | within the high phase of CLK, before the comparator's next decision |

The SAR and tracking logic closes timing in the stock flow at the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners at 16 MHz with 5 % derate (flow rows in Results).

## Results

The figures are from one whole CI run, `.ci/run` on a clean clone of commit 5a4692f (SIGNOFF PASS
for both configurations), read from its values table. The specification's rows are read with
TRACK low. Typical is the tt corner, worst is over
the four corners, both leakage signs and, for the offset, the mismatch set. Leak +17 or -17 is
the LO leakage at the RF pins, scaled in each run to an offset current of 17 % of leg bias before
trim. "Extracted" means that the assembled core (the four drawn cells placed and wired as one
cell) was simulated from its merged extraction, with the CMFB amplifier, bias and comparator from
their schematics. signoff's own table labels such mixed runs "schematic". The comparator rows
are from its schematic bench alone.

| Figure (row) | Limit | Typical (tt) | Worst | Where worst | View | Run |
|---|---|---|---|---|---|---|
| Residual output offset after trim, every corner (offset) | at most 20 mV | 0.87 mV (leak +17), 2.47 mV (leak -17) | 4.35 mV | ff_cold, leak -17 | extracted | CI on 5a4692f |
| Residual output offset after trim, mismatch set (offset_mc) | at most 20 mV | 0.02 to 5.62 mV over 20 runs | 5.62 mV | tt, leak +17, sample 7 | extracted | CI on 5a4692f |
| Calibration time (cal_cycles) | at most 8 cycles | 7 cycles | 7 cycles | every corner, both signs | extracted | CI on 5a4692f |
| IF gain after calibration (function_tt, function) | at least 5 dB | 7.46 dB (leak +17), 7.51 dB (leak -17) | 6.15 dB | ss_hot, leak +17 | extracted | CI on 5a4692f |
| Output common mode from VCMREF, downconverting (function_cm) | at most 30 mV | 0.03 mV | 0.84 mV | ss_cold, leak -17 | extracted | CI on 5a4692f |
| Conversion gain, code 32 (gain) | at least 5 dB | 7.56 dB | 6.26 dB | ss_hot | extracted | CI on 5a4692f |
| Gain change between codes 0 and 63 (gain_flat) | at most 0.5 dB | 0.063 dB | 0.076 dB | ff_cold | extracted | CI on 5a4692f |
| Supply less V(CT) at code 0, the DAC units' headroom (ct_room) | at least 0.2 V | 0.343 V | 0.287 V | ss_cold | extracted | CI on 5a4692f |
| Supply current, 1.2 V, 27 C (idd) | at most 3 mA | 2.37 mA | only tt measured | tt | extracted | CI on 5a4692f |
| CMFB loop phase margin, codes 0, 32, 63 (cmfb_pm) | at least 55 deg | 85.5 deg (code 32) | 70.0 deg | ff_cold, code 32 | extracted | CI on 5a4692f |
| Bias 300 ns after a supply ramp, worst of the bias lines' probe currents and VCMREF (startup_bias) | at most 5 % | 0.16 % | 0.20 % | ss_cold, 100 ns ramp | extracted | CI on 5a4692f |
| Output common mode 300 ns after a supply ramp (startup_cmfb) | at most 30 mV | 0.19 mV | 5.10 mV | ss_cold, 100 ns ramp | extracted | CI on 5a4692f |
| IIP3 at -30 dBm a tone, stretch (iip3) | at least -5 dBm | -4.91 dBm | only tt measured | tt | extracted | CI on 5a4692f |
| DSB noise figure, stretch, estimate (nf) | at most 18 dB | 14.8 dB | only tt measured | tt | extracted | CI on 5a4692f |
| Comparator decision time for 1 mV (comparator_decide) | at most 3 ns | 0.78 ns | 1.30 ns | ss_cold | schematic | CI on 5a4692f |
| Comparator kickback left at the next decision (comparator_kick) | at most 1 mV | 0.000002 mV | 0.000002 mV | tt and ss_cold | schematic | CI on 5a4692f |
| Comparator offset, sigma of 10 samples (comparator_offset) | at most 3 mV | 2.19 mV | only tt measured | tt, 10 samples | schematic | CI on 5a4692f |
| Model gain against the transistors (model_gain) | at most 0.5 dB | 0.15 dB | 0.15 dB | tt | model against extracted | CI on 5a4692f |
| Model DC transresistance against the whole core's (model_rdc) | at most 10 % | 0.047 % | 0.055 % | ss_hot | model against extracted | CI on 5a4692f |
| Model's own conversion gain (model_own_gain) | at least 5 dB | 7.41 dB | 6.12 dB | ss_hot | model | CI on 5a4692f |
| SAR bench failures, Icarus and Verilator (sar_bench) | 0 | 0 | 0 | 409 cases in each simulator | model and RTL | CI on 5a4692f |
| Tracking bench failures, Icarus and Verilator (track_bench) | 0 | 0 | 0 | 82 cases in each simulator | model and RTL | CI on 5a4692f |
| Outputs unknown after reset, Icarus, TRACK high (sar_reset) | 0 | 0 | 0 | 9 outputs | RTL | CI on 5a4692f |
| Routing, antenna and DRC violations of the logic (flow_violations) | 0 | 0 | 0 | SAR and tracker | logic layout | CI on 5a4692f |
| Setup slack, slow and fast corners, 5 % derate (flow_setup_slow, flow_setup_fast) | at least 0 ns | | 4.93 ns | slow (5.69 ns fast) | logic layout | CI on 5a4692f |
| Hold slack, slow and fast corners, 5 % derate (flow_hold_slow, flow_hold_fast) | at least 0 ns | | 0.24 ns | fast (0.58 ns slow) | logic layout | CI on 5a4692f |
| Tracking: residual at the end of the run, RATE 0 (track_residual) | at most 20 mV | 0.84 mV | only tt measured | tt | extracted | CI on 5a4692f |
| Tracking: step to residual under 20 mV for good, RATE 0 (track_settle) | at most 1260 ns | 407 ns | only tt measured | tt | extracted | CI on 5a4692f |

Notes on the table:

- The supply current is a row at tt alone. The conv bench of the same run printed 2.16 mA
  (ss_cold), 2.21 mA (ss_hot) and 2.45 mA (ff_cold), which no row judges.
- The startup rows were run with 100 ns and 10 us ramps. The typical startup_cmfb value is the
  larger of the two at tt (10 us ramp). The CMFB margin at tt is 85.5 to 86.9 deg over the three
  codes.
- IIP3 is read at -30 dBm a tone, where IM3 rises 3 dB a dB (doc/records.md). It is a stretch
  row, printed only, and gates nothing. It meets its limit by 0.09 dB on the resized
  transconductor. The attempts that led there are in doc/failures/iip3-linearity.md, and its
  value at the other corners (down to -6.69 dBm at ss_cold) is in doc/records.md.
- The model's parameters come from block runs at each corner (doc/model.md). The model reads
  0.13 to 0.15 dB below the transistors at every corner, on the assembled core. Its DC
  transresistance, read with the quad switching and a DC test current into OUTP, is within
  0.03 to 0.06 % of the same reading on the whole core (model_rdc).
- The logic's flow is the stock OpenROAD flow for ihp-sg13g2 on the SAR with its tracker, with
  the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. Its DRC count is the
  platform's maximal KLayout deck with the density rules off (475 rule outputs), because those
  rules belong to the whole chip. The flow's own LVS is left out, because it fails as
  installed.
- The noise figure is an estimate, because ngspice has no periodic noise analysis. It comes from
  .noise at 2.408 GHz with the quad frozen in one state (VLOP at VLO, VLON grounded), scaled by
  pi^2/8 for switching and both sidebands. Noise of the switches at the LO crossings is not in it.
- The calibration cycles are judged in the eight corner runs. The mismatch runs are not in the
  values table for that row.

![Conversion gain at code 32 and IF gain after calibration over the four corners](plots/gain.png)

*Conversion gain (conv bench, code 32) and the whole circuit's IF gain after calibration at
leakage -17 % and +17 %, assembled core, from CI on 5a4692f. Drawn by `make plots` from that run's
values table.*

![CMFB loop gain and phase at tt, code 32](plots/cmfb.png)

*CMFB loop gain by double injection at PCM, tt, code 32, assembled core. The cmfb bench was run
by `make plots` on commit e3034a6, whose circuits are those of 5a4692f, and printed
pm_deg = 85.5428, the same as CI on 5a4692f.*

## Input impedance and output swing

Both inputs are almost purely capacitive at 2.4 GHz. The figures are differential, with the LO
running at 0.3 V a side from 50 ohm and code 32, from the commands of `make ports` on 5a4692f,
assembled core.

| Corner | RF input at 2.408 GHz | RF as R in parallel with C | LO input at 2.4 GHz | LO as R in parallel with C |
|---|---|---|---|---|
| tt | 112 - j808 ohm | 5.92 kohm, 80.3 fF | 168 - j1980 ohm | 23.6 kohm, 33.3 fF |
| ss_cold | 116 - j803 ohm | 5.68 kohm, 80.6 fF | 153 - j1979 ohm | 25.8 kohm, 33.3 fF |
| ss_hot | 122 - j804 ohm | 5.42 kohm, 80.3 fF | 192 - j1995 ohm | 21.0 kohm, 32.9 fF |
| ff_cold | 107 - j793 ohm | 5.99 kohm, 81.8 fF | 182 - j1967 ohm | 21.4 kohm, 33.4 fF |

The RF figure is small-signal, at a -45 dBm tone. The LO figure is what the LO's own drive sees.
Against a 100 ohm differential source S11 is -0.29 to -0.32 dB at RF and -0.07 to -0.08 dB at
the LO, so a source that must be matched needs a network off chip.

The output swing is set by the gain's compression, not by the outputs reaching a rail. At the
1 dB compression point the outputs are still 0.28 V or more from either supply, and the common
mode stays within 0.9 mV of VCMREF.

| Corner | Input at 1 dB compression, a tone | Differential output there | Single-ended outputs there |
|---|---|---|---|
| tt | -14.1 dBm | 367 mV peak | 0.503 to 0.887 V |
| ss_cold | -15.5 dBm | 329 mV peak | 0.453 to 0.798 V |
| ss_hot | -14.4 dBm | 305 mV peak | 0.462 to 0.783 V |
| ff_cold | -13.3 dBm | 426 mV peak | 0.540 to 0.989 V |

*conv's fixture stepped from -45 to -12 dBm a tone from the 100 ohm differential source, the
commands of `make ports` on 5a4692f (doc/records.md, section Port impedance and output swing).*

## Residual offset against leakage

![Residual offset after trim against leakage, model, four corners](plots/residual.png)

*Residual offset after calibration against LO leakage from -24 % to +24 % of each corner's leg
bias, from the real-number model with each corner's block runs, `make residual` on 7df9431, with
r_dc read with the quad switching. The worst is 3.45 mV (ss_cold), one LSB, and no corner
saturates inside ±24 % (doc/records.md).*

## Plots

`make plots` runs the plot script's tests, then draws the gain, calibration and CMFB plots with
gnuplot (it stops with an error if gnuplot is missing). The gain and calibration plots take their
run from VALUES and TOP_DAT, by default the whole-circuit run that `make test` leaves in
build/signoff/papillon/spec/, and PLOT_RUN and TOP_RUN name it in the captions.
`make plots-residual` draws the residual plot from the record of `make residual`. The plots are
not part of CI.
