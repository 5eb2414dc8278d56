# Real-number model

The model in model/papillon_model.sv works at baseband with real numbers and runs in Icarus and
Verilator. rtl/sar_cal.sv itself is its logic. Each parameter comes from a block run at the same
corner (and sample), made by the model bench (`model/model.tcl`) through signoff's header and cell
netlists, so the drawn cells enter it extracted. The whole circuit's gain is never used.

## Equations

The differential RF voltage at the pins, v_rf, is carried as its IF envelope. With the DAC code
c and LO leakage of L percent of leg bias:

```
i_signal = coupling * gm * switching * v_rf
i_offset = i_zero + c * i_unit - i_mid - (L / 100) * i_leg
vod      = r_dc * (i_offset + i_signal), through one pole that makes |Z(f_if)| = r_if
q        = (vod > vos), latched at each CLK falling edge while EN is high
```

Here the currents are the difference between the currents into OUTP and OUTN, and r_dc and r_if
are vod over that difference. Unselected DAC units go into CT, which splits evenly and adds no
difference. The model's conversion gain is therefore coupling * gm * switching * r_if. The
calibration settles where vod crosses vos, at the ideal code
(i_mid - i_zero + L i_leg / 100 + vos / r_dc) / i_unit.

## Block runs

| Parameter | Block run | Measured |
|---|---|---|
| switching | quad with the transconductor (RF quiet), load, DAC, CMFB and bias; 20 uA a side injected at IP and IN at LO + 8 MHz, LO from 50 ohm; transient | differential current into the load at 8 MHz over the injected 40 uA, one IF period from 175 ns |
| held voltages | the same run | mean IP, IN, OUTP, OUTN and CT over that period |
| gm, coupling, i_leg | gm_pair with bias, drains held at the mean IP and IN, RF from 50 ohm a side; AC at 2.408 GHz | drain current difference over gate voltage difference; gate over pin voltage; half the tail |
| r_dc, r_if | load, DAC at code 32, CMFB, bias and the 1 pF, 10 kohm bench load, with the quad's DC current as ideal sinks; AC current into OUTP and out of OUTN | vod over the current difference at 1 kHz and 8 MHz |
| i_unit, i_zero, i_mid | dac with bias, outputs held at their mean; operating points at codes 0 and 63 | current into OUTP and OUTN |
| vos | strongarm, the comparator bench's own offset search | input offset |

The injected current divides between the quad and the transconductor's own output impedance as
the pair's signal current does, because the pair sits at IP and IN in that run. The current is
read at 8 MHz through ammeters between the quad and the load, so the quad's output admittance is
counted in the switching factor and not in the load.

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
held to at most 0.5 dB at every corner (row model_gain). From the model bench at the four
corners in the CI run on commit 964a51a (the block runs on the leaves' merged extractions with the
assembly's wiring, conv on the assembled core):

| Corner | gm (mS) | coupling | switching | r_if (ohm) | i_unit (uA) | i_leg (uA) | model (dB) | transistors (dB) | error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 7.62 | 0.949 | 0.410 | 883 | 4.61 | 571 | 8.37 | 8.51 | 0.14 |
| ss_cold | 7.96 | 0.953 | 0.421 | 945 | 4.41 | 544 | 9.58 | 9.71 | 0.13 |
| ss_hot | 6.98 | 0.955 | 0.407 | 815 | 4.51 | 542 | 6.88 | 7.03 | 0.14 |
| ff_cold | 8.09 | 0.943 | 0.450 | 807 | 4.72 | 578 | 8.85 | 8.97 | 0.12 |

The model reads 0.12 to 0.14 dB low at every corner. The switching factor of 0.41 to 0.45 is
3.0 to 3.9 dB below the 2/pi of square-wave switching, in line with the loss of the sine LO
recorded in doc/failures/core-gain-sine-lo.md.
