# merged extraction: a hierarchical read lost the resistors and multiplied junction areas

## Symptom
The first merged extraction read each cell's GDS into Magic as it was drawn, a top cell with the
kit's devices as subcells, and extracted it hierarchically with `ext2spice merge conservative`.
- gm_pair came out without its two rppd bias resistors (quad and load likewise).
- In the DAC, the merged unit sources carried junction areas up to 32 times their own: OUTP had
  71.6 um2 of drain area against 25.8 um2 unmerged, and the mid-scale source node 1165 um2
  against 42.3 um2.

## Cause
- Magic's GDS reader forms the kit's rppd from its poly, salicide block and implant together with
  the EXTBlock layer (111/0). The cell scripts draw EXTBlock in the top cell as a mask hint, while
  the resistor's own layers sit in the generator's subcell, so the two never met in one cell.
- A hierarchical extraction writes a net's whole junction area and perimeter on the first device
  that touches it. A merged instance then carries the group's total area with `M=32`, and the
  kit's MOS passes `m` to the device as its multiplier, which counts the area 32 times again.

## Fix
layout/extract.tcl flattens the generators' subcells as the GDS is read (`gds flatten` with a
threshold above any cell's size), then flattens the cell whole with every label, as signoff's own
extraction works on a flattened GDS. Each device then keeps its own areas, a merged instance
carries one device's areas times M, and the resistors are found. The flattened core keeps only
some of its pins marked as ports, so the script requires each schematic port to be a net of the
layout and writes the .subckt line itself. The merged netlists hold the same wiring capacitance
as signoff's own extraction (gm_pair 182.4, quad 103.6, load 85.4, dac 346.3 and the assembled
core 772.9 fF) and pass its LVS.
