* SUPPLY
* The bench's own ramped source drives vdd0.
rdd vdd0 vdd 1

* SUPPLY CURRENT
* isettled*(1 + ifrac*exp(-t/itau)) from the end of the ramp
bload vdd 0 i = {isettled}*(1 + {ifrac}*exp(-max(time - {tramp}, 0)/{itau}))

xdut vdd outp outn startup_dut

* OUTPUTS
* Common mode vcm0*exp(-t/vtau) above vcmref from the end of the ramp, 40 mV apart.
.subckt startup_dut vdd outp outn
evcmref vcmref 0 vdd 0 0.5
boutp outp 0 v = v(vcmref) + {vcm0}*exp(-max(time - {tramp}, 0)/{vtau}) + 20m
boutn outn 0 v = v(vcmref) + {vcm0}*exp(-max(time - {tramp}, 0)/{vtau}) - 20m
.ends
