v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p7 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p8 lab=CMS}
C {ipin.sym} -800 -510 0 0 {name=p9 lab=VCMREF}
C {opin.sym} -800 -480 0 0 {name=p10 lab=PCM}
C {ipin.sym} -800 -450 0 0 {name=p11 lab=NC}
T {FIVE-TRANSISTOR OTA} -400 -650 0 0 0.3 0.3 {}
T {CMS drives the diode side, so CMS up pushes PCM up} -400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -500 0 0 {name=l2 lab=MIR}
C {lab_pin.sym} -380 -470 0 1 {name=l3 lab=MIR}
C {lab_pin.sym} -380 -500 0 1 {name=l4 lab=VDD}
T {1u/2u: Vsg near the load PMOS at 2.2 uA, so the OTA sits balanced} -340 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -380 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -380 0 0 {name=l6 lab=MIR}
C {lab_pin.sym} -380 -350 0 1 {name=l7 lab=PCM}
C {lab_pin.sym} -380 -380 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -290 0 1 {name=l9 lab=MIR}
C {lab_pin.sym} -420 -260 0 0 {name=l10 lab=CMS}
C {lab_pin.sym} -380 -230 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} -380 -260 0 1 {name=l12 lab=VSS}
T {1u/4u: Vgs 0.49 V at ss_cold leaves 0.14 V for the tail, gm 20 uS} -340 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -140 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 1 {name=l13 lab=PCM}
C {lab_pin.sym} -420 -140 0 0 {name=l14 lab=VCMREF}
C {lab_pin.sym} -380 -110 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} -380 -140 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -20 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -50 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -420 -20 0 0 {name=l18 lab=NC}
C {lab_pin.sym} -380 10 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 -20 0 1 {name=l20 lab=VSS}
T {2u/0.5u: 1:1 with the NC diode, 4.3 uA} -340 -45 0 0 0.2 0.2 {}
T {COMPENSATION} 300 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -500 0 0 {name=RC w=1e-6 l=16e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -530 0 0 {name=l21 lab=PCM}
C {lab_pin.sym} 300 -470 0 0 {name=l22 lab=COMP}
T {4.2 kohm: zero near 9 MHz, on the output CM pole} 360 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -380 0 0 {name=CC1 model=cap_cmim w=32.7e-6 l=32.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -410 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 300 -350 0 0 {name=l24 lab=COMP}
T {1.6 pF + 2.4 pF: crossover 4 to 10 MHz with about 1.5 pF of load gates} 360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -260 0 0 {name=CC2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -290 0 0 {name=l25 lab=COMP}
C {lab_pin.sym} 300 -230 0 0 {name=l26 lab=VSS}
T {Split 2:3 between the rails, so PCM starts at 0.4 VDD after a fast ramp, near its settled 0.39 to 0.57 VDD} 360 -285 0 0 0.2 0.2 {}
T {WIRE LOADS} 300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 -60 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l27 lab=PCM}
C {lab_pin.sym} 300 -30 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l29 lab=MIR}
C {lab_pin.sym} 400 -30 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -60 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 500 -30 0 0 {name=l32 lab=VSS}
