* startup: supply ramp over {tramp} with IBIAS following it, LO quiet, code 32, comparator off
.include ../spice/papillon_ana.spice

.param tramp=1e-5
* Design supply current with IBIAS: tail 1.2 mA, output loads 0.14 mA, bias and CMFB 0.3 mA.
.param idd_design=1.64m

* SUPPLY AND BIAS, RAMPED TOGETHER
vdd vdd0 0 pwl(0 0 {tramp} {vdd})
rdd vdd0 vdd 1
ibias vdd ibias pwl(0 0 {tramp} 20u)
ribias vdd ibias 1meg
cibias vdd ibias 1p

* LO AND RF QUIET, 50 OHM A SIDE
vlop lop0 0 dc 0
vlon lon0 0 dc 0
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0
vrfn rfn0 0 dc 0
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* 16 MHZ CLOCK FROM TIME ZERO
vclk clk0 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk0 clk 50

* CODE 32 AND ENABLE LOW, FOLLOWING THE SUPPLY
vhigh high0 0 pwl(0 0 {tramp} {vdd})
vlow low0 0 dc 0
rd5 high0 d5 1k
rd4 low0 d4 1k
rd3 low0 d3 1k
rd2 low0 d2 1k
rd1 low0 d1 1k
rd0 low0 d0 1k
ren low0 en 1k

xdut vdd 0 rfp rfn lop lon ibias clk clkbuf en q d5 d4 d3 d2 d1 d0 outp outn papillon_ana

* LOADS
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cclkbuf clkbuf 0 10f
cq q 0 5f

.options method=gear
.save i(vdd) v(outp) v(outn) v(xdut.vcmref)

.csparam tramp={tramp}
.csparam idd_design={idd_design}

.control
* One run: the check falls 300 ns after the ramp, just before RSTN may rise in top, and the settled
* value is taken 10 us after it.
let tcheck = tramp + 300n
let tstop = tramp + 10u
tran 20n $&tstop

* Supply current averaged over one clock period, so the buffer's edges count alike.
let early_from = tcheck - 62.5n
let settled_from = tstop - 62.5n
meas tran idd_early avg i(vdd) from=$&early_from to=$&tcheck
meas tran idd_settled avg i(vdd) from=$&settled_from to=$&tstop
meas tran outp_check find v(outp) at=$&tcheck
meas tran outn_check find v(outn) at=$&tcheck
meas tran vcmref_check find v(xdut.vcmref) at=$&tcheck

let bias_err_pct = 100*abs(idd_early/idd_settled - 1)
let vcm_err_mv = 1000*abs((outp_check + outn_check)/2 - vcmref_check)
echo "bias_err_pct = $&bias_err_pct"
echo "vcm_err_mv = $&vcm_err_mv"
if abs(idd_settled) < 0.8*idd_design or abs(idd_settled) > 1.2*idd_design
  echo "Error: guard: the settled supply current is not within 20 percent of its design value"
end
.endc
.end
