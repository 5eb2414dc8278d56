* two leaves and their assembly, as the extraction writes them
.subckt pair VSS RF IP IN
X0 IP RF a_1# VSS sg13_lv_nmos w=5u l=0.13u m=12
C0 IP VSS 10f
C1 IN VSS 10f $ **FLOATING
C2 RF IP 2f
.ends

.subckt switch IP IN OUT VSS
C0 IP VSS 12f
C1 IN VSS 1.2e-14
C2 OUT VSS 4f
.ends

.subckt top VSS RF OUT
X0 IP RF a_1# VSS sg13_lv_nmos w=5u l=0.13u m=12
C0 IP VSS 30f
C1 IN VSS 27000a
C2 IP IN 0.005p
C3 RF IP 2f
+
C4 OUT VSS 4f
C5 VSS RF 1f
.ends
