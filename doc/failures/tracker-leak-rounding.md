# tracker: a slow rate that shifted gear upwards only

## Symptom
In the model's records at tt on 7df9431, RATE 3 settled a +8 LSB step with one gear shift in 338 us, but a -8 LSB step took 488 us on its slow path alone, with no gear shift.

## Cause
The fast estimate's leak was `ahead >>> leak_bits`, an arithmetic shift, which rounds towards minus infinity. A positive estimate lost its leak rounded down and a negative one rounded up, so a negative estimate leaked harder by up to one unit of the 12 fraction bits each decision. At RATE 3 the gain a decision is 2^-9 code and the leak takes 2^-12 of the estimate, so that unit was enough to keep a negative estimate below the jump of 4 codes.

## Fix
The leak is rounded towards zero, the same size for either sign (rtl/tracker.sv). `make records` on 200b05e: the -8 LSB step at RATE 3 now settles with one gear shift, in 478 us without signal and under 4 and 10 mV tones too. Elsewhere RATE 1 under 6 mV of random data shifts 36 times in 10 ms instead of 43, and RATE 2 under a 10 mV tone at 10 kHz no longer shifts (doc/records.md). Every gear shift still moves the code once, and no shift comes without a step at the allowed signal amplitudes. The SAR bench's tracking cases pass in Icarus and Verilator.
