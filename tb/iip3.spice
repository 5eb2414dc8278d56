* iip3: two tones 10 MHz apart, IF 20 and 30 MHz, so the low IM3 product lands at 10 MHz
.include fixture.spice
* -20 dBm a tone, available from the 100 ohm differential source: 44.7 mV a side open-circuit.
.param fif=20meg fif2=30meg arf=44.7m arf2={arf}
.tran 10p 300n
.save v(outp) v(outn) v(rfp) v(rfn)

.control
run
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat vod
.endc
