* three pairs on IP, more leaf capacitance than the assembly carries
.subckt top VSS RF OUT
xpair1 VSS RF IP IN pair
xpair2 VSS RF IP IN pair
xpair3 VSS RF IP IN pair
xswitch IP IN OUT VSS switch
.ends top
