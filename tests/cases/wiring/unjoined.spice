* the switch's output on a net that the extracted assembly does not have
.subckt top VSS RF OUT
xpair VSS RF IP IN pair
xswitch IP IN LO VSS switch
.ends top
