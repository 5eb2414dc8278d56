v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -285 0 0 {name=p0 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=CT}
C {opin.sym} -400 -180 0 0 {name=p5 lab=CMS}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=PCM}
T {FIXED PMOS HALVES} -120 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M3 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=PCM}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 1 {name=M4 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l6 lab=PCM}
C {lab_pin.sym} 180 -170 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 180 -200 0 0 {name=l8 lab=VDD}
T {80u/0.5u: 0.46 mA with PCM at 0.40 V at ss_cold, in the CMFB's range, and ro 12 kohm} -60 -270 0 0 0.2 0.2 {}
T {DIFFERENTIAL LOAD} -120 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=RL1 w=2e-6 l=8.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} -100 30 0 0 {name=l10 lab=CT}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL2 w=2e-6 l=8.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=CT}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=OUTN}
T {1.1 kohm each: Reff 870 ohm with the loads, set by the resistor rather than the PMOS. 850 ohm left 7.5 dB at tt with the sine LO} -120 50 0 0 0.2 0.2 {}
T {2u wide for matching and for the 140 uA that the DAC sends into CT at code 0} -120 70 0 0 0.2 0.2 {}
T {COMMON-MODE SENSE} 200 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RS1 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 200 30 0 0 {name=l14 lab=CMS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RS2 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 lab=CMS}
C {lab_pin.sym} 300 30 0 0 {name=l16 lab=OUTN}
T {20 kohm each: 4% of the differential load} 200 50 0 0 0.2 0.2 {}
