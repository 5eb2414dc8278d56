* CM AMPLIFIER
* pcmo follows gain*(cms - vcmref - offset), through a pole of rout and cout.
vref vcmref 0 0.7
voffset cmsref vcmref dc {offset}
eota ota 0 cms cmsref {gain}
rota ota pcmo {rout}
cota pcmo 0 {cout}

* LOAD GATES
* rgate loads the injection point from the other side, so voltage injection alone reads high.
rgate pcm 0 {rgate}

* OUTPUTS
* The outputs fall as pcm rises, with a pole of rload and cload. Unequal currents check the mean.
gloadp outp 0 pcm 0 {gm}
gloadn outn 0 pcm 0 {gm}
ioutp 0 outp {iout + 5u}
ioutn 0 outn {iout - 5u}
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ecms cms 0 vol='(v(outp) + v(outn))/2'
