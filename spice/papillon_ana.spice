* papillon-mix analog top: core, common-mode feedback, bias, comparator and clock buffer
.include core.spice

.subckt papillon_ana VDD VSS RFP RFN LOP LON IBIAS CLK CLKBUF EN Q D5 D4 D3 D2 D1 D0 OUTP OUTN
xcore VDD VSS RFP RFN LOP LON OUTP OUTN CT CMS PCM PB NB VRF VLO VLO D5 D4 D3 D2 D1 D0 core
xcmfb VDD VSS CMS VCMREF PCM NC cmfb
xbias VDD VSS IBIAS NB NC PB VRF VLO VCMREF bias
xcomp VDD VSS OUTP OUTN CLKBUF EN Q strongarm

* CLOCK BUFFER
xclkbuf CLKBUF CLK VDD VSS sg13g2_buf_1
.ends papillon_ana
