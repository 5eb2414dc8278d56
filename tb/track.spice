* track: wake-up calibration at the settled supply, then a step in the LO leakage with TRACK high
.include ../spice/papillon_ana.spice

* Leakage during calibration and its step after DONE, both in % of the design leg bias.
.param leak=6 step=6
.param ileg=0.6m
* The tone is at 6.11 MHz, whose ratio to the clock is close to the golden section, so every
* decision sees a new phase and the tone dithers the comparator well. Its level, 0.75 mV a side,
* gives about 4 mV at the output, the most that the datasheet allows while tracking at RATE 0.
* The model settles this step with one gear shift under such a tone, but on its slow path alone
* under 10 mV.
.param flo=2.4g fif=6.11meg arf=0.75m
.param frf={flo+fif}

* TIMELINE
* RSTN rises 1.25 ns after the falling edge at 156.25 ns, the first rising edge that sees it is at
* 187.5 ns, and DONE rises at the seventh, 562.5 ns. The step and the tone start at 570 ns, a whole
* number of LO periods, so the step's sine joins the leakage in phase. At RATE 0 the slow path
* steps every second decision, and the gear shift comes after six such steps, at about 1.44 us.
* The run ends 560 ns later, so the end residual is read over the last tone period well after it. The leakage step is also applied from
* 0 to 62.5 ns while RSTN is low, so that its level can be read before calibration.
.param trelease=157.5n tcheck=62.5n tstep=570n tstop=2u

* Switches of the scaling run as in top: itest is a step of test current into OUTP at 43.75 ns,
* atrial a step of trial leakage at 87.5 ns. aleak and astep are the calibration's leakage and
* its step, a side.
.param aleak=0 astep=0 itest=0 atrial=0 tone=1

* SETTLED SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

* LO, 0.3 V A SIDE FROM 50 OHM
vlop lop0 0 sin(0 0.3 {flo})
vlon lon0 0 sin(0 -0.3 {flo})
rlop lop0 lop 50
rlon lon0 lon 50

* RF: LEAKAGE, ITS STEP, TRIAL LEAKAGE AND THE TONE, 50 OHM A SIDE
* The gate switches only at zero crossings of the LO, so the stepped sine has no jump.
vleakp rfp3 0 sin(0 {aleak} {flo})
vleakn rfn3 0 sin(0 {-aleak} {flo})
vgate gate 0 pwl(0 1 {tcheck} 1 {tcheck+1p} 0 {tstep} 0 {tstep+1p} 1)
bstepp rfp2 rfp3 v = v(gate) * {astep} * sin(2 * pi * {flo} * time)
bstepn rfn2 rfn3 v = -v(gate) * {astep} * sin(2 * pi * {flo} * time)
vtrialp rfp1 rfp2 sin(0 {atrial} {flo} 87.5n)
vtrialn rfn1 rfn2 sin(0 {-atrial} {flo} 87.5n)
vtonep rfp0 rfp1 sin(0 {arf*tone} {frf} {tstep})
vtonen rfn0 rfn1 sin(0 {-arf*tone} {frf} {tstep})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* 16 MHZ CLOCK FROM TIME ZERO, RSTN RELEASED AFTER A FALLING EDGE
vclk clk0 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk0 clk 50
vrstn rstn0 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrstn rstn0 rstn 50

* TRACK HIGH, RATE 0
vtrack track0 0 {vdd}
rtrack track0 track 50

* TEST CURRENT FOR THE LOAD'S TRANSRESISTANCE
itest 0 outp pwl(0 0 43.75n 0 44.75n {itest})

xdut vdd 0 rfp rfn lop lon ibias clk clkbuf en q d5 d4 d3 d2 d1 d0 outp outn papillon_ana

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* SAR AND TRACKER THROUGH D_COSIM
* The library sends bit 5 inverted, so that its all-low start state is code 32.
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model sar_logic d_cosim simulation="$ROOT/build/sar_cal" delay=100p
asar_in [0 0 track rstn clkbuf q] [rate1_d rate0_d track_d rstn_d clk_d q_d] sar_in
asar [rate1_d rate0_d track_d rstn_d clk_d q_d]
+ [shift_d done_d en_d ~code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
asar_out [shift_d done_d en_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [shift done en d5 d4 d3 d2 d1 d0] sar_out
xdone_load doneb done vdd 0 sg13g2_inv_1
xshift_load shiftb shift vdd 0 sg13g2_inv_1

.tran 10p {tstop}
.save v(outp) v(outn) v(rfp) v(rfn) v(clkbuf) v(rstn) v(track) v(gate) v(en) v(done) v(shift)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.csparam leak={leak}
.csparam step={step}
.csparam ileg={ileg}
.csparam vsupply={vdd}
.csparam trelease={trelease}
.csparam tcheck={tcheck}
.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames

* The run's length goes into a variable first, because the scaling run alters tstop.
set tstop_main = "$&tstop"

* LEAKAGE SCALING: SAR IN RESET
* The windows of top's scaling run: no leakage, a 10 uA test current into OUTP, then the test
* current and 10 mV a side of trial leakage.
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
let step_amplitude = step / pct_per_volt
echo "transresistance_ohm = $&transresistance"
set vd_off = "$&vd_off"
set transresistance = "$&transresistance"
set amplitude = "$&amplitude"
set step_amplitude = "$&step_amplitude"

* CALIBRATION, STEP AND TRACKING
alterparam itest=0
alterparam atrial=0
alterparam aleak=$amplitude
alterparam astep=$step_amplitude
alterparam tone=1
alterparam tstop=$tstop_main
reset
run
let vd = v(outp) - v(outn)
let others = v(d4) + v(d3) + v(d2) + v(d1) + v(d0)

* Levels before release: leakage and step until tcheck, then the leakage alone for the clock
* period before RSTN rises. Each window starts at least 25 ns after its change.
let check_start = tcheck - 37.5n
let check_stop = tcheck - 6.25n
let window_start = trelease - 63.75n
let window_stop = trelease - 1.25n
meas tran vd_check avg vd from=$&check_start to=$&check_stop
meas tran vd_pre avg vd from=$&window_start to=$&window_stop
meas tran en_max max v(en) from=0 to=$&window_stop
meas tran others_max max others from=0 to=$&window_stop
meas tran d5_min min v(d5) from=0 to=$&window_stop
let pre_pct = -100 * (vd_pre - ($vd_off)) / ($transresistance) / ileg
let step_pct = -100 * (vd_check - vd_pre) / ($transresistance) / ileg
echo "leak_amplitude_v = $amplitude"
echo "step_amplitude_v = $step_amplitude"
echo "pre_pct = $&pre_pct"
echo "step_pct = $&step_pct"
if en_max > vsupply/2 or others_max > vsupply/2 or d5_min < vsupply/2
  echo "Error: guard: the SAR left code 32 or enabled the comparator before RSTN rose"
  quit 1
end
if abs(pre_pct - leak) > 0.5
  echo "Error: guard: the leakage reached $&pre_pct percent of leg bias, not $&leak"
  quit 1
end
if abs(step_pct - step) > 0.5
  echo "Error: guard: the leakage step reached $&step_pct percent of leg bias, not $&step"
  quit 1
end

* From the step on: DONE, TRACK and EN high, RATE tied low
meas tran done_min min v(done) from=$&tstep to=$tstop_main
meas tran en_min min v(en) from=$&tstep to=$tstop_main
meas tran track_min min v(track) from=0 to=$tstop_main
if done_min < vsupply/2
  echo "Error: guard: DONE was not high from the step to the end of the run"
  quit 1
end
if track_min < vsupply/2 or en_min < vsupply/2
  echo "Error: guard: TRACK or EN fell after DONE, so the comparator stopped tracking"
  quit 1
end

let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let clk = v(clkbuf)
let rstn = v(rstn)
let gate = v(gate)
let done = v(done)
let en = v(en)
let shift = v(shift)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
wrdata track.dat vod vid clk rstn gate done en shift d5 d4 d3 d2 d1 d0
.endc
