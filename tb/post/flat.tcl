# flat: conversion gain change between codes 0 and 63, as a magnitude, and CT's headroom at code 0
source [file join [file dirname [info script]] conv.tcl]

# At code 0 every unselected DAC unit sends its current through RL into CT, so CT sits highest
# there; the units hold their current down to about 0.2 V.
proc ct_room_v {data start stop} {
    measure::mean [measure::column $data time] [measure::column $data ct_room] $start $stop
}

if {[info exists ::argv0] && [file tail $::argv0] eq "flat.tcl"} {
    measure::report {
        set folder $::env(SIGNOFF_DIR)
        set code0 [measure::read [file join $folder code0.dat]]
        set low [gain_db $code0 $lo $if_frequency $start $stop]
        set high [gain_db [measure::read [file join $folder code63.dat]] $lo $if_frequency $start $stop]
        list gain_code0_db $low gain_code63_db $high dgain_db [expr {abs($high - $low)}] \
            ct_room_v [ct_room_v $code0 $start $stop]
    }
}
