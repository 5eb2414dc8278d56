* a capacitor with no value
.subckt pair VSS RF IP IN
C0 IP VSS tenf
.ends
