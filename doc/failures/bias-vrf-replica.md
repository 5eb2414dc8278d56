# bias: VRF replica reads low because of its drain voltage

## Symptom
The VRF replica is M1 at its own current density (2u/0.13u at 18 uA), diode connected over an rppd. With 0.18 V across the rppd, sized for 0.2 V at the tail drain less the 19 mV that a 2u finger adds to Vgs, the tail drain came out at 0.16 V at tt instead of 0.2 V.

## Cause
The replica's drain is at its gate, 0.55 V above its source, while M1 works with about 0.2 V across it. At L = 0.13u drain-induced barrier lowering makes the replica's Vgs about 25 mV smaller than M1's at the same current density, which more than cancels the narrow-finger shift. The tail's own output conductance then moves the tail current with its drain voltage, so the error at the tail drain is larger than at the replica.

## Fix
The rppd is 11.6 kohm (0.21 V at 18 uA), trimmed on the real core for 0.20 V at tt. The tail drain is then 0.20 V at tt and ss_cold, 0.19 V at ff_cold and 0.17 V at ss_hot. What is left at ss_hot is the rppd's bcs corner, because the replica current comes from IBIAS and does not follow the resistor.
