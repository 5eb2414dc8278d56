* cmfb: common-mode loop gain by double injection at PCM, quad frozen, DAC at {code}
.include ../spice/core.spice

.param code=32
.param dac_code={code}
.param bit5={floor(dac_code/32)}
.param bit4={floor(dac_code/16)-2*floor(dac_code/32)}
.param bit3={floor(dac_code/8)-2*floor(dac_code/16)}
.param bit2={floor(dac_code/4)-2*floor(dac_code/8)}
.param bit1={floor(dac_code/2)-2*floor(dac_code/4)}
.param bit0={dac_code-2*floor(dac_code/2)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

* RF QUIET, 50 OHM A SIDE
vrfp rfp0 0 dc 0 ac 0
vrfn rfn0 0 dc 0 ac 0
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* LO FROZEN, LOP HIGH AND LON LOW
* The on-chip coupling caps block these levels, so at the operating point the quad gates sit at
* VLO and the switches share the leg current. The common-mode path is the same in either state.
vlop lop0 0 dc 0.3
vlon lon0 0 dc -0.3
rlop lop0 lop 50
rlon lon0 lon 50

* DAC CODE
vd5 d5s 0 {vdd*bit5}
vd4 d4s 0 {vdd*bit4}
vd3 d3s 0 {vdd*bit3}
vd2 d2s 0 {vdd*bit2}
vd1 d1s 0 {vdd*bit1}
vd0 d0s 0 {vdd*bit0}
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

* CM LOOP
* The loop is opened at PCM, between the OTA output (pcmo) and the load gates (pcm).
xcore vdd 0 rfp rfn lop lon outp outn ct cms pcm pb nb vrf vlo vlo d5 d4 d3 d2 d1 d0 core
xcmfb vdd 0 cms vcmref pcmo nc cmfb
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias

* INJECTION, AC ONLY
vinj pcm pcmo dc 0 ac 0
iinj 0 pcm dc 0 ac 0

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcmref))
echo "cm_error_mv = $&cm_error_mv"
if abs(cm_error_mv) > 30
  echo "Error: guard: the output common mode is not regulated at the operating point"
end

* Voltage injection, then current injection (Middlebrook's double injection).
alter vinj acmag=1
ac dec 40 10 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g

let tv = -ac1.v(pcmo)/ac1.v(pcm)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac crossing_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing_hz
let pm_deg = 180 + crossing_phase
let ugf_mhz = crossing_hz/1e6
echo "loop_gain_db = $&loop_dc_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
wrdata cmfb_loop.dat loop_db loop_phase
.endc
.end
