# cmfb: slow common-mode recovery after a fast supply ramp

## Symptom
The first cut had 10 pF of compensation from the OTA output to VDD, with 1.6 kohm in series. The loop was stable everywhere (phase margin 82 to 95 degrees, crossover 2 to 6 MHz), but after a 100 ns supply ramp the output common mode took about 1.25 us at ss_cold, counted from the end of the ramp, to come within 30 mV of VCMREF. The startup bench reads it 2 us after the ramp, so the margin was small.

## Cause
During the ramp the outputs rise to VDD, because the PMOS halves turn on before VRF has charged the transconductor's coupling caps and the tail conducts. When the tail current arrives the outputs collapse and the OTA must move PCM by about 0.2 V. It slews at its tail current (4.3 uA) into the compensation cap, about 0.3 V/us. The slew rate is the tail current over the cap and the crossover is gm over the same cap, so with a given input pair the recovery time falls as the crossover rises. The first cut crossed over far below the output pole and left room to cross higher.

## Fix
- The compensation is 4 pF, split into 2 pF to VDD and 2 pF to VSS behind 4.2 kohm. The zero stays near 9 MHz, the crossover moves to 4.4 to 10.4 MHz and the phase margin stays at 82 degrees or more.
- Splitting the cap between the rails starts PCM near mid-supply after a fast ramp, which is close to its settled value (0.42 to 0.75 V). With the same 4 pF all to VDD the recovery at ss_cold took 1.37 us after the ramp, and with the split it takes 0.75 us.
- The decoupling caps on VRF and VLO are 1 pF, not 2 pF, so that VRF comes up sooner.
