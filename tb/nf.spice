* nf: DSB noise figure estimate from .noise with the quad frozen, scaled for switching
.include ../spice/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

* LO QUIET, CLOCK AND ENABLE LOW, CODE 32
rlop lop 0 50
rlon lon 0 50
rclk clk 0 50
ren en 0 1k
vd5 d5s 0 {vdd}
rd5 d5s d5 1k
rd4 d4 0 1k
rd3 d3 0 1k
rd2 d2 0 1k
rd1 d1 0 1k
rd0 d0 0 1k

* DIFFERENTIAL SOURCE, 50 OHM A SIDE, 100 OHM IN ALL
vsource rfp0 0 dc 0 ac 1
rrfp rfp0 rfp 50
rrfn 0 rfn 50

* ANALOG TOP WITH THE QUAD FROZEN
* The LOP phase's bias port takes VLO and the LON phase's is grounded, so M5 and M8 carry the
* whole leg currents and M6 and M7 are off: the state at the top of an LO cycle.
xcore vdd 0 rfp rfn lop lon outp outn ct cms pcm pb nb vrf vlo 0 d5 d4 d3 d2 d1 d0 core
xcmfb vdd 0 cms vcmref pcm nc cmfb
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias
xcomp vdd 0 outp outn clkbuf en q strongarm
xclkbuf clkbuf clk vdd 0 sg13g2_buf_1

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
* Taken at the RF frequency, where the coupling caps shunt the gate bias resistors as they do
* in operation. Load and DAC noise reach the output through the same impedance as the signal
* current, so their input-referred share does not depend on the output pole.
noise v(outp,outn) vsource lin 1 2.408g 2.408g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata nf.dat inoise_spectrum onoise_spectrum
.endc
