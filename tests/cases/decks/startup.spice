* SUPPLY
* The bench's own ramped source drives vdd0.
rdd vdd0 vdd 1

* SUPPLY CURRENT
* isettled*(1 + ifrac*exp(-t/itau)) from the end of the ramp
bload vdd 0 i = {isettled}*(1 + {ifrac}*exp(-max(time - {tramp}, 0)/{itau}))

xdut vdd outp outn startup_dut

* BIAS PROBES
* Each probe's settled current (inb, ipb, inc, irf, ilo) times 1 - error*exp((tcheck - t)/btau) from the end of the ramp, so
* it is short by its error at the check. The NMOS probes sink current and the PMOS probe sources it.
vprobenb nbdrain 0 0
vprobepb pbdrain 0 0
vprobenc ncdrain 0 0
vproberf rfdrain 0 0
vprobelo lodrain 0 0
bprobenb nbdrain 0 i = {inb}*(1 - {enb}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))
bprobepb 0 pbdrain i = {ipb}*(1 - {epb}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))
bprobenc ncdrain 0 i = {inc}*(1 - {enc}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))
bproberf rfdrain 0 i = {irf}*(1 - {erf}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))
bprobelo lodrain 0 i = {ilo}*(1 - {elo}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))

* OUTPUTS
* Common mode vcm0*exp(-t/vtau) above vcmref from the end of the ramp, 40 mV apart. VCMREF is
* vcmref_ratio of the supply, short by evcm at the check like the probes.
.subckt startup_dut vdd outp outn
bvcmref vcmref 0 v = {vcmref_ratio}*v(vdd)*(1 - {evcm}*exp(({tramp + 300n} - max(time, {tramp}))/{btau}))
boutp outp 0 v = v(vcmref) + {vcm0}*exp(-max(time - {tramp}, 0)/{vtau}) + 20m
boutn outn 0 v = v(vcmref) + {vcm0}*exp(-max(time - {tramp}, 0)/{vtau}) - 20m
.ends
