v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=RFP}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=RFN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=IN}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VRF}
T {TRANSCONDUCTOR PAIR} -120 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=IP}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VSS}
T {60u/0.13u: gm 7.4 mS at 0.6 mA at ss_hot} -60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 1 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 220 -200 0 1 {name=l6 lab=GN}
C {lab_pin.sym} 180 -170 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l8 lab=VSS}
T {TAIL} -120 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -40 0 0 {name=M0 l=0.5u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -70 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 -40 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 60 -10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 60 -40 0 1 {name=l12 lab=VSS}
T {60 units of the 4u/0.5u NB diode: 1.2 mA. L 0.5u keeps Vdsat near 0.15 V} 100 -60 0 0 0.2 0.2 {}
T {RF COUPLING AND BIAS} -120 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l13 lab=RFP}
C {lab_pin.sym} -300 180 0 0 {name=l14 lab=GP}
C {sg13g2_pr/cap_cmim.sym} -200 150 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l15 lab=RFN}
C {lab_pin.sym} -200 180 0 0 {name=l16 lab=GN}
T {2 pF: 33 ohm at 2.4 GHz against about 0.1 pF of gate} -320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -50 150 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 120 0 0 {name=l17 lab=VRF}
C {lab_pin.sym} -50 180 0 0 {name=l18 lab=GP}
C {sg13g2_pr/rppd.sym} 50 150 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 120 0 0 {name=l19 lab=VRF}
C {lab_pin.sym} 50 180 0 0 {name=l20 lab=GN}
T {10 kohm: high against the gate at RF, 20 ns with the coupling cap} -70 210 0 0 0.2 0.2 {}
