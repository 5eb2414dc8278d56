* SOURCES AS IN THE FIXTURE
vlop lop0 0 sin(0 0.3 {flo})
vlon lon0 0 sin(0 -0.3 {flo})
rlop lop0 lop 50
rlon lon0 lon 50
vrfp rfp0 0 sin(0 {arf} {frf})
vrfn rfn0 0 sin(0 {-arf} {frf})
rrfp rfp0 rfp 50
rrfn rfn0 rfn 50

* PORTS
* Each pin to ground through rrf and crf (rlo and clo), so 2 rrf in parallel with crf/2
* differentially. A tenth of the LO sits in series with the RF pins' loads, so the RF port also
* carries the LO, which must drop out, while its impedance at the RF tone stays exact.
elop rfpx 0 lop 0 0.1
elon rfnx 0 lon 0 0.1
rrfpg rfp rfpx {rrf}
rrfng rfn rfnx {rrf}
crfpg rfp rfpx {crf}
crfng rfn rfnx {crf}
rlopg lop 0 {rlo}
rlong lon 0 {rlo}
clopg lop 0 {clo}
clong lon 0 {clo}
.tran 10p 300n
