* the assembly flattened, its inner nets named after a leaf's pin behind the instance
.subckt pair VSS RF IP IN
C0 IP VSS 10f
C1 IN VSS 10f
C2 RF IP 2f
.ends

.subckt switch IP IN OUT VSS
C0 IP VSS 12f
C1 IN VSS 1.2e-14
C2 OUT VSS 4f
.ends

.subckt top VSS RF OUT
C0 switch_0.IP VSS 30f
C1 pair_0/IN VSS 27000a
C2 switch_0.IP pair_0/IN 0.005p
C3 RF switch_0.IP 2f
C4 OUT VSS 4f
C5 VSS RF 1f
.ends
