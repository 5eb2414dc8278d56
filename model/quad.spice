* model quad: switching factor, a current at LO + 8 MHz injected at IP and IN, read at 8 MHz;
* also the mean node voltages while switching, at which the other blocks are held, and the DC
* transresistance at the outputs with the quad switching
.param flo=2.4g fif=8meg
* The second run turns the injection off and steps itest into OUTP.
.param rdcrun=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias

* LO, 0.3 V A SIDE FROM 50 OHM
vlop lop0 0 sin(0 0.3 {flo})
vlon lon0 0 sin(0 -0.3 {flo})
rlop lop0 lop 50
rlon lon0 lon 50

* TRANSCONDUCTOR, RF QUIET
* It biases IP and IN and puts its own output impedance beside the injected current, which
* divides between it and the quad as the pair's signal current does.
vrfp rfp0 0 0
vrfn rfn0 0 0
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50
xgm vdd 0 rfp rfn ip in nb vrf gm_pair
iinjp 0 ip sin(0 {ainj} {flo+fif})
iinjn 0 in sin(0 {-ainj} {flo+fif})

* QUAD, ITS OUTPUT CURRENT READ INTO THE LOAD
xquad ip in lop lon qp qn vlo vlo 0 quad
vqp qp outp 0
vqn qn outn 0

* LOAD, DAC AT CODE 32 AND CM LOOP
xload vdd 0 outp outn ct cms pcm load
xdac vdd outp outn ct pb d5 d4 d3 d2 d1 d0 0 dac
xcmfb vdd 0 cms vcmref pcm nc cmfb
vd5 d5s 0 {vdd}
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

* TEST CURRENT FOR THE DC TRANSRESISTANCE, AS IN TOP'S SCALING RUN
itest 0 outp pwl(0 0 43.75n 0 44.75n {itest*rdcrun})

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.tran 10p 300n
.save i(vqp) i(vqn) v(ip) v(in) v(outp) v(outn) v(ct)

.control
run
let iout = i(vqp) - i(vqn)
let vip = v(ip)
let vin = v(in)
let voutp = v(outp)
let voutn = v(outn)
let vct = v(ct)
set wr_singlescale
set wr_vecnames
wrdata quad.dat iout vip vin voutp voutn vct

* DC TRANSRESISTANCE: INJECTION OFF, TEST CURRENT STEP
alterparam ainj=0
alterparam rdcrun=1
reset
tran 10p 87.5n
let vod = v(outp) - v(outn)
wrdata quad_rdc.dat vod
.endc
