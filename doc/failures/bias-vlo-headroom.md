# bias: VLO target above the reach of a PMOS source at 1.08 V

## Symptom
The VLO replica (quad switch 1.8u/0.13u at 15 uA/um over a 15.4 kohm rppd, fed with 27 uA from PB) puts IP and IN at 0.40 V at tt, but only at 0.33 V at ss_cold and ss_hot. At those corners the replica current falls from 27 uA to 20 uA (ss_cold) and 24 uA (ss_hot).

## Cause
The target is Vgs of the switch at 0.3 mA plus 0.4 V. With the source at 0.4 V that Vgs is 0.59 V at tt but 0.66 V at ss_cold, so VLO would have to be 1.06 V on a 1.08 V supply. A PMOS source mirrored from PB needs about 0.1 V across it to stay saturated, so VLO stops near 1.0 V (ss_cold) and 0.95 V (ss_hot). No replica fed from VDD can reach the target there. Only a supply above the output common mode, or a lower quad source target, removes the limit.

## Decision
We keep the replica and the 20u/0.13u switches, and accept IP and IN at 0.33 V at 1.08 V. The alternative that the replica can reach, switches 30u wide with their Vgs 40 mV smaller, bought nothing at ss_cold on the schematic (`signoff sim` at ss_cold, after the start-up repair):

| Figure at ss_cold | 20u switches (kept) | 30u switches |
|---|---|---|
| conversion gain, conv | 10.66 dB | 10.72 dB |
| IIP3, iip3 | -8.86 dBm | -9.11 dBm |
| residual offset, top at leak +17 | 0.65 mV | 0.69 mV |
| IF gain after calibration, top | 10.52 dB | 10.58 dB |

At ss_cold the pair is slow but cold, so its gm holds with 0.13 V across it, and the gain there is the highest of the four corners. Wider switches add LO-driven capacitance at IP and IN and cost IIP3.
