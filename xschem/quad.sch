v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IP}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=IN}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=LOP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=LON}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VLOP}
C {ipin.sym} -400 -105 0 0 {name=p9 lab=VLON}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VSS}
T {SWITCHING QUAD} -120 -330 0 0 0.3 0.3 {}
T {20u/0.13u each: 0.3 V LO amplitude switches 0.6 mA with Vds under 0.2 V} -120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=LP}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=IP}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=LN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=IP}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 80 -200 0 0 {name=l10 lab=LN}
C {lab_pin.sym} 120 -170 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 120 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=LP}
C {lab_pin.sym} 220 -170 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VSS}
T {LO COUPLING AND BIAS} -120 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 150 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 120 0 0 {name=l17 lab=LOP}
C {lab_pin.sym} -300 180 0 0 {name=l18 lab=LP}
C {sg13g2_pr/cap_cmim.sym} -200 150 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l19 lab=LON}
C {lab_pin.sym} -200 180 0 0 {name=l20 lab=LN}
T {1 pF: ten times the two gates it drives} -320 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -50 150 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 120 0 0 {name=l21 lab=VLOP}
C {lab_pin.sym} -50 180 0 0 {name=l22 lab=LP}
C {sg13g2_pr/rppd.sym} 50 150 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 120 0 0 {name=l23 lab=VLON}
C {lab_pin.sym} 50 180 0 0 {name=l24 lab=LN}
T {10 kohm: 66 times the 1 pF reactance at 2.4 GHz. One bias port a phase, so a bench can hold the quad in one state} -70 210 0 0 0.2 0.2 {}
