strongarm comparator block bench

.param vcm={0.58*vdd}

* SUPPLIES
VDD vdd 0 {vdd}
VIDD vdd vdd_dut 0

* INPUTS
* Each side is the mixer output as the comparator sees it: 953 ohm of rppd into 10 kohm and 1 pF,
* a source resistance of 870 ohm at tt and 945 ohm at ss_cold like the mixer's own outputs. The
* source sits above the common mode by the divider ratio, and the differential pulses are
* rewritten by the control section for every trial.
VCM cm 0 {vcm*(1+953/10k)}
VDP sp cm pulse(0 0 50n 1n 1n 1 10)
VDN sn cm pulse(0 0 50n 1n 1n 1 10)
XRSP sp inp vss rppd w=1u l=3.43u b=0 m=1
XRSN sn inn vss rppd w=1u l=3.43u b=0 m=1
XRLP inp vss vss rppd w=1u l=38.65u b=0 m=1
XRLN inn vss vss rppd w=1u l=38.65u b=0 m=1
XCLP inp vss cap_cmim w=25.8u l=25.8u m=1
XCLN inn vss cap_cmim w=25.8u l=25.8u m=1
VSS vss 0 0

* CLOCK AND ENABLE
* CLK starts high (reset) and falls every 62.5 ns from 15 ns. EN falls at 177 ns, inside a high
* phase, for the idle current and hold check.
VCLK clk_src 0 pulse({vdd} 0 15n 1n 1n 30.25n 62.5n)
RCLK clk_src clk_in 50
XBCLK clk clk_in vdd vss sg13g2_buf_1
VEN en_src 0 pulse({vdd} 0 177n 1n 1n 1 10)
XBEN en en_src vdd vss sg13g2_buf_1

* DUT AND LOAD
XDUT vdd_dut vss inp inn clk en q strongarm
XLOAD q_load q vdd vss sg13g2_inv_1

.options method=gear reltol=1e-4
.save v(q) v(inp) v(inn) v(clk) v(vdd) i(vidd)

.control
* Every transient uses a 100 ps step, because with 20 ps ngspice stalled on a CLK breakpoint.
let half = 0
let supply = 0
let ratio = 1
let lo = -20m
let hi = 20m
let lonode = 0
let hinode = 0
let haslo = 0
let hashi = 0
let bisections = 0

* OFFSET SEARCH
* The bracket starts at -20 and +20 mV and doubles outwards on the side where Q has not yet
* changed; lo or hi passes 0.5 V only when a trial at 320 mV has failed, which ends the search
* with an Error line. 13 bisections follow the bracket. Every trial is one evaluation from reset. The
* differential at the pins just before the edge is kept for vos, so the mismatch of the source
* resistors is not counted. State lives in the const plot, because each transient's plot is
* destroyed after its measures are copied.
while bisections < 13
  if haslo = 0
    let d = lo
    let side = -1
  else
    if hashi = 0
      let d = hi
      let side = 1
    else
      let d = (lo + hi) / 2
      let side = 0
    end
  end
  let dp = d / 2
  let dn = -d / 2
  alter @vdp[pulse] = [ $&dp $&dp 50n 1n 1n 1 10 ]
  alter @vdn[pulse] = [ $&dn $&dn 50n 1n 1n 1 10 ]
  tran 100p 42n
  let din = v(inp) - v(inn)
  meas tran vsupply find v(vdd) at=1n
  meas tran qtrial find v(q) at=40n
  meas tran dtrial find din at=14n
  set vsupply = "$&vsupply"
  set qtrial = "$&qtrial"
  set dtrial = "$&dtrial"
  setplot const
  destroy all
  let supply = $vsupply
  let half = supply / 2
  if $qtrial > half
    let hi = d
    let hinode = $dtrial
    let hashi = 1
    if side = -1
      let lo = 2 * d
    end
  else
    let lo = d
    let lonode = $dtrial
    let haslo = 1
    if side = 1
      let hi = 2 * d
    end
  end
  if side = 0
    let bisections = bisections + 1
  else
    if haslo = 1 and hashi = 1
      let ratio = (hinode - lonode) / (hi - lo)
    end
  end
  if lo < -0.5
    echo "Error: Q high with the input at -320 mV"
    break
  end
  if hi > 0.5
    echo "Error: Q low with the input at +320 mV"
    break
  end
end
let vos = (lonode + hinode) / 2
let threshold = (lo + hi) / 2
let overdrive = 1m / ratio

* POSITIVE DECISION
* A decision at 1 mV below the threshold presets Q low, and the next one at 1 mV above is timed.
* Q must then stay high through the reset phase and the third decision, and while EN is low.
let dp = (threshold - overdrive) / 2
let dpe = (threshold + overdrive) / 2
let dn = -dp
let dne = -dpe
alter @vdp[pulse] = [ $&dp $&dpe 50n 1n 1n 1 10 ]
alter @vdn[pulse] = [ $&dn $&dne 50n 1n 1n 1 10 ]
tran 100p 410n
let din = v(inp) - v(inn)
meas tran tclk when v(clk)=$&half fall=2
meas tran tnext when v(clk)=$&half fall=3
meas tran tq when v(q)=$&half rise=1 td=70n
meas tran qpre find v(q) at=70n
meas tran qpos min v(q) from=85n to=170n
meas tran qhold min v(q) from=180n to=405n
let tfirst = tclk - 0.5n
let tsecond = tnext - 0.5n
meas tran dfirst find din at=$&tfirst
meas tran dsecond find din at=$&tsecond
meas tran dmax max din from=$&tclk to=$&tsecond
meas tran dmin min din from=$&tclk to=$&tsecond
meas tran ion avg i(vidd) from=15n to=77.5n
meas tran ioff avg i(vidd) from=210n to=400n
let decide = (tq - tclk) * 1e9
let peak = max(abs(dmax - dfirst), abs(dmin - dfirst))
let idle = ioff * 1e9
let active = ion * 1e6
if qpre > half
  echo "Error: Q not preset low before the positive decision"
end
if qpos < half
  echo "Error: Q not high for +1 mV through the next reset"
end
if qhold < half
  echo "Error: Q not held with EN low"
end
set tfirst = "$&tfirst"
set tsecond = "$&tsecond"
set dfirst = "$&dfirst"
set dsecond = "$&dsecond"
set decide = "$&decide"
set peak = "$&peak"
set idle = "$&idle"
set active = "$&active"
setplot const
destroy all

* KICKBACK AFTER BOTH DECISIONS
* The same inputs with CLK held high, so the comparator stays in reset. What the two decisions
* leave on the inputs just before the next falling edge, against this run, is what reaches the
* next decision.
let clkhigh = supply
alter @vclk[pulse] = [ $&clkhigh $&clkhigh 15n 1n 1n 30.25n 62.5n ]
tran 100p 142n
let din = v(inp) - v(inn)
meas tran gfirst find din at=$tfirst
meas tran gsecond find din at=$tsecond
let kick = max(abs($dfirst - gfirst), abs($dsecond - gsecond))
set kick = "$&kick"
setplot const
destroy all
alter @vclk[pulse] = [ $&clkhigh 0 15n 1n 1n 30.25n 62.5n ]

* NEGATIVE DECISION
let dp = (threshold + overdrive) / 2
let dpe = (threshold - overdrive) / 2
let dn = -dp
let dne = -dpe
alter @vdp[pulse] = [ $&dp $&dpe 50n 1n 1n 1 10 ]
alter @vdn[pulse] = [ $&dn $&dne 50n 1n 1n 1 10 ]
tran 100p 142n
let din = v(inp) - v(inn)
meas tran tclkn when v(clk)=$&half fall=2
meas tran tnextn when v(clk)=$&half fall=3
meas tran tqn when v(q)=$&half fall=1 td=70n
meas tran qnpre find v(q) at=70n
meas tran qneg max v(q) from=85n to=139n
let tfirst = tclkn - 0.5n
let tsecond = tnextn - 0.5n
meas tran dfirst find din at=$&tfirst
meas tran dsecond find din at=$&tsecond
meas tran dmax max din from=$&tclkn to=$&tsecond
meas tran dmin min din from=$&tclkn to=$&tsecond
let decideneg = (tqn - tclkn) * 1e9
let peakneg = max(abs(dmax - dfirst), abs(dmin - dfirst))
let qneglevel = 0
if qneg > half
  let qneglevel = 1
  echo "Error: Q not low for -1 mV through the next reset"
end
if qnpre < half
  echo "Error: Q not preset high before the negative decision"
end
set tfirst = "$&tfirst"
set tsecond = "$&tsecond"
set dfirst = "$&dfirst"
set dsecond = "$&dsecond"
set decideneg = "$&decideneg"
set peakneg = "$&peakneg"
set qneglevel = "$&qneglevel"
setplot const
destroy all

alter @vclk[pulse] = [ $&clkhigh $&clkhigh 15n 1n 1n 30.25n 62.5n ]
tran 100p 142n
let din = v(inp) - v(inn)
meas tran gfirst find din at=$tfirst
meas tran gsecond find din at=$tsecond
let kickneg = max(abs($dfirst - gfirst), abs($dsecond - gsecond))

* FIGURES
* kick_mv is the worst of the four decisions at the next falling edge; kick_peak_mv the largest
* swing after the timed decisions' edges, before the next one, from the level just before.
let kickmv = max($kick, kickneg) * 1e3
let peakmv = max($peak, $peakneg) * 1e3
let vosmv = vos * 1e3
echo "decide_ns = $decide"
echo "decide_neg_ns = $decideneg"
echo "q_neg = $qneglevel"
echo "kick_mv = $&kickmv"
echo "kick_peak_mv = $&peakmv"
echo "vos_mv = $&vosmv"
echo "idd_off_na = $idle"
echo "idd_on_ua = $active"
.endc
.end
