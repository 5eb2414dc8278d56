* model rdc: DC transresistance of the whole core, SAR in reset, LO running, test current step
* The fixture forces code 32 with EN low, the SAR's reset state; its RF tone is turned off.
.param arf=0

* TEST CURRENT INTO OUTP, AS IN TOP'S SCALING RUN
itest 0 outp pwl(0 0 43.75n 0 44.75n {itest})

.tran 10p 87.5n
.save v(outp) v(outn)

.control
run
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata rdc.dat vod
.endc
