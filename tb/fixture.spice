* papillon-mix bench fixture: the analog top with its sources and loads, code forced on the D inputs
.include ../spice/papillon_ana.spice
* The cells that the core configuration does not list, which the whole-circuit one supplies itself
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/strongarm.spice

.param code=32 arf=2.5m arf2=0 flo=2.4g fif=8meg fif2=18meg
.param frf={flo+fif} frf2={flo+fif2}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

* LO, 0.3 V A SIDE FROM 50 OHM
vlop lop0 0 sin(0 0.3 {flo})
vlon lon0 0 sin(0 -0.3 {flo})
rlop lop0 lop 50
rlon lon0 lon 50

* RF TONES FROM 50 OHM A SIDE, THE SECOND OFF UNLESS ARF2 IS SET
vrfp rfp1 0 sin(0 {arf} {frf})
vrfn rfn1 0 sin(0 {-arf} {frf})
vrf2p rfp0 rfp1 sin(0 {arf2} {frf2})
vrf2n rfn0 rfn1 sin(0 {-arf2} {frf2})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* 16 MHZ CLOCK, RUNNING FROM TIME ZERO
vclk clk0 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk0 clk 50

* CODE AND ENABLE FROM LOGIC-LIKE DRIVERS
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0s 0 {vdd*(code-2*floor(code/2))}
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
ven ens 0 0
ren ens en 1k

xdut vdd 0 rfp rfn lop lon ibias clk clkbuf en q d5 d4 d3 d2 d1 d0 outp outn papillon_ana

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
