# gm_pair: 20 um tail fingers raised the tail current by half

## Symptom
With the tail M0 redrawn as 12 fingers of 20 um, to cut the number of transistors in the extracted netlist, the extracted core drew 2.21 mA at tt instead of 1.64 mA and its conversion gain rose from 8.5 dB to 10.4 dB. DRC and LVS were clean, because LVS compares the total width.

## Cause
The tail is a 60:1 mirror of the 4u/0.5u NB diode in the bias block. Its 5 um fingers see nearly the same narrow-width threshold shift as the diode's single 4 um finger, and the schematic's ng=48 stands for exactly those fingers. At 20 um a finger the shift is gone, so at the same NB the tail carried about half as much again.

## Fix
The tail is back to 48 fingers of 5 um. The load PMOS halves were tried with 20 um fingers too, since the CMFB sets their current. Extracted at ss_cold, PCM then settled 40 mV lower (0.376 V), further from where the CMFB compensation starts it after a ramp, and the outputs came within 30 mV of VCMREF only 282 ns after the ramp instead of 225 ns, too late for RSTN at 307.5 ns. The load is back to 5 um fingers as well. Only the DAC's steering switches keep wider fingers (8 um), where the finger width sets neither a current ratio nor a bias point.
