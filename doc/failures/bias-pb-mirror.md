# bias: PB current off by the mirror's drain voltage

## Symptom
In the first cut the NB diode (4u/0.5u) fed a plain 3.6u/0.5u mirror into the PB diode. PB carried 20.1 uA at tt and 22.0 uA at ff_cold instead of 18 uA, and 17.7 uA at ss_cold. The DAC unit current, and so the LSB against the leg bias, moved by the same amount.

## Cause
The mirror's drain sits at PB, which is VDD less the PMOS Vsg: 0.52 V at ss_cold, 0.70 V at tt and 0.85 V at ff_cold. The diode's drain is at its own Vgs of 0.36 to 0.45 V. At L = 0.5u channel-length modulation turns that difference into +11% at tt and +22% at ff_cold. A second, smaller error came from the narrow finger: 3.6u against the diode's 4u gave 2.7% less current than the width ratio.

## Fix
IBIAS now flows through a stacked diode M0C (16u/0.5u, ng=4) on top of the NB diode. Its gate drives the cascode M1C (14.4u/0.5u, ng=4, the same current density), which holds the mirror's drain within 20 mV of the diode's at tt, ss_hot and ff_cold. The mirror is 3.7u wide to cancel the narrow-finger shift. PB now carries 18.0 to 18.8 uA at the four corners with the bench's 20 uA source.

The stack raises the IBIAS pin to 0.69 V (ff_cold) to 0.88 V (ss_cold). At ss_cold the cascode is close to triode, which costs about 2% there.
