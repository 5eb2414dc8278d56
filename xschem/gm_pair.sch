v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -330 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=RFP}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=RFN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=IN}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=VRF}
T {TRANSCONDUCTOR PAIR} -120 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=IP}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=SP}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VSS}
T {80u/0.13u: 0.88 mA each, the 0.6 mA leg and the bleed, gm 11 mS at tt before degeneration} -60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 1 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 220 -200 0 1 {name=l6 lab=GN}
C {lab_pin.sym} 180 -170 0 0 {name=l7 lab=SN}
C {lab_pin.sym} 180 -200 0 0 {name=l8 lab=VSS}
T {SPLIT TAIL AND DEGENERATION} -120 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -40 0 0 {name=M0P l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l9 lab=SP}
C {lab_pin.sym} -120 -40 0 0 {name=l10 lab=NB}
C {lab_pin.sym} -80 -10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 1 {name=M0N l=0.5u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -70 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 220 -40 0 1 {name=l14 lab=NB}
C {lab_pin.sym} 180 -10 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 -40 0 0 {name=l16 lab=VSS}
T {40 units of MD each: 0.88 mA at 0.18 V. L 0.5u keeps Vdsat near 0.15 V} -60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 50 20 1 0 {name=RD w=4e-6 l=1.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 20 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 80 20 0 1 {name=l18 lab=SN}
T {100 ohm between the sources: gm RD / 2 near 0.6, and no DC current, so no headroom} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=MD l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l19 lab=NB}
C {lab_pin.sym} 480 -40 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 520 -10 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 520 -40 0 1 {name=l22 lab=VSS}
T {Slave diode beside the tail: the bias arrives as 25 uA, so the tail sees no VSS drop between cells} 560 -65 0 0 0.2 0.2 {}
T {CURRENT BLEED} 400 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -160 0 0 {name=MBN l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l23 lab=PBL}
C {lab_pin.sym} 480 -160 0 0 {name=l24 lab=NB}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l26 lab=VSS}
T {One MD unit: 25 uA into the bleed diode} 560 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -270 0 0 {name=MBD l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 480 -270 0 0 {name=l28 lab=PBL}
C {lab_pin.sym} 520 -240 0 1 {name=l29 lab=PBL}
C {lab_pin.sym} 520 -270 0 1 {name=l30 lab=VDD}
T {Bleed diode, 0.4 V of overdrive: low gm for its current, so little noise, and narrow fingers, so little drain capacitance at IP and IN} 560 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -270 0 0 {name=MBP l=0.5u w=12.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 780 -270 0 0 {name=l32 lab=PBL}
C {lab_pin.sym} 820 -240 0 1 {name=l33 lab=IP}
C {lab_pin.sym} 820 -270 0 1 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -270 0 0 {name=MBM l=0.5u w=12.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 -270 0 0 {name=l36 lab=PBL}
C {lab_pin.sym} 1020 -240 0 1 {name=l37 lab=IN}
C {lab_pin.sym} 1020 -270 0 1 {name=l38 lab=VDD}
T {10 diode units: 0.25 mA into IP and IN at tt, so the pair runs at 1.4 times the leg bias and the quad, load and DAC keep about 0.6 mA} 840 -245 0 0 0.2 0.2 {}
T {RF COUPLING AND BIAS} -120 100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 190 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 160 0 0 {name=l39 lab=RFP}
C {lab_pin.sym} -300 220 0 0 {name=l40 lab=GP}
C {sg13g2_pr/cap_cmim.sym} -200 190 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 160 0 0 {name=l41 lab=RFN}
C {lab_pin.sym} -200 220 0 0 {name=l42 lab=GN}
T {2 pF: 33 ohm at 2.4 GHz against about 0.1 pF of gate} -320 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -50 190 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -50 160 0 0 {name=l43 lab=VRF}
C {lab_pin.sym} -50 220 0 0 {name=l44 lab=GP}
C {sg13g2_pr/rppd.sym} 50 190 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 160 0 0 {name=l45 lab=VRF}
C {lab_pin.sym} 50 220 0 0 {name=l46 lab=GN}
T {10 kohm: high against the gate at RF, 20 ns with the coupling cap} -70 250 0 0 0.2 0.2 {}
