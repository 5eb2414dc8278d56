* top: supply ramp, wake-up calibration against LO leakage, then downconversion of a tone
.include ../spice/papillon_ana.spice

.param leak=17
.param flo=2.4g fif=8meg arf=2.5m
.param frf={flo+fif}
* RSTN rises 1.25 ns after a falling edge of CLK, the minimum RSTN-low time after the ramp. DONE
* follows about 405 ns later; the tone starts 10 ns after it and is read from 50 ns after it.
.param tramp=100n trelease=407.5n
.param ttone={trelease+415n} tstop={trelease+590n}
* Design leg bias: half of the tail, 60 x IBIAS.
.param ileg=0.6m

* Switches of the scaling run: ramp 0 starts from the settled supply, itest is a step of test
* current into OUTP at 43.75 ns, atrial a step of trial leakage at 87.5 ns. aleak is the leakage
* amplitude a side in the calibration run.
.param ramp=1 aleak=0 itest=0 atrial=0 tone=1

* SUPPLY AND BIAS, RAMPED TOGETHER
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
ibias vdd ibias pwl(0 {20u*(1-ramp)} {tramp} 20u)
ribias vdd ibias 1meg
cibias vdd ibias 1p

* LO, 0.3 V A SIDE FROM 50 OHM
vlop lop0 0 sin(0 0.3 {flo})
vlon lon0 0 sin(0 -0.3 {flo})
rlop lop0 lop 50
rlon lon0 lon 50

* RF: LEAKAGE AT THE LO FREQUENCY PLUS THE TONE AFTER CALIBRATION, 50 OHM A SIDE
vleakp rfp2 0 sin(0 {aleak} {flo})
vleakn rfn2 0 sin(0 {-aleak} {flo})
vtrialp rfp1 rfp2 sin(0 {atrial} {flo} 87.5n)
vtrialn rfn1 rfn2 sin(0 {-atrial} {flo} 87.5n)
vtonep rfp0 rfp1 sin(0 {arf*tone} {frf} {ttone})
vtonen rfn0 rfn1 sin(0 {-arf*tone} {frf} {ttone})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* 16 MHZ CLOCK FROM TIME ZERO, RSTN RELEASED AFTER A FALLING EDGE
vclk clk0 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk0 clk 50
vrstn rstn0 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstn rstn0 rstn 50

* TEST CURRENT FOR THE LOAD'S TRANSRESISTANCE
itest 0 outp pwl(0 0 43.75n 0 44.75n {itest})

xdut vdd 0 rfp rfn lop lon ibias clk clkbuf en q d5 d4 d3 d2 d1 d0 outp outn papillon_ana

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* SAR LOGIC THROUGH D_COSIM
* The library sends bit 5 inverted, so that its all-low start state is code 32.
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="$ROOT/build/sar_cal" delay=100p
* TRACK and RATE are held low, so the code is frozen at DONE.
asar_in [0 0 0 rstn clkbuf q] [rate1_d rate0_d track_d rstn_d clk_d q_d] sar_in
asar [rate1_d rate0_d track_d rstn_d clk_d q_d]
+ [shift_d done_d en_d ~code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
asar_out [shift_d done_d en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [shift done en d5 d4 d3 d2 d1 d0] sar_out
xdone_load doneb done vdd 0 sg13g2_inv_1

.tran 10p {tstop}
.save v(outp) v(outn) v(rfp) v(rfn) v(xdut.vcmref) v(clkbuf) v(rstn) v(en) v(done)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.csparam leak={leak}
.csparam ileg={ileg}
.csparam vsupply={vdd}
.csparam tramp={tramp}
.csparam trelease={trelease}

.control
set wr_singlescale
set wr_vecnames

* LEAKAGE SCALING: SAR IN RESET, SETTLED SUPPLY
* One run in three windows of 75 LO periods: no leakage; a 10 uA test current into OUTP, which
* gives the load's transresistance; the test current and 10 mV a side of trial leakage, which
* gives the offset per volt of leakage. The windows start 12.5 ns, about ten output time
* constants, after each step. The comparator's clock is gated off in reset, so the windows need
* not be whole clock periods.
alterparam ramp=0
alterparam aleak=0
alterparam itest=10u
alterparam atrial=10m
alterparam tone=0
alterparam tstop=131.25n
reset
run
let vd = v(outp) - v(outn)
let others = v(d4) + v(d3) + v(d2) + v(d1) + v(d0)
meas tran vd_off avg vd from=12.5n to=43.75n
meas tran vd_test avg vd from=56.25n to=87.5n
meas tran vd_trial avg vd from=100n to=131.25n
meas tran en_max max v(en) from=0 to=131.25n
meas tran others_max max others from=0 to=131.25n
meas tran d5_min min v(d5) from=0 to=131.25n
if en_max > vsupply/2 or others_max > vsupply/2 or d5_min < vsupply/2
  echo "Error: guard: the SAR left code 32 or enabled the comparator while in reset"
  quit 1
end
let transresistance = (vd_test - vd_off) / 10e-6
let pct_per_volt = -100 * (vd_trial - vd_test) / transresistance / ileg / 10e-3
let amplitude = leak / pct_per_volt
echo "transresistance_ohm = $&transresistance"
* Vectors stay in their run's plot, so the figures that the next run needs go into variables.
set vd_off = "$&vd_off"
set transresistance = "$&transresistance"
set amplitude = "$&amplitude"

* CALIBRATION: SUPPLY RAMP, RSTN RELEASED, THEN THE TONE
alterparam ramp=1
alterparam itest=0
alterparam atrial=0
alterparam aleak=$amplitude
alterparam tone=1
let tstop_main = trelease + 590n
alterparam tstop=$&tstop_main
reset
run
let vd = v(outp) - v(outn)
let others = v(d4) + v(d3) + v(d2) + v(d1) + v(d0)
let window_start = trelease - 63.75n
let window_stop = trelease - 1.25n
meas tran vd_pre avg vd from=$&window_start to=$&window_stop
meas tran en_max max v(en) from=0 to=$&window_stop
meas tran others_max max others from=$&tramp to=$&window_stop
meas tran d5_min min v(d5) from=$&tramp to=$&window_stop
let pre_pct = -100 * (vd_pre - ($vd_off)) / ($transresistance) / ileg
echo "leak_amplitude_v = $amplitude"
echo "pre_pct = $&pre_pct"
if en_max > vsupply/2 or others_max > vsupply/2 or d5_min < vsupply/2
  echo "Error: guard: the SAR left code 32 or enabled the comparator before RSTN rose"
  quit 1
end
if abs(pre_pct - leak) > 0.5
  echo "Error: guard: the leakage reached $&pre_pct percent of leg bias, not $&leak"
  quit 1
end
let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let vcm = (v(outp) + v(outn)) / 2
let vcmref = v(xdut.vcmref)
let clk = v(clkbuf)
let rstn = v(rstn)
let done = v(done)
let en = v(en)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
wrdata top.dat vod vid vcm vcmref clk rstn done en d5 d4 d3 d2 d1 d0
.endc
