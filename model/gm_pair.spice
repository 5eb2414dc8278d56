* model gm_pair: transconductance, RF coupling, pair and bleed currents, drains held at their mean while switching
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias

* RF FROM 50 OHM A SIDE, 1 V DIFFERENTIAL
vrfp rfp0 0 dc 0 ac 0.5
vrfn rfn0 0 dc 0 ac 0.5 180
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* OUTPUTS HELD AT THE QUAD'S SOURCE VOLTAGE
* The gates take VRF through vrfoff, which takes them down to 0 V for the last operating point.
* The pair is then off and the held sources carry the bleed alone at the same drain voltages,
* because the bleed's bias comes from NB, which the pair does not load.
xgm vdd 0 rfp rfn ip in nb vrfgm gm_pair
vrfoff vrfgm vrf 0
vip iph ip 0
vin inh in 0
vheldp iph 0 {v_ip}
vheldn inh 0 {v_in}

.control
op
let i_held = (i(vip) + i(vin)) / 2
let v_rf = v(vrf)
ac lin 1 2.408g 2.408g
let vpin = v(rfp) - v(rfn)
let vgate = v(xgm.gp) - v(xgm.gn)
let idiff = i(vip) - i(vin)
let coupling = mag(vgate / vpin)
let gm = mag(idiff / vgate)
echo "coupling = $&coupling"
echo "gm = $&gm"

* PAIR OFF
alter vrfoff dc = -op1.v_rf
op
let i_bleed = -(i(vip) + i(vin)) / 2
let i_pair = op1.i_held + i_bleed
echo "i_bleed = $&i_bleed"
echo "i_pair = $&i_pair"
.endc
