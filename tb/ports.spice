* ports: RF and LO input impedance at 2.4 GHz with the LO running, code 32
.include fixture.spice
.tran 10p 300n
.save v(rfp) v(rfn) v(rfp0) v(rfn0) v(lop) v(lon) v(lop0) v(lon0)

.control
run
* Differential voltage at the pins, and the differential current, half of the current into the
* plus pin less that into the minus pin, each read across its 50 ohm source resistor.
let vrf = v(rfp) - v(rfn)
let irf = ((v(rfp0) - v(rfp)) - (v(rfn0) - v(rfn))) / 100
let vlo = v(lop) - v(lon)
let ilo = ((v(lop0) - v(lop)) - (v(lon0) - v(lon))) / 100
set wr_singlescale
set wr_vecnames
wrdata ports.dat vrf irf vlo ilo
.endc
