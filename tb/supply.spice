* supply: tail current with the core's drawn supply wiring in each leaf's supply path, code 32, LO and RF quiet
* The cells that the core configuration does not list, which the whole-circuit one supplies itself
.include ../build/xschem/cmfb.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/strongarm.spice
* r_tail_vss, r_load_vdd, r_dac_vdd and r_bleed_vdd from layout/supply_res.tcl, written by make supply
.include $ROOT/build/supply/wiring.spice

.param wiring=0
* Return current at tt: two tail halves of 0.875 mA, MD and MBN 25 uA each
.param tail_design=1.80m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p

* SUPPLY WIRING
* ngspice raises a zero resistor to 1 pohm with a warning, so the ideal run keeps 1 uohm instead.
vtail vssgm vsstail 0
rtailvss vsstail 0 {max(wiring*r_tail_vss, 1u)}
rbleedvdd vdd vddgm {max(wiring*r_bleed_vdd, 1u)}
rloadvdd vdd vddload {max(wiring*r_load_vdd, 1u)}
rdacvdd vdd vdddac {max(wiring*r_dac_vdd, 1u)}

* LO AND RF QUIET, 50 OHM A SIDE
vlop lop0 0 dc 0
vlon lon0 0 dc 0
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 dc 0
vrfn rfn0 0 dc 0
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* CLOCK LOW, CODE 32, ENABLE LOW
vhigh high0 0 {vdd}
vlow low0 0 dc 0
rclk low0 clk 50
rd5 high0 d5 1k
rd4 low0 d4 1k
rd3 low0 d3 1k
rd2 low0 d2 1k
rd1 low0 d1 1k
rd0 low0 d0 1k
ren low0 en 1k

* CORE LEAVES, AS IN SPICE/CORE.SPICE
xgm vddgm vssgm rfp rfn ip in nb vrf gm_pair
xquad ip in lop lon outp outn vlo vlo 0 quad
xload vddload 0 outp outn ct cms pcm load
xdac vdddac outp outn ct pb d5 d4 d3 d2 d1 d0 0 dac

* REST OF THE ANALOG TOP, AS IN SPICE/PAPILLON_ANA.SPICE
xcmfb vdd 0 cms vcmref pcm nc cmfb
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias
xcomp vdd 0 outp outn clkbuf en q strongarm
xclkbuf clkbuf clk vdd 0 sg13g2_buf_1

* BASEBAND LOAD
.param cload=1p rload=10k
rloadp outp 0 {rload}
rloadn outn 0 {rload}
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.save i(vtail)
.csparam tail_design={tail_design}

.control
* IDEAL SUPPLIES
op
let tail_ideal = 1000*i(vtail)
if tail_ideal < 500*tail_design or tail_ideal > 2000*tail_design
  echo "Error: guard: the ideal return current is outside half to twice its design value"
end
* Vectors stay in their run's plot, so the ideal figure goes into a variable.
set tail_ideal = "$&tail_ideal"

* DRAWN WIRING
alterparam wiring=1
reset
op
let tail_wired = 1000*i(vtail)
let tail_err_pct = 100*(tail_wired/$tail_ideal - 1)

echo "tail_ideal_ma = $tail_ideal"
echo "tail_wired_ma = $&tail_wired"
echo "tail_err_pct = $&tail_err_pct"
.endc
.end
