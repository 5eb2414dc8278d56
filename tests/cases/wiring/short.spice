* the switch joined by three nets for its four ports
.subckt top VSS RF OUT
xpair VSS RF IP IN pair
xswitch IP IN OUT switch
.ends top
