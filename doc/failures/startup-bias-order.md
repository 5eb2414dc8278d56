# bias and cmfb: the output common mode took 750 ns to recover from a fast supply ramp

## Symptom
After a 100 ns supply ramp at ss_cold the outputs sat at VDD until about 300 ns, collapsed to 0.05 V when the tail current arrived, and came back within 30 mV of VCMREF only 850 ns after the start of the ramp. RSTN had to stay low for 870 ns, and one top run took 9.3 minutes.

## Cause
Three things came up in the wrong order or too slowly:
- PB follows VDD during the ramp through the 3.5 pF of DAC gates, and the 18 uA of the PB diode took about 90 ns to pull it down. Every PMOS mirror, and with them VRF and VLO, waited for it.
- VRF and VLO must charge the RF and LO coupling caps through their 10 kohm bias resistors, about 4 pC and 3 pC, from 18 uA and 27 uA. The transconductor and the quad therefore conducted 200 ns after the tail mirror was ready, and the PMOS halves pulled the outputs to VDD meanwhile.
- While the outputs sat at VDD the OTA drove PCM up to 0.6 V. When the tail arrived PCM had to come back to 0.42 V through 4 pF at the OTA's 4.3 uA, which took 300 ns.
- VCMREF's capacitors were in the wrong ratio (1.0 pF above, 1.4 pF below, against resistors of 5 above and 7 below), so it lagged the ramp at 0.41 VDD and settled on its 100 kohm time constant.
- NB's filter (20 kohm and 2 pF with the tail gates) crept over its last 5% for 300 ns, and the CM loop followed it.

## Fix
- The PB diode, its mirror and cascode are four times wider (74 uA, the same current density).
- The VRF replica runs at 148 uA and the VLO replica at 111 uA, each device and rppd scaled with the current, so the voltages are unchanged.
- NB's filter is 5 kohm and 1 pF. The tail current is common mode, so its noise matters little.
- VCMREF has 1.4 pF above and 1.0 pF below.
- The CMFB compensation is 1.6 pF to VDD and 2.4 pF to VSS behind the same 4.2 kohm, so PCM starts at 0.4 VDD, close to where it settles. The AC loop is unchanged.

The supply current rises by 0.27 mA to 1.64 mA at tt. Measured on the schematic in the startup deck with the waveforms saved, the outputs stay within 30 mV of VCMREF from 225 ns after the end of a 100 ns ramp at ss_cold, 205 ns at ss_hot, 120 ns at ff_cold and 75 ns at tt, at codes 0, 32 and 63. The startup bench now checks 300 ns after the ramp, and top releases RSTN 307.5 ns after it.
