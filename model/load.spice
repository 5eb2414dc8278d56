* model load: differential transimpedance of the load, DAC and CMFB into the bench load
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias

* LOAD, DAC AND CM LOOP
xload vdd 0 outp outn ct cms pcm load
xdac vdd outp outn ct pb d5 d4 d3 d2 d1 d0 0 dac
xcmfb vdd 0 cms vcmref pcm nc cmfb

* CODE 32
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

* THE QUAD'S BIAS CURRENT, AND A TEST CURRENT INTO OUTP AND OUT OF OUTN
* The ideal sinks stand for the quad's drains at DC and leave the impedance alone. The signal's
* switching factor is read as current into this network, so it sees this impedance; the DC
* transresistance with the quad's own output conductance beside it comes from the quad run.
isinkp outp 0 {i_leg}
isinkn outn 0 {i_leg}
itestp 0 outp dc 0 ac 0.5
itestn 0 outn dc 0 ac 0.5 180

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
op
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcmref))
echo "cm_error_mv = $&cm_error_mv"
ac lin 1 1k 1k
let r_load = mag(v(outp) - v(outn))
echo "r_load = $&r_load"
ac lin 1 8meg 8meg
let r_if = mag(v(outp) - v(outn))
echo "r_if = $&r_if"
.endc
