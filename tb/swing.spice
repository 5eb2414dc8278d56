* swing: conversion gain at one RF level, with the single-ended outputs, for the output swing
.include fixture.spice
.tran 10p 300n
.save v(outp) v(outn) v(rfp) v(rfn) v(xdut.vcmref)

.control
run
let vod = v(outp) - v(outn)
let vid = v(rfp) - v(rfn)
let outp = v(outp)
let outn = v(outn)
let vcmref = v(xdut.vcmref)
set wr_singlescale
set wr_vecnames
wrdata swing.dat vod vid outp outn vcmref
.endc
