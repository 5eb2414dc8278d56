# Real-number model

The model in model/papillon_model.sv works at baseband with real numbers and runs in Icarus and
Verilator. rtl/sar_cal.sv itself is its logic. Each parameter comes from a block run at the same
corner (and sample), made by the model bench (`model/model.tcl`) through signoff's header and cell
netlists, so the drawn cells enter it extracted. The whole circuit's gain is never used.

## Equations

The differential RF voltage at the pins, v_rf, is carried as its IF envelope. With the DAC code
c and LO leakage of L percent of leg bias:

```
i_leg    = i_pair - i_bleed
i_signal = coupling * gm * switching * v_rf
i_offset = i_zero + c * i_unit - i_mid - (L / 100) * i_leg
vod      = r_dc * i_offset + r_load * i_signal, through one pole that makes the load's |Z(f_if)| = r_if
q        = (vod > vos), latched at each CLK falling edge while EN is high
```

The pair's devices each carry i_pair, half the tail, and the PMOS bleed supplies i_bleed of it into
IP and into IN. The quad, the load and the DAC therefore carry the leg bias i_leg, against which
the leakage is scaled. The other currents are the difference between the currents into OUTP and
OUTN. The DAC's and the leakage's currents see the quad's output conductance beside the load, so
they meet r_dc, the DC transresistance at the outputs with the quad attached and switching. The
signal current is read as current into the load, after the quad's own output conductance has taken
its share, so it meets the load alone: r_load at DC and r_if at the IF. Unselected DAC units go
into CT, which splits evenly and adds no difference. The model's conversion gain is therefore
coupling * gm * switching * r_if, since r_if lies below r_load at every corner. The calibration
settles where vod crosses vos, at the ideal code (i_mid - i_zero + L i_leg / 100 + vos / r_dc) /
i_unit, and one LSB at the output is r_dc i_unit.

## Parameters

The model reads its parameters from a file of `+name=value` lines given as `+parameters=FILE`, and
every one of gm, coupling, switching, r_dc, r_load, r_if, f_if, i_unit, i_zero, i_mid, i_pair,
i_bleed and vos must be there exactly once. A missing, repeated or unknown name, a value that is
not a number, or no file at all stops the model with an Error line and `$fatal`, so that a misspelt
name can never leave a design value in a corner's run. `+design_values` instead runs the model on
its design values, for the logic's own benches, and may not be given with a file. The model bench
writes and reads the file through the same checks (model/model.tcl), and so does the residual
record (model/residual.tcl). tests/model.test feeds the model a complete file, a misspelt, a
missing and a repeated name, a garbled value, a file that still gives i_leg, both switches together
and neither.

The design values are gm 7.5 mS, coupling 0.93, switching 0.5, r_dc 720 ohm, r_load and r_if
870 ohm at 8 MHz, i_unit 4.5 uA, i_zero 0, i_mid 144 uA, i_pair 900 uA, i_bleed 300 uA (so
i_leg 600 uA) and vos 0.

## Block runs

| Parameter | Block run | Measured |
|---|---|---|
| switching | quad with the transconductor (RF quiet), load, DAC, CMFB and bias; 20 uA a side injected at IP and IN at LO + 8 MHz, LO from 50 ohm; transient | differential current into the load at 8 MHz over the injected 40 uA, one IF period from 175 ns |
| held voltages | the same run | mean IP, IN, OUTP, OUTN and CT over that period |
| gm, coupling, i_pair, i_bleed | gm_pair with bias, drains held at the mean IP and IN, RF from 50 ohm a side; AC at 2.408 GHz, then a second operating point with the gates taken from VRF to 0 V | drain current difference over gate voltage difference; gate over pin voltage; i_bleed as the held sources' mean current with the pair off, i_pair as their mean current with it on plus i_bleed |
| r_dc | the quad run again, injection off, with a 10 uA step into OUTP at 43.75 ns, as in top's scaling run; transient | change of the mean vod over 75 LO periods, from 12.5 ns after the step and before it, over 10 uA |
| r_load, r_if | load, DAC at code 32, CMFB, bias and the 1 pF, 10 kohm bench load, with the quad's DC current as ideal sinks; AC current into OUTP and out of OUTN | vod over the current difference at 1 kHz and 8 MHz |
| i_unit, i_zero, i_mid | dac with bias, outputs held at their mean; operating points at codes 0 and 63 | current into OUTP and OUTN |
| vos | strongarm, the comparator bench's own offset search | input offset |

The held sources at IP and IN carry only the difference between the pair's current and the bleed's,
so the bleed is read at a second operating point with the pair off. The bleed's mirror is biased
from NB, which the pair's gates do not load, and the drains stay held, so the bleed carries the
same current as with the pair on. The devices' own drain currents are not probed, because the
merged extraction renumbers the devices. The load run's ideal sinks carry i_pair - i_bleed.

The injected current divides between the quad and the transconductor's own output impedance as
the pair's signal current does, because the pair sits at IP and IN in that run. The current is
read at 8 MHz through ammeters between the quad and the load, so the quad's output admittance is
counted in the switching factor and not in the load.

r_dc was first read in the load run, with ideal sinks in place of the quad (884 ohm at tt),
while the whole core, read with the quad switching as top's scaling run reads it, gives 719 ohm. The model's
LSB and offset per code were then 1.8 dB large. r_dc now comes from the quad run, where the
quad's output conductance stands beside the load as it does in top.

The block runs instantiate the four drawn leaves from their own merged extractions, while every
bench that instantiates the core simulates the assembled core, whose wires between the leaves
are extracted with it. Each block run therefore carries the assembly's wiring as a capacitor to
ground on each net that it has (IP, IN, the LO lines, OUTP, OUTN, CT and the bias lines), the
core's extracted capacitance on that net less the leaves' own (model/wiring.tcl). The largest
are 16.4 fF on OUTP and 16.8 fF on OUTN, and IP and IN carry 1.8 and 1.7 fF.

The blocks were first held at the assembled circuit's operating point with the LO at rest. There
IP and IN sit at 0.33 V at ss_cold, against 0.43 V mean while the LO swings, and gm read 0.35 dB
low: the model's gain was 0.53 dB under the transistors at ss_cold, over the limit of 0.5 dB.
Holding the blocks at the switching run's mean voltages brought every corner within 0.16 dB.

## Agreement with the transistors

The bench then runs the conv deck on the same netlists and prints both gains and gain_err_db,
held to at most 0.5 dB at every corner (row model_gain). It also composes a deck of the whole
core in the conv fixture (code 32 with EN low, the SAR's reset state, LO running, no RF) with the
same 10 uA step into OUTP and the same windows as top's scaling run (model/rdc.spice), and holds
the model's r_dc to that reading within 10 % (row model_rdc, figure rdc_err_pct). The model's
own gain, gain_model_db, is held to the gain limit of at least 5 dB (row model_own_gain), so that
a slip in a block that the model reads fails a figure of the model. The fault entry
fault_circuit_model_own_gain plants the doubled NB diode of fault_circuit_model for that row.

From the model bench at the four corners in CI on commit 5a4692f (block runs on the leaves'
merged extractions with the assembly's wiring, conv and the transresistance deck on the assembled
core), on the resized transconductor with its bleed. gm is the degenerated pair's, and i_leg is
i_pair less i_bleed, read at the held drain voltages of the switching run:

| Corner | gm (mS) | coupling | switching | r_load (ohm) | r_if (ohm) | i_unit (uA) | i_pair (uA) | i_bleed (uA) | i_leg (uA) | LSB, r_dc i_unit (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 6.92 | 0.943 | 0.412 | 875 | 873 | 4.61 | 906 | 254 | 652 | 3.37 |
| ss_cold | 6.76 | 0.949 | 0.415 | 935 | 933 | 4.41 | 829 | 212 | 617 | 3.41 |
| ss_hot | 6.69 | 0.948 | 0.397 | 805 | 804 | 4.51 | 845 | 219 | 626 | 3.01 |
| ff_cold | 7.48 | 0.936 | 0.442 | 803 | 802 | 4.72 | 934 | 294 | 640 | 3.36 |

| Corner | r_dc, model (ohm) | whole core (ohm) | error (%) | model gain (dB) | transistors (dB) | error (dB) |
|---|---|---|---|---|---|---|
| tt | 730.4 | 730.1 | 0.05 | 7.41 | 7.56 | 0.15 |
| ss_cold | 773.3 | 772.9 | 0.05 | 7.90 | 8.03 | 0.13 |
| ss_hot | 667.9 | 667.6 | 0.06 | 6.12 | 6.26 | 0.14 |
| ff_cold | 712.5 | 712.3 | 0.03 | 7.89 | 8.04 | 0.14 |

The model's r_dc agrees with the whole core's to 0.06 % or better at every corner, and its gain,
6.12 dB at ss_hot to 7.90 dB at ss_cold, reads 0.13 to 0.15 dB under the transistors. The
switching factor of 0.40 to 0.44 is 3.2 to 4.1 dB below the 2/pi of square-wave switching, in
line with the loss of the sine LO recorded in doc/failures/core-gain-sine-lo.md. With the LO
swinging, IP and IN sit higher than at rest, where the pair is at the edge of triode, so the pair
carries more and the leg bias reads 617 to 652 uA against 0.6 mA by design.

Before the bleed (commit 7df9431, `make residual`), the same bench read gm of 6.98 to 8.09 mS,
i_leg of 542 to 578 uA, and the model 0.12 to 0.14 dB under the transistors. The first reading of
r_dc, in the load run with ideal sinks in place of the quad, was 13 to 23 % high, which is why
r_dc now comes from the quad run.

## Tracking

model/tracking_tb.sv calibrates the model with TRACK high and no signal, then tracks with a
baseband signal from DONE (a tone, locked or not, or random NRZ data, its amplitude given at the
outputs and converted to the RF pins with the model's own gain at its frequency) and an offset
step in DAC units at a chosen time. Every decision comes from the comparator model, with the
corner's vos, at a CLK falling edge. The bench prints a line at each code move and each period
that SHIFT is high, and model/tracking.tcl measures the records from those lines (settling time,
time under 20 mV, moves per gear shift, moves and gear shifts, code span, final residual). The
records run the model with a 3.125 ns step of the output pole, a tenth of the half clock period,
against its own 0.25 ns. With the tt parameters, an 8 LSB step under a 6 mV tone at 6.11 MHz
settled at the same time at RATE 0 and within two decisions (125 ns) at RATES 1 and 2 with
either step, with the same gear shift. The moves of the dithered limit cycle that follows fall
on other decisions, because a decision within one step of the threshold depends on the sampling
instant. The records and the choice of the RATE settings are in doc/records.md.
