* model dac: current into OUTP, OUTN and CT at codes 0 and 63, outputs held at their mean while switching

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
cibias vdd ibias 1p
xbias vdd 0 ibias nb nc pb vrf vlo vcmref bias

* CODE, ALL BITS ON ONE SOURCE
vcode ds 0 0
rd5 ds d5 1k
rd4 ds d4 1k
rd3 ds d3 1k
rd2 ds d2 1k
rd1 ds d1 1k
rd0 ds d0 1k

* OUTPUTS HELD
xdac vdd outp outn ct pb d5 d4 d3 d2 d1 d0 0 dac
voutp outp outph 0
voutn outn outnh 0
vct ct cth 0
vheldp outph 0 {v_outp}
vheldn outnh 0 {v_outn}
vheldct cth 0 {v_ct}

.csparam vsupply={vdd}

.control
* Each op makes a new plot, so the first one's currents are carried in variables.
op
set i_zero = "$&i(voutp)"
set i_mid_zero = "$&i(voutn)"
alter vcode dc = $&vsupply
op
let i_unit = (i(voutp) - $i_zero) / 63
let i_mid = (i(voutn) + $i_mid_zero) / 2
echo "i_zero = $i_zero"
echo "i_unit = $&i_unit"
echo "i_mid = $&i_mid"
echo "i_mid_step = $&i(voutn)"
.endc
