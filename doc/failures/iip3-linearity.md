# gm_pair: IIP3 short of its stretch target

## Symptom
IIP3 at tt is -8.07 dBm on the extracted core (CI on 786f204, -30 dBm a tone) against the stretch
target of at least -5 dBm. The schematic reads -7.76 dBm at the same level.

## Cause
At -30 dBm the pair sets IM3, and the output does not: the output swing is 70 mV a tone, and the
fundamental still rises 0.98 dB a dB (doc/records.md). M1/M2 are 60u/0.13u at 0.6 mA each, sized
for gm at ss_hot, where the conversion gain has 2.06 dB of margin
(7.06 dB against 5 dB). For a square-law pair IIP3 rises with the overdrive, and at a fixed
current gm falls as the overdrive rises, so every dB of IIP3 bought that way costs about a dB of
gain at ss_hot. The only lever that buys both is more current, which the supply current (1.64 mA
against 3 mA) allows, but it moves the load's drop, the DAC unit and the bias replicas with it.

## Attempts
Each change was made on a copy of the project's schematics (those of 786f204) and simulated with
`signoff sim ... --schematic` one bench at one corner, against the unchanged schematic run the
same way. The first columns were read with the bench at its former level of -20 dBm a tone,
where it reads about 0.1 to 0.4 dB high; the last two were rerun at -30 dBm.

| Change | IIP3, tt, -20 dBm | gain ss_hot | gain tt | idd tt | IIP3, tt, -30 dBm |
|---|---|---|---|---|---|
| none (schematic) | -7.67 dBm | 7.97 dB | 9.40 dB | 1.64 mA | -7.76 dBm |
| 1: pair 36u/0.13u, VRF replica narrowed to match | -6.59 dBm | 6.88 dB | 8.43 dB | 1.64 mA | |
| 2: tail split in two 0.6 mA halves, 74 ohm rppd between the sources | -5.29 dBm | 6.17 dB | 7.30 dB | 1.64 mA | |
| 2b: as 2 with 87 ohm | -4.92 dBm | 5.90 dB | 6.99 dB | 1.64 mA | |
| 3: two 0.9 mA halves, 100 ohm, load PMOS widened, VRF replica narrowed, DAC unit 6.75 uA | -4.57 dBm | 6.71 dB | 7.63 dB | 2.20 mA | -4.03 dBm |

Attempt 1 lost gain as fast as it gained IIP3. Attempt 2 came near the target only with 87 ohm,
where the gain at ss_hot keeps 0.9 dB of margin on the schematic, no more than the 0.9 dB that
the extracted core loses against its schematic there. Attempt 3 also held, on the schematic: gain 8.48 dB
at ss_cold and 8.13 dB at ff_cold, gain change 0.10 dB, CMFB margin 78.6 deg at ff_cold, start-up
errors 0.57 % and 3.0 mV at ss_cold, and top at tt (both signs), ss_hot and ss_cold with offsets
of at most 4.47 mV, 7 cycles and IF gain of at least 6.56 dB. The noise estimate rose from 11.4
to 13.9 dB, inside its 18 dB.

## Decision
Attempt 3 meets IIP3 on the schematic without breaking a binding row in the runs above, but it
changes three drawn cells (gm_pair, load and the DAC's unit) and the bias. It was not taken into
this release: the row is a stretch row that gates nothing, and the redrawn cells need DRC, LVS,
extraction and the whole set of corner and mismatch runs again. The product stays at -8.07 dBm,
and the row stays in signoff/pending with this note. Attempt 3 is the next change to the core.
