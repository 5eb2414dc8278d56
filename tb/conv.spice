* conv: conversion gain and supply current at a forced code
.include fixture.spice
.tran 10p 300n
.save v(outp) v(outn) v(rfp) v(rfn) i(vdd)

.control
run
let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata conv.dat vod vid idd
.endc
