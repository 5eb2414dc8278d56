# flat: conversion gain change between codes 0 and 63, as a magnitude
source [file join [file dirname [info script]] conv.tcl]

measure::report {
    set folder $::env(SIGNOFF_DIR)
    set low [gain_db [measure::read [file join $folder code0.dat]] $lo $if_frequency $start $stop]
    set high [gain_db [measure::read [file join $folder code63.dat]] $lo $if_frequency $start $stop]
    list gain_code0_db $low gain_code63_db $high dgain_db [expr {abs($high - $low)}]
}
