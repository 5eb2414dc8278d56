# core layout: the kit's Magic generators left two faults that DRC and LVS found

## Symptom
- The transconductor's 36.5 um coupling caps came out 30 um square, so LVS found their sizes unequal to the schematic's.
- Every rppd failed the kit deck's Rppd.d rule, because the GDS had no EXTBlock (111/0) over the resistor bodies.

## Cause
The cap_cmim generator clips a side at its default maximum of 30 um. Magic's GDS output for this kit writes rppd without the EXTBlock layer.

## Fix
- The scripts pass `wmax 40 lmax 40` to the cap generator.
- Each cell script sets the cell property MASKHINTS_EXTBLOCK over its resistor bodies, in um with the unit written out (plain numbers were read in internal units and drew a 46.6 um square), so Magic writes 111/0 itself and no step after Magic touches the GDS.
