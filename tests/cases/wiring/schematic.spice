* the assembly's schematic
.subckt top VSS RF OUT
xpair VSS RF IP IN pair
xswitch IP IN OUT VSS switch
.ends top
