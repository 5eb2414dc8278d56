v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=CT}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=PB}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=D5}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=D4}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=D3}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=D2}
C {ipin.sym} -600 -30 0 0 {name=p10 lab=D1}
C {ipin.sym} -600 0 0 0 {name=p11 lab=D0}
C {iopin.sym} -600 30 0 0 {name=p12 lab=VSS}
T {BINARY UNITS, ONE DEVICE A BIT} -400 -400 0 0 0.3 0.3 {}
T {Unit 4u/1u at 4.5 uA (0.75% of leg bias), saturated down to 0.2 V. Each bit is one device of 2^k units, so its mismatch scales with area} -400 -380 0 0 0.2 0.2 {}
T {Steering switches 1u/0.13u a unit, in fingers of up to 8 um: equal Vds in every bit. Unselected current goes to CT, so each output takes the same current at every code} -400 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MS5 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=ls5a lab=VDD}
C {lab_pin.sym} -420 -200 0 0 {name=ls5b lab=PB}
C {lab_pin.sym} -380 -170 0 1 {name=ls5c lab=S5}
C {lab_pin.sym} -380 -200 0 1 {name=ls5d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -100 0 0 {name=MP5 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -130 0 1 {name=lp5a lab=S5}
C {lab_pin.sym} -460 -100 0 0 {name=lp5b lab=D5B}
C {lab_pin.sym} -420 -70 0 1 {name=lp5c lab=OUTP}
C {lab_pin.sym} -420 -100 0 1 {name=lp5d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -100 0 0 {name=MC5 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -130 0 1 {name=lc5a lab=S5}
C {lab_pin.sym} -360 -100 0 0 {name=lc5b lab=D5T}
C {lab_pin.sym} -320 -70 0 1 {name=lc5c lab=CT}
C {lab_pin.sym} -320 -100 0 1 {name=lc5d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 0 0 0 {name=XI5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 0 0 0 {name=li5a lab=D5}
C {lab_pin.sym} -360 0 0 1 {name=li5b lab=D5B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 60 0 0 {name=XT5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -440 60 0 0 {name=lt5a lab=D5B}
C {lab_pin.sym} -360 60 0 1 {name=lt5b lab=D5T}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -200 0 0 {name=MS4 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -230 0 1 {name=ls4a lab=VDD}
C {lab_pin.sym} -160 -200 0 0 {name=ls4b lab=PB}
C {lab_pin.sym} -120 -170 0 1 {name=ls4c lab=S4}
C {lab_pin.sym} -120 -200 0 1 {name=ls4d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 0 {name=MP4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -130 0 1 {name=lp4a lab=S4}
C {lab_pin.sym} -200 -100 0 0 {name=lp4b lab=D4B}
C {lab_pin.sym} -160 -70 0 1 {name=lp4c lab=OUTP}
C {lab_pin.sym} -160 -100 0 1 {name=lp4d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -100 0 0 {name=MC4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -130 0 1 {name=lc4a lab=S4}
C {lab_pin.sym} -100 -100 0 0 {name=lc4b lab=D4T}
C {lab_pin.sym} -60 -70 0 1 {name=lc4c lab=CT}
C {lab_pin.sym} -60 -100 0 1 {name=lc4d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -140 0 0 0 {name=XI4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -180 0 0 0 {name=li4a lab=D4}
C {lab_pin.sym} -100 0 0 1 {name=li4b lab=D4B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -140 60 0 0 {name=XT4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -180 60 0 0 {name=lt4a lab=D4B}
C {lab_pin.sym} -100 60 0 1 {name=lt4b lab=D4T}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=MS3 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -230 0 1 {name=ls3a lab=VDD}
C {lab_pin.sym} 100 -200 0 0 {name=ls3b lab=PB}
C {lab_pin.sym} 140 -170 0 1 {name=ls3c lab=S3}
C {lab_pin.sym} 140 -200 0 1 {name=ls3d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=MP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=lp3a lab=S3}
C {lab_pin.sym} 60 -100 0 0 {name=lp3b lab=D3B}
C {lab_pin.sym} 100 -70 0 1 {name=lp3c lab=OUTP}
C {lab_pin.sym} 100 -100 0 1 {name=lp3d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MC3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=lc3a lab=S3}
C {lab_pin.sym} 160 -100 0 0 {name=lc3b lab=D3T}
C {lab_pin.sym} 200 -70 0 1 {name=lc3c lab=CT}
C {lab_pin.sym} 200 -100 0 1 {name=lc3d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 0 0 0 {name=XI3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 80 0 0 0 {name=li3a lab=D3}
C {lab_pin.sym} 160 0 0 1 {name=li3b lab=D3B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 120 60 0 0 {name=XT3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 80 60 0 0 {name=lt3a lab=D3B}
C {lab_pin.sym} 160 60 0 1 {name=lt3b lab=D3T}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -200 0 0 {name=MS2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=ls2a lab=VDD}
C {lab_pin.sym} 360 -200 0 0 {name=ls2b lab=PB}
C {lab_pin.sym} 400 -170 0 1 {name=ls2c lab=S2}
C {lab_pin.sym} 400 -200 0 1 {name=ls2d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=lp2a lab=S2}
C {lab_pin.sym} 320 -100 0 0 {name=lp2b lab=D2B}
C {lab_pin.sym} 360 -70 0 1 {name=lp2c lab=OUTP}
C {lab_pin.sym} 360 -100 0 1 {name=lp2d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=MC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -130 0 1 {name=lc2a lab=S2}
C {lab_pin.sym} 420 -100 0 0 {name=lc2b lab=D2T}
C {lab_pin.sym} 460 -70 0 1 {name=lc2c lab=CT}
C {lab_pin.sym} 460 -100 0 1 {name=lc2d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 0 0 0 {name=XI2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 0 0 0 {name=li2a lab=D2}
C {lab_pin.sym} 420 0 0 1 {name=li2b lab=D2B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 60 0 0 {name=XT2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 340 60 0 0 {name=lt2a lab=D2B}
C {lab_pin.sym} 420 60 0 1 {name=lt2b lab=D2T}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MS1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -230 0 1 {name=ls1a lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=ls1b lab=PB}
C {lab_pin.sym} 660 -170 0 1 {name=ls1c lab=S1}
C {lab_pin.sym} 660 -200 0 1 {name=ls1d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=lp1a lab=S1}
C {lab_pin.sym} 580 -100 0 0 {name=lp1b lab=D1B}
C {lab_pin.sym} 620 -70 0 1 {name=lp1c lab=OUTP}
C {lab_pin.sym} 620 -100 0 1 {name=lp1d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=lc1a lab=S1}
C {lab_pin.sym} 680 -100 0 0 {name=lc1b lab=D1T}
C {lab_pin.sym} 720 -70 0 1 {name=lc1c lab=CT}
C {lab_pin.sym} 720 -100 0 1 {name=lc1d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 0 0 0 {name=XI1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 600 0 0 0 {name=li1a lab=D1}
C {lab_pin.sym} 680 0 0 1 {name=li1b lab=D1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 60 0 0 {name=XT1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 600 60 0 0 {name=lt1a lab=D1B}
C {lab_pin.sym} 680 60 0 1 {name=lt1b lab=D1T}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MS0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=ls0a lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=ls0b lab=PB}
C {lab_pin.sym} 920 -170 0 1 {name=ls0c lab=S0}
C {lab_pin.sym} 920 -200 0 1 {name=ls0d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -100 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -130 0 1 {name=lp0a lab=S0}
C {lab_pin.sym} 840 -100 0 0 {name=lp0b lab=D0B}
C {lab_pin.sym} 880 -70 0 1 {name=lp0c lab=OUTP}
C {lab_pin.sym} 880 -100 0 1 {name=lp0d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -100 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -130 0 1 {name=lc0a lab=S0}
C {lab_pin.sym} 940 -100 0 0 {name=lc0b lab=D0T}
C {lab_pin.sym} 980 -70 0 1 {name=lc0c lab=CT}
C {lab_pin.sym} 980 -100 0 1 {name=lc0d lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 0 0 0 {name=XI0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=li0a lab=D0}
C {lab_pin.sym} 940 0 0 1 {name=li0b lab=D0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 60 0 0 {name=XT0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 860 60 0 0 {name=lt0a lab=D0B}
C {lab_pin.sym} 940 60 0 1 {name=lt0b lab=D0T}
T {Kit inverters take the logic's bits, so no bridge drives an analog node. D high steers the bit into OUTP} -400 100 0 0 0.2 0.2 {}
T {MID-SCALE SOURCE} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MM l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=lm1 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=lm2 lab=PB}
C {lab_pin.sym} 1220 -170 0 1 {name=lm3 lab=SM}
C {lab_pin.sym} 1220 -200 0 1 {name=lm4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MMS l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=lm5 lab=SM}
C {lab_pin.sym} 1180 -100 0 0 {name=lm6 lab=VSS}
C {lab_pin.sym} 1220 -70 0 1 {name=lm7 lab=OUTN}
C {lab_pin.sym} 1220 -100 0 1 {name=lm8 lab=VDD}
T {32 units into OUTN, so code 32 is null. The switch is always on and copies the bits' drain conditions} 1260 -240 0 0 0.2 0.2 {}
