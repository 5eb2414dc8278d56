* flat: conversion gain at codes 0 and 63 in one run
.include fixture.spice
.param code=0
.tran 10p 300n
.save v(outp) v(outn) v(rfp) v(rfn) i(vdd) v(vdd) v(xdut.ct)

.control
set wr_singlescale
set wr_vecnames
run
let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let idd = -i(vdd)
let ct_room = v(vdd) - v(xdut.ct)
wrdata code0.dat vod vid idd ct_room
alterparam code=63
reset
run
let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let idd = -i(vdd)
wrdata code63.dat vod vid idd
.endc
