* startup: supply ramp over {tramp} with IBIAS following it, LO quiet, code 32, comparator off
.include ../spice/papillon_ana.spice

.param tramp=1e-5
* Design supply current with IBIAS: tail 1.76 mA, output loads 0.14 mA, bias, CMFB and the bleed's references 0.4 mA.
.param idd_design=2.30m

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

* BIAS PROBES
* One small kit device on each bias line, loading it only by its gate, with its drain held at half
* the supply by a source of its own: one finger of the tail (NB), one DAC unit (PB), a copy of the
* CMFB tail (NC), and quarter-size copies of the VRF and VLO replicas with their rppd. Each reads,
* as a current, what its line sets in the circuit.
xprobenb nbdrain xdut.nb 0 0 sg13_lv_nmos w=5u l=0.5u ng=1 m=1
xprobepb pbdrain xdut.pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xprobenc ncdrain xdut.nc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xproberf rfdrain xdut.vrf rfsource 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xrproberf rfsource 0 0 rppd w=1e-6 l=22.3e-6 m=1 b=0
xprobelo lodrain xdut.vlo losource 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
xrprobelo losource 0 0 rppd w=0.5e-6 l=25e-6 m=1 b=0
vprobenb nbdrain 0 pwl(0 0 {tramp} {vdd/2})
vprobepb pbdrain 0 pwl(0 0 {tramp} {vdd/2})
vprobenc ncdrain 0 pwl(0 0 {tramp} {vdd/2})
vproberf rfdrain 0 pwl(0 0 {tramp} {vdd/2})
vprobelo lodrain 0 pwl(0 0 {tramp} {vdd/2})
* Settled currents at tt, for the guard
.param design_vprobenb=30u design_vprobepb=4.7u design_vprobenc=5.6u
.param design_vproberf=36u design_vprobelo=24u

xdut vdd 0 rfp rfn lop lon ibias clk clkbuf en q d5 d4 d3 d2 d1 d0 outp outn papillon_ana

* LOADS
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cclkbuf clkbuf 0 10f
cq q 0 5f

* Nodes left undriven at low supply made the ramp fail with a timestep too small at ff_cold for
* one order of the extracted netlist's elements; a 1 Tohm shunt on every node removes that.
.options method=gear rshunt=1e12
.save i(vdd) v(outp) v(outn) v(xdut.vcmref)
.save i(vprobenb) i(vprobepb) i(vprobenc) i(vproberf) i(vprobelo)

.csparam tramp={tramp}
.csparam idd_design={idd_design}
.csparam design_vprobenb={design_vprobenb}
.csparam design_vprobepb={design_vprobepb}
.csparam design_vprobenc={design_vprobenc}
.csparam design_vproberf={design_vproberf}
.csparam design_vprobelo={design_vprobelo}
.csparam vcmref_design={7*vdd/12}

.control
* One run: the check falls 300 ns after the ramp, just before RSTN may rise in top. The settled
* values are read a whole number of clock periods later, near 10 us after the ramp, so that the
* clock's ripple is at the same phase in both.
let tcheck = tramp + 300n
let tsettled = tcheck + 155*62.5n
let tstop = tramp + 10u
tran 20n $&tstop

* BIAS
* Each probe's current and VCMREF at the check, against their settled values; the worst error.
let bias_err_pct = 0
foreach probe vprobenb vprobepb vprobenc vproberf vprobelo
  meas tran check find i($probe) at=$&tcheck
  meas tran settled find i($probe) at=$&tsettled
  let bias_err_pct = max(bias_err_pct, 100*abs(check/settled - 1))
  let design = design_$probe
  if abs(settled) < 0.5*design or abs(settled) > 2*design
    echo "Error: guard: $probe settles outside half to twice its design current"
  end
end
meas tran vcmref_check find v(xdut.vcmref) at=$&tcheck
meas tran vcmref_settled find v(xdut.vcmref) at=$&tsettled
let bias_err_pct = max(bias_err_pct, 100*abs(vcmref_check/vcmref_settled - 1))
if vcmref_settled < 0.5*vcmref_design or vcmref_settled > 2*vcmref_design
  echo "Error: guard: VCMREF settles outside half to twice its design value"
end

* OUTPUT COMMON MODE
meas tran outp_check find v(outp) at=$&tcheck
meas tran outn_check find v(outn) at=$&tcheck
let vcm_err_mv = 1000*abs((outp_check + outn_check)/2 - vcmref_check)

* Supply current averaged over the last clock period, so the buffer's edges count alike.
let settled_from = tstop - 62.5n
meas tran idd_settled avg i(vdd) from=$&settled_from to=$&tstop

echo "bias_err_pct = $&bias_err_pct"
echo "vcm_err_mv = $&vcm_err_mv"
if abs(idd_settled) < 0.8*idd_design or abs(idd_settled) > 1.2*idd_design
  echo "Error: guard: the settled supply current is not within 20 percent of its design value"
end
.endc
.end
