* INPUTS
* The bench's own VDP and VDN drive sp and sn around cm. The pins sit behind a divider of 0.8 that
* settles in 0.5 ns. Kickback is added in series with one pin, as high-pass copies of Q (ktau) and
* of CLK (1 ns), as kpos or kneg held from a positive or negative decision until the next one
* (weighted by the latch's sign), and as klate while CLK is low. The latch senses the divider, so the kickback moves the pins but not
* the decisions.
VCM cm 0 0.7
rsourcep sp inp_div 2.5k
rsourcen sn inn_div 2.5k
rdividep inp_div cm 10k
rdividen inn_div cm 10k
cpinp inp_div 0 0.25p
cpinn inn_div 0 0.25p
ekickp inp inp_div kick 0 {kickp}
ekickn inn inn_div kick 0 {kickn}
ekick kick 0 vol='{kickhp}*(v(kickq) + v(kickclk)) + {kpos}*max(v(sign), 0) + {kneg}*max(-v(sign), 0) + {klate}*0.5*(1 - tanh((v(clk) - {vdd/2})/1m))'
ebuffer qcopy 0 q 0 1
ckickq qcopy kickq 1f
ckickqg kickq 0 4p
rkickq kickq 0 {ktau/4.001p}
ckickclk clk kickclk 0.2f
ckickclkg kickclk 0 1p
rkickclk kickclk 0 {1n/1.0002p}

* CLOCK AND ENABLE, IDEAL BUFFERS
eclk clk 0 clk_src 0 1
een en 0 en_src 0 1

XDUT vdd_dut 0 inp_div inn_div clk en q sign latch

* LATCH
* While CLK is low and EN high, x regenerates from the input as gain*u*(exp(t/tau) - 1), with
* tau of tpos or tneg by its sign, until it is clamped at 2 V. Q is set or cleared with a time
* constant tq where x passes +1 or -1 V, and holds otherwise. sign starts at 0 and goes with Q to
* plus or minus wfirst in a decision before the inputs step at 50 ns, wsecond in one after. flips, sense, qrest, clear_reset (pulling Q to qsag) and clear_idle make the broken
* comparators of the guard tests.
.subckt latch vdd vss inp inn clk en q sign
bclklow clklow vss v = 0.5*(1 - tanh((v(clk) - {vdd/2})/1m))
benhigh enhigh vss v = 0.5*(1 + tanh((v(en) - {vdd/2})/1m))
beval eval vss v = v(clklow)*v(enhigh)
bdrive drive vss v = v(x) + {gain}*{sense}*(v(inp) - v(inn) - {vos})
bx vss x i = {flips}*v(eval)*1p*(abs(v(x)) < 2 ? 1 : 0)*v(drive)/(v(drive) > 0 ? {tpos} : {tneg}) - (1 - v(eval))*v(x)*20m
cx x vss 1p
rx x vss 1T
bq vss q i = 10f/{tq}*(0.5*(1 + tanh((v(x) - 1)/1m))*({vdd} - v(q)) - (0.5*(1 + tanh((-v(x) - 1)/1m)) + {clear_idle}*(1 - v(enhigh)))*v(q) + {clear_reset}*(1 - v(clklow))*({qsag} - v(q)))
cq q vss 10f
bsign vss sign i = 10f/{tq}*(0.5*(1 + tanh((v(x) - 1)/1m))*(v(weight) - v(sign)) - 0.5*(1 + tanh((-v(x) - 1)/1m))*(v(weight) + v(sign)))
bweight weight vss v = time < 50n ? {wfirst} : {wsecond}
csign sign vss 10f
rsign sign vss 1T
rq q rest 1T
vrest rest vss {qrest}

* SUPPLY
* ireset with CLK high, ieval with CLK low, linear in CLK between, and ileak always
bsupply vdd vss i = v(enhigh)*({ireset} + ({ieval} - {ireset})*(1 - v(clk)/{vdd}))
rleak vdd vss {vdd/ileak}
.ends

* The latch switches between time points; with the default time-step control its decisions land
* on the 100 ps grid of the bench's transients.
.options method=gear trtol=1 reltol=1e-5
