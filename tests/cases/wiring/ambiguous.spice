* two nets of the assembly that carry the same pin name
.subckt pair VSS RF IP IN
C0 IP VSS 10f
C1 IN VSS 10f
.ends

.subckt switch IP IN OUT VSS
C0 IP VSS 12f
C1 IN VSS 12f
C2 OUT VSS 4f
.ends

.subckt top VSS RF OUT
C0 switch_0.IP VSS 30f
C1 pair_0.IP VSS 30f
C2 pair_0.IN VSS 27f
C3 OUT VSS 4f
C4 RF VSS 1f
.ends
