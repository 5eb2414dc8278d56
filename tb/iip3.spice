* iip3: two tones 10 MHz apart, IF 20 and 30 MHz, so the low IM3 product lands at 10 MHz
.include fixture.spice
* -30 dBm a tone, available from the 100 ohm differential source: 14.1 mV a side open-circuit.
* At -20 dBm the mixer already compresses and IM3 rises only 2.7 dB a dB (doc/records.md).
.param fif=20meg fif2=30meg arf=14.1m arf2={arf}
.tran 10p 300n
.save v(outp) v(outn) v(rfp) v(rfn)

.control
run
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat vod
.endc
