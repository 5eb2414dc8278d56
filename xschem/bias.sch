v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -570 0 0 {name=p7 lab=VSS}
C {ipin.sym} -800 -540 0 0 {name=p8 lab=IBIAS}
C {opin.sym} -800 -510 0 0 {name=p9 lab=NB}
C {opin.sym} -800 -480 0 0 {name=p10 lab=NC}
C {opin.sym} -800 -450 0 0 {name=p11 lab=PB}
C {opin.sym} -800 -420 0 0 {name=p12 lab=VRF}
C {opin.sym} -800 -390 0 0 {name=p13 lab=VLO}
C {opin.sym} -800 -360 0 0 {name=p14 lab=VCMREF}
T {REFERENCE DIODES} -400 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -500 0 0 {name=M0C l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -420 -500 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -380 -470 0 1 {name=l3 lab=NBD}
C {lab_pin.sym} -380 -500 0 1 {name=l4 lab=VSS}
T {Stacked diode: cascode gate bias at the same density as M1C} -340 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -380 0 0 {name=M0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -410 0 1 {name=l5 lab=NBD}
C {lab_pin.sym} -420 -380 0 0 {name=l6 lab=NBD}
C {lab_pin.sym} -380 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -380 0 1 {name=l8 lab=VSS}
T {Reference diode, mirrored by M1 into PB} -340 -405 0 0 0.2 0.2 {}
T {PB MIRROR} 300 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPB l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 320 -470 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 320 -500 0 1 {name=l16 lab=VDD}
T {PB diode: sixteen DAC units at 74 uA, so PB settles within 30 ns of the ramp against 3.5 pF of DAC gates} 360 -525 0 0 0.2 0.2 {}
T {NB CURRENT} 300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MNB l=1u w=22u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 320 -70 0 1 {name=l101 lab=NB}
C {lab_pin.sym} 320 -100 0 1 {name=l102 lab=VDD}
T {25 uA into the slave diode beside the tail in gm_pair, so the tail's bias crosses the core as a current} 360 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=M1C l=0.5u w=57.6u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 280 -380 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 320 -350 0 1 {name=l19 lab=MIRC}
C {lab_pin.sym} 320 -380 0 1 {name=l20 lab=VSS}
T {Cascode: holds the mirror drain at the diode voltage, so PB is 3.7 IBIAS at every corner} 360 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=M1 l=0.5u w=14.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l21 lab=MIRC}
C {lab_pin.sym} 280 -260 0 0 {name=l22 lab=NBD}
C {lab_pin.sym} 320 -230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -260 0 1 {name=l24 lab=VSS}
T {4 x 3.7u, not 3.6u: offsets the narrow-finger shift} 360 -285 0 0 0.2 0.2 {}
T {NC DIODE} 1000 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 1020 -470 0 1 {name=l27 lab=NC}
C {lab_pin.sym} 1020 -500 0 1 {name=l28 lab=VDD}
T {One DAC unit, 4.5 uA} 1060 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MNC l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l29 lab=NC}
C {lab_pin.sym} 980 -380 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 1020 -350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=l32 lab=VSS}
T {NC diode, 1:1 with the OTA tail} 1060 -405 0 0 0.2 0.2 {}
T {VRF REPLICA} -400 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 200 0 0 {name=MPR l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l34 lab=PB}
C {lab_pin.sym} -380 230 0 1 {name=l35 lab=VRF}
C {lab_pin.sym} -380 200 0 1 {name=l36 lab=VDD}
T {148 uA: the RF coupling caps charge within 60 ns of the ramp} -340 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 320 0 0 {name=MRF l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 290 0 1 {name=l37 lab=VRF}
C {lab_pin.sym} -420 320 0 0 {name=l38 lab=VRF}
C {lab_pin.sym} -380 350 0 1 {name=l39 lab=SRF}
C {lab_pin.sym} -380 320 0 1 {name=l40 lab=VSS}
T {M1 at its current density, 9 uA/um} -340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 460 0 0 {name=RRF w=4e-6 l=22.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 430 0 0 {name=l41 lab=SRF}
C {lab_pin.sym} -400 490 0 0 {name=l42 lab=VSS}
T {1.45 kohm: 0.21 V here puts the tail drain at 0.2 V at tt, as the diode sees more Vds than M1} -340 435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 580 0 0 {name=CRF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 550 0 0 {name=l43 lab=VRF}
C {lab_pin.sym} -400 610 0 0 {name=l44 lab=VSS}
T {1 pF} -340 555 0 0 0.2 0.2 {}
T {VLO REPLICA} 300 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MPL l=1u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=VLO}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=VDD}
T {111 uA, for the LO coupling caps after a ramp. Leaves saturation near 1.08 V, so VLO then stops near 1 V} 360 175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MLO l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l49 lab=VLO}
C {lab_pin.sym} 280 320 0 0 {name=l50 lab=VLO}
C {lab_pin.sym} 320 350 0 1 {name=l51 lab=SLO}
C {lab_pin.sym} 320 320 0 1 {name=l52 lab=VSS}
T {Quad switch at 15 uA/um, half the leg} 360 295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 460 0 0 {name=RLO w=2e-6 l=25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 430 0 0 {name=l53 lab=SLO}
C {lab_pin.sym} 300 490 0 0 {name=l54 lab=VSS}
T {3.25 kohm: IP and IN near 0.33 V at tt with the LO at rest. The switches keep more Vds, for 0.45 dB more IIP3 than 3.85 kohm gave; shorter costs noise} 360 435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 580 0 0 {name=CLO model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 550 0 0 {name=l55 lab=VLO}
C {lab_pin.sym} 300 610 0 0 {name=l56 lab=VSS}
T {1 pF} 360 555 0 0 0.2 0.2 {}
T {VCMREF DIVIDER} 1000 50 0 0 0.3 0.3 {}
T {Twelve 20 kohm units, five above and seven below: 7/12 VDD, 5 uA at 1.2 V} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RT1 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1000 230 0 0 {name=l58 lab=T1}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=RT2 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l59 lab=T1}
C {lab_pin.sym} 1100 230 0 0 {name=l60 lab=T2}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RT3 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l61 lab=T2}
C {lab_pin.sym} 1200 230 0 0 {name=l62 lab=T3}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RT4 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l63 lab=T3}
C {lab_pin.sym} 1300 230 0 0 {name=l64 lab=T4}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RT5 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l65 lab=T4}
C {lab_pin.sym} 1400 230 0 0 {name=l66 lab=VCMREF}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RB1 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l67 lab=VCMREF}
C {lab_pin.sym} 1500 230 0 0 {name=l68 lab=B1}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RB2 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l69 lab=B1}
C {lab_pin.sym} 1600 230 0 0 {name=l70 lab=B2}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RB3 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l71 lab=B2}
C {lab_pin.sym} 1700 230 0 0 {name=l72 lab=B3}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RB4 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l73 lab=B3}
C {lab_pin.sym} 1800 230 0 0 {name=l74 lab=B4}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=RB5 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l75 lab=B4}
C {lab_pin.sym} 1900 230 0 0 {name=l76 lab=B5}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RB6 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l77 lab=B5}
C {lab_pin.sym} 2000 230 0 0 {name=l78 lab=B6}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RB7 w=0.5e-6 l=38.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l79 lab=B6}
C {lab_pin.sym} 2100 230 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 350 0 0 {name=CCT model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 320 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1000 380 0 0 {name=l82 lab=VCMREF}
T {1.4 pF above and 1.0 pF below, the divider's 7:5, so VCMREF follows a supply ramp} 1060 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 470 0 0 {name=CCB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 440 0 0 {name=l83 lab=VCMREF}
C {lab_pin.sym} 1000 500 0 0 {name=l84 lab=VSS}
T {WIRE LOADS} 1000 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1000 650 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 620 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 1000 680 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 650 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1100 620 0 0 {name=l87 lab=PB}
C {lab_pin.sym} 1100 680 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=l89 lab=NC}
C {lab_pin.sym} 1200 680 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 650 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 620 0 0 {name=l91 lab=VRF}
C {lab_pin.sym} 1300 680 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 650 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 620 0 0 {name=l93 lab=VLO}
C {lab_pin.sym} 1400 680 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 650 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 620 0 0 {name=l95 lab=VCMREF}
C {lab_pin.sym} 1500 680 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 650 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 620 0 0 {name=l97 lab=IBIAS}
C {lab_pin.sym} 1600 680 0 0 {name=l98 lab=VSS}
