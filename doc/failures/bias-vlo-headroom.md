# bias: VLO target above the reach of a PMOS source at 1.08 V

## Symptom
The VLO replica (quad switch 1.8u/0.13u at 15 uA/um over a 15.4 kohm rppd, fed with 27 uA from PB) puts IP and IN at 0.40 V at tt, but only at 0.33 V at ss_cold and ss_hot. At those corners the replica current falls from 27 uA to 20 uA (ss_cold) and 24 uA (ss_hot).

## Cause
The target is Vgs of the switch at 0.3 mA plus 0.4 V. With the source at 0.4 V that Vgs is 0.59 V at tt but 0.66 V at ss_cold, so VLO would have to be 1.06 V on a 1.08 V supply. A PMOS source mirrored from PB needs about 0.1 V across it to stay saturated, so VLO stops near 1.0 V (ss_cold) and 0.95 V (ss_hot). No replica fed from VDD can reach the target there. Only a supply above the output common mode, or a lower quad source target, removes the limit.

## Status
Open. The replica degrades gracefully: the PMOS enters triode and VLO settles where the current and the replica agree. At ss_cold the transconductor pair then has 0.13 V of drain-source voltage (IP 0.33 V, tail drain 0.20 V). The core's owner should decide whether the quad source target at 1.08 V can be 0.33 V, or whether the switches should be wider so that their Vgs is smaller.
