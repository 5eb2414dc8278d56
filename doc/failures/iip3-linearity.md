# gm_pair and quad: IIP3 short of the stretch limit

## Symptom
The iip3 row reads -8.07 dBm on the extracted core at tt (CI on 786f204, -30 dBm a tone) against at least -5 dBm. From the schematic it reads -7.76 dBm (`signoff sim` iip3 at tt with `--schematic`, on a copy of commit 4cff08e). It is a stretch row and gates nothing.

## Cause
The figures below come from an operating point and from runs of the iip3 deck at tt on the schematic.
- The pair. M1 and M2 carry 0.567 mA each with 0.107 V of overdrive (gm 7.55 mS). A square-law pair with that overdrive has its intercept at 3.27 Vov, 0.35 V peak differential, which is -8.1 dBm from the bench's source. The pair's own differential drain current, read through 0 V sources in the iip3 deck, gives -6.3 dBm, so about 70 % of the IM3 at the output is already in the pair if the two parts add in phase.
- The quad and the load. The rest grows with the output swing. With RL halved (4.1 dB less gain) IIP3 rose by 1.3 dB to -6.42 dBm, while PMOS halves twice as wide moved it by 0.11 dB only. With the 0.3 V sine LO, IP and IN swing between 0.35 and 0.68 V at twice the LO frequency (read at -20 dBm a tone), so the switches run close to the triode edge near the LO peaks.

Each lever costs a binding row:
- Gain. The gain row has 2.06 dB left at ss_hot on the extracted core (7.06 dB), and the schematic reads 0.91 dB higher there (7.97 dB). A change may therefore give up about 2 dB of schematic gain at ss_hot. Any loss of gain lowers the output part of the IM3 dB for dB.
- Overdrive at the same current (a narrower pair) buys IIP3 about dB for dB of gain, because gm falls with the same overdrive that linearises the pair.
- Source degeneration lowers the pair's IM3 by (1 + gm Rs/2)^3 and the gain by (1 + gm Rs/2) only, so it buys more IIP3 for each dB of gain.
- More tail current raises the overdrive without costing gain, but supply current is 1.64 mA of 3 mA and the headroom at 1.08 V is already gone. At ss_hot the pair has 0.159 V across it against a Vdsat of 0.174 V, and IP sits at 0.32 V. A denser pair needs the VRF replica scaled with it, the switches widened to hold IP, and PMOS halves that supply the extra current. The DAC's range and the leakage are both given in % of leg bias, so the DAC must scale with the leg current too.

## Attempts
Each change was made on a copy of the project and simulated from the schematic at the corners named. The IIP3 column is from `signoff sim` iip3 at tt on a copy of commit 4cff08e with the change. The gain and supply columns are from `signoff sim` conv on a copy of commit aa0f41f with the change, whose circuits and conv bench are those of 4cff08e. The last column adds the baseline's schematic-to-extracted step at ss_hot (-0.91 dB) to each change, so it is an estimate.

| Change | IIP3, tt | Gain, ss_hot | Gain, tt | Supply, tt | Gain, ss_hot, extracted estimate |
|---|---|---|---|---|---|
| none | -7.76 dBm | 7.97 dB | 9.40 dB | 1.64 mA | 7.06 dB (CI) |
| 1: M1, M2 36u/0.13u (ng 8), VRF replica 9.6u at the same density | -6.47 dBm | 6.88 dB | 8.43 dB | 1.64 mA | 5.97 dB |
| 2: tail split into two 120u/0.5u halves, 74 ohm rppd between the sources | -5.03 dBm | 6.17 dB | 7.30 dB | 1.64 mA | 5.26 dB |
| 2 with 87 ohm | -4.62 dBm | 5.90 dB | 6.99 dB | 1.64 mA | 4.99 dB |
| 3: as 2 with two 180u/0.5u halves (0.9 mA each) and 106 ohm, switches 30u, PMOS halves 120u, DAC units 6u/1u with their switches 1.5 times wider, VRF replica 10.8u | -4.03 dBm | 6.71 dB | 7.63 dB | 2.20 mA | 5.80 dB |

The narrower pair gained 1.3 dB for 1.1 dB of gain and stays well short. Degeneration alone meets the limit on the schematic only at 87 ohm, where the estimated extracted gain at ss_hot falls to 4.99 dB. At 74 ohm it keeps the gain row and misses by 0.03 dB on the schematic, about 0.3 dB on the extracted core, where IIP3 reads 0.31 dB lower than on the schematic.

Attempt 3 uses the current that attempt 2 left unspent. Its leg bias is 0.9 mA, so the DAC units are 1.5 times wider, which keeps its range at 24 % of leg bias. In the copy the startup deck's design current was set to 2.2 mA and the top deck's leg bias to 0.9 mA. The binding rows that were run with `signoff sim` on the schematic, on the same copies, against the unchanged schematic:

| Row | Corner | Attempt 3 | Unchanged |
|---|---|---|---|
| conversion gain (conv) | ss_cold, ff_cold | 8.48 dB, 8.13 dB | 10.66 dB, 9.74 dB |
| gain change, codes 0 and 63 (flat) | ff_cold | 0.102 dB | 0.076 dB |
| CMFB phase margin, codes 0, 32, 63 (cmfb) | ff_cold | 78.6 deg | 81.1 deg |
| bias current and output common mode 300 ns after a 100 ns ramp (startup) | ss_cold | 0.57 %, 3.0 mV | 0.053 %, 2.1 mV |
| residual offset after trim and IF gain (top, leak +17 and -17) | tt | 2.95 mV, 7.49 dB | 2.73 mV, 9.25 dB |
| residual offset after trim and IF gain (top, leak +17) | ss_hot | 4.47 mV, 6.56 dB | 2.05 mV, 7.83 dB |
| residual offset after trim and IF gain (top, leak -17) | ss_cold | 1.90 mV, 8.40 dB | not run |

Every top run took 7 cycles. The IF gain at ss_hot, less the unchanged core's step from schematic to extracted there (0.94 dB), would be about 5.6 dB. The noise estimate (nf, tt) rose from 11.4 dB to 13.9 dB, and 13.3 dB for attempt 2. Not run for attempt 3: the 10-seed mismatch set, top at ff_cold, cmfb and startup at the other corners, and anything extracted, because none of the four cells has been redrawn.

## Attempts on the resized, current-biased core
Attempts 4 and 5 keep the quad, the load and the DAC at their leg bias of 0.6 mA, so the DAC's range, CT and top's leakage scaling stay as they are. Each was simulated from the schematic on a copy of commit 0400689 with the netlists edited, `signoff sim` iip3 at tt and conv at ss_hot and tt. The budgets are an IIP3 of at least -5 dBm extracted at tt (aim -4), a conversion gain of at least 6.0 dB extracted at ss_hot, a supply current of at most 2.4 mA at tt and a noise estimate of at most 15 dB at tt. The schematic reads about 0.9 dB above the extracted core at ss_hot, so a schematic gain near 7.0 dB there is the floor.

Attempt 4 bleeds current from VDD into IP and IN through PMOS sources, so the pair runs at about 1.5 times the leg bias, and degenerates it with an rppd between the sources of a split tail. The supply budget allows about 0.3 mA a side.

| Change | IIP3, tt | Gain, ss_hot | Gain, tt | Supply, tt |
|---|---|---|---|---|
| 4a: pair 90u, tail 2 x 200u, bleed 0.32 mA a side, 121 ohm | -5.01 dBm | 6.80 dB | 7.76 dB | 2.43 mA |
| 4b: as 4a with 80 ohm | -6.22 dBm | 7.78 dB | 8.87 dB | 2.43 mA |
| 4c: as 4a with the pair 120u | -5.30 dBm | 6.85 dB | 7.73 dB | 2.43 mA |
| 4d: as 4c with 160 ohm | -4.35 dBm | 5.97 dB | 6.74 dB | 2.43 mA |
| 4e: as 4a with 25 uA references, 140 ohm | -4.39 dBm | 6.37 dB | 7.27 dB | 2.38 mA |
| 4f: as 4a with 25 uA references and quad switches 15u | -4.62 dBm | 6.61 dB | 7.68 dB | 2.38 mA |
| 4g: as 4a with quad switches 30u | -5.49 dBm | 6.88 dB | 7.76 dB | 2.43 mA |
| 4h: pair 80u, tail 2 x 200u, bleed 0.30 mA a side, 105 ohm | -5.14 dBm | 7.15 dB | 8.18 dB | 2.37 mA |

The noise estimate was run for one design between 4a and 4h (pair 90u, bleed 0.3 mA a side, 105 ohm): 13.1 dB at tt on the schematic, against 11.4 dB for the unchanged core. The bleed buys about 0.6 dB of gain over attempt 2 at the same IIP3, but every lever then moves IIP3 by about 1 dB for each dB of gain. In 4h the pair's own differential drain current, read through 0 V sources in the iip3 deck, has its intercept at -2.1 dBm, while the quad's output current, read the same way, has it at -4.85 dBm and the outputs at -5.14 dBm. The quad now sets the IM3. Its share falls with the RF current against the leg bias, which the bleed leaves as it was, and wider switches made it worse (30u: -5.49 dBm, 40u: -5.79 dBm), probably through IP and IN sitting higher and the switches' Vds shrinking.

Attempt 5 lowers VLO instead, through the VLO replica's rppd, so that IP and IN sit lower and the switches keep more Vds. With 4h and 3.85 kohm replaced by shorter resistors:

| VLO replica rppd | Degeneration | IIP3, tt | Gain, ss_hot | Noise estimate, tt |
|---|---|---|---|---|
| 3.85 kohm (4h) | 105 ohm | -5.14 dBm | 7.15 dB | |
| 4.4 kohm | 105 ohm | -5.44 dBm | 7.05 dB | |
| 3.25 kohm | 105 ohm | -4.69 dBm | 7.22 dB | |
| 2.6 kohm | 105 ohm | -4.43 dBm | 7.14 dB | |
| 2.1 kohm | 105 ohm | -4.74 dBm | 6.75 dB | |
| 2.9 kohm | 110 ohm | -4.29 dBm | 7.06 dB | 15.7 dB |
| 2.9 kohm | 121 ohm | -4.02 dBm | 6.84 dB | |
| 3.25 kohm | 110 ohm | -4.50 dBm | 7.07 dB | 14.4 dB |
| 3.25 kohm | 121 ohm | -4.22 dBm | 6.85 dB | 14.6 dB |
| 3.5 kohm | 121 ohm | -4.41 dBm | 6.82 dB | 14.0 dB |

Gain and IIP3 rise together down to about 2.6 kohm, where the pair runs out of Vds. The noise estimate freezes the quad with one switch of each pair carrying the whole leg, which pulls IP lower still, and at 2.9 kohm it read 15.7 dB, over its budget of 15 dB.

## Decision
The design takes attempt 4h with attempt 5 at 3.25 kohm, the bleed trimmed to ten diode units in fingers of 1.25 um (0.25 mA a side at tt, so the leg bias is 0.62 mA with the LO at rest), and 100 ohm of degeneration. With ten units of 2.5 um, 110 ohm gave 0.15 dB more IIP3 than eleven units and 0.02 dB less gain, and the narrower fingers, with half the drain capacitance at IP and IN, added 0.15 dB of IIP3 and 0.01 dB of gain at 105 ohm. Drawn and extracted, the core lost 1.1 dB of gain at ss_hot against its schematic, 0.2 dB more than the old core. Opening a slot in the tail's VSS plates over the IP and IN wires took 0.02 dB of that back. At 105 ohm and 2.5 um fingers the extracted core read 6.12 dB at ss_hot, and top's IF gain there 5.997 dB at leak +17, under its 6.0 dB budget, so the degeneration came down to 100 ohm with the narrower fingers.

| Figure | Schematic | Extracted | Budget |
|---|---|---|---|
| IIP3, tt | -4.50 dBm | -4.91 dBm | at least -5 dBm, aim -4 dBm |
| Conversion gain, ss_hot | 7.29 dB | 6.26 dB | at least 6.0 dB |
| Supply current, tt | 2.37 mA | 2.37 mA | at most 2.4 mA |
| Noise estimate, tt | 14.3 dB | 14.8 dB | at most 15 dB |

Both columns are `signoff sim signoff/papillon.toml` runs on commit cdbaaaf at tt and ss_hot, with `--schematic` for the first. Extracted means the drawn core with the CMFB amplifier, bias and comparator from their schematics. The IIP3 row is met at tt by 0.09 dB, and the aim of -4 dBm is not reached. Every further dB of IIP3 found here costs about a dB of gain at ss_hot, where the budget has 0.26 dB left in conv and less in top, or noise, where it has 0.2 dB left. Attempt 3's scaling of the whole core reached -4.03 dBm on the schematic, but at about 5.8 dB of extracted gain at ss_hot, outside the budget, and with CT near its floor.
