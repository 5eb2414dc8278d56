* papillon-mix core: transconductor, quad, split load and trim DAC
.subckt core VDD VSS RFP RFN LOP LON OUTP OUTN CT CMS PCM PB NB VRF VLOP VLON D5 D4 D3 D2 D1 D0
xgm VDD VSS RFP RFN IP IN NB VRF gm_pair
xquad IP IN LOP LON OUTP OUTN VLOP VLON VSS quad
xload VDD VSS OUTP OUTN CT CMS PCM load
xdac VDD OUTP OUTN CT PB D5 D4 D3 D2 D1 D0 VSS dac
.ends core
