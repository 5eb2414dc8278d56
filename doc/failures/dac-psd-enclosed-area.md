# dac: pSD holes between unit rows at a 4.9 um pitch

## Symptom
The first DAC array, with unit rows 4.9 um apart, failed pSD.l (minimum enclosed area 0.25 um2) 120 times in the kit's DRC deck, once at each corner between four units.

## Cause
Magic grows each unit's p+ implant past its diffusion. At 4.9 um the implants of neighbouring rows merged along the rows but left small holes of 0.216 um2 where four unit corners meet.

## Fix
The rows are 5.0 um apart, which leaves an open gap between the implants instead of an enclosed hole. The script says why beside the pitch.
