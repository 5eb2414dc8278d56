v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -700 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -660 0 0 {name=p4 lab=INN}
C {ipin.sym} -1200 -620 0 0 {name=p5 lab=CLK}
C {ipin.sym} -1200 -580 0 0 {name=p6 lab=EN}
C {opin.sym} -1100 -700 0 0 {name=p7 lab=Q}
T {INPUT PAIR} -200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M1 l=0.3u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -180 -30 0 0 {name=l2 lab=XP}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} -180 0 2 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M2 l=0.3u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 2 0 {name=l5 lab=INN}
C {lab_pin.sym} 180 -30 2 0 {name=l6 lab=XN}
C {lab_pin.sym} 180 30 2 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=VSS}
T {7.2 um2 a device for 2.1 mV sigma(Vos) of the pair; W/L 80 keeps gm/Id high, so the offset of the latch NMOS is divided by about 5} -140 60 0 0 0.2 0.2 {}
T {TAIL} -60 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=EVAL}
C {lab_pin.sym} 20 170 2 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 230 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l12 lab=VSS}
T {1u on purpose: the current-limited tail keeps the pair at low overdrive while it integrates, which cut the latch NMOS share of the offset from 0.30 to 0.19} 60 220 0 0 0.2 0.2 {}
T {LATCH} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M3 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l13 lab=LN}
C {lab_pin.sym} -180 -230 0 0 {name=l14 lab=LP}
C {lab_pin.sym} -180 -170 0 0 {name=l15 lab=XP}
C {lab_pin.sym} -180 -200 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 1 {name=M4 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -200 2 0 {name=l17 lab=LP}
C {lab_pin.sym} 180 -230 2 0 {name=l18 lab=LN}
C {lab_pin.sym} 180 -170 2 0 {name=l19 lab=XN}
C {lab_pin.sym} 180 -200 0 0 {name=l20 lab=VSS}
T {latch NMOS 1.2 um2: 0.19 of its Vt mismatch reaches the input, 0.9 mV} -140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -340 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -340 0 0 {name=l21 lab=LN}
C {lab_pin.sym} -180 -370 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -180 -310 0 0 {name=l23 lab=LP}
C {lab_pin.sym} -180 -340 2 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 1 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -340 2 0 {name=l25 lab=LP}
C {lab_pin.sym} 180 -370 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 180 -310 2 0 {name=l27 lab=LN}
C {lab_pin.sym} 180 -340 0 0 {name=l28 lab=VDD}
T {latch PMOS: 0.04 of its mismatch reaches the input, minimum length for speed} -140 -300 0 0 0.2 0.2 {}
T {RESET} -700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -340 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -340 0 0 {name=l29 lab=EVAL}
C {lab_pin.sym} -680 -370 2 0 {name=l30 lab=VDD}
C {lab_pin.sym} -680 -310 2 0 {name=l31 lab=LP}
C {lab_pin.sym} -680 -340 2 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -340 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -340 0 0 {name=l33 lab=EVAL}
C {lab_pin.sym} -480 -370 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} -480 -310 2 0 {name=l35 lab=LN}
C {lab_pin.sym} -480 -340 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -200 0 0 {name=l37 lab=EVAL}
C {lab_pin.sym} -680 -230 2 0 {name=l38 lab=VDD}
C {lab_pin.sym} -680 -170 2 0 {name=l39 lab=XP}
C {lab_pin.sym} -680 -200 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -200 0 0 {name=l41 lab=EVAL}
C {lab_pin.sym} -480 -230 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} -480 -170 2 0 {name=l43 lab=XN}
C {lab_pin.sym} -480 -200 2 0 {name=l44 lab=VDD}
T {1u: resets LP/LN/XP/XN to VDD well inside the 31 ns high phase} -720 -140 0 0 0.2 0.2 {}
T {WIRE LOADS} 400 -420 0 0 0.3 0.3 {}
T {estimated routing: 3 fF on LP/LN, 2 fF on XP/XN and TAIL, 5 fF on EVAL} 400 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -330 2 0 {name=l45 lab=LP}
C {lab_pin.sym} 400 -270 2 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 -330 2 0 {name=l47 lab=LN}
C {lab_pin.sym} 500 -270 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 -330 2 0 {name=l49 lab=XP}
C {lab_pin.sym} 600 -270 2 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 -330 2 0 {name=l51 lab=XN}
C {lab_pin.sym} 700 -270 2 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 -300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 -330 2 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 800 -270 2 0 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -330 2 0 {name=l55 lab=EVAL}
C {lab_pin.sym} 900 -270 2 0 {name=l56 lab=VSS}
T {CLOCK GATE} -1200 -420 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1200 -300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1240 -300 0 0 {name=l57 lab=EN}
C {lab_pin.sym} -1160 -300 2 0 {name=l58 lab=ENB}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -1000 -300 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1060 -320 0 0 {name=l59 lab=ENB}
C {lab_pin.sym} -1060 -280 0 0 {name=l60 lab=CLK}
C {lab_pin.sym} -940 -300 2 0 {name=l61 lab=EVAL0}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -1000 -180 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1040 -180 0 0 {name=l62 lab=EVAL0}
C {lab_pin.sym} -960 -180 2 0 {name=l63 lab=EVAL}
T {EVAL is high only while CLK is low and EN is high; ENB on A keeps the VDD-side PMOS off when disabled} -1240 -120 0 0 0.2 0.2 {}
T {buf_4 drives the tail and the four reset gates with sharp edges} -1240 -90 0 0 0.2 0.2 {}
T {SR LATCH AND DRIVER} 400 -120 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 0 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 -20 0 0 {name=l64 lab=DP}
C {lab_pin.sym} 440 20 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 560 0 2 0 {name=l66 lab=QS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 140 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 440 120 0 0 {name=l67 lab=DN}
C {lab_pin.sym} 440 160 0 0 {name=l68 lab=QS}
C {lab_pin.sym} 560 140 2 0 {name=l69 lab=QB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 700 0 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l70 lab=QS}
C {lab_pin.sym} 740 0 2 0 {name=l71 lab=Q}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 0 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l72 lab=LP}
C {lab_pin.sym} 340 0 2 0 {name=l73 lab=DP}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 120 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 260 120 0 0 {name=l74 lab=LN}
C {lab_pin.sym} 340 120 2 0 {name=l75 lab=DN}
T {The buffers keep the NAND inputs off LP and LN: a NAND input's capacitance follows the stored state, which gave a 4 mV offset and hysteresis} 260 200 0 0 0.2 0.2 {}
T {DP and DN both high hold the last decision} 260 230 0 0 0.2 0.2 {}
