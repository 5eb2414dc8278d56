# swing: gain, output tone and the single-ended outputs' extremes at one RF level
source [file join [file dirname [info script]] conv.tcl]

proc swing_figures {data lo if_frequency start stop} {
    set times [measure::column $data time]
    set outputs {}
    set low Inf
    set high -Inf
    foreach name {outp outn} {
        set values [measure::column $data $name]
        foreach t $times value $values {
            if {$t >= $start && $t <= $stop} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        lappend outputs [measure::mean $times $values $start $stop]
    }
    list \
        gain_db [gain_db $data $lo $if_frequency $start $stop] \
        vod_mv [expr {1e3 * [measure::amplitude $times [measure::column $data vod] $if_frequency $start $stop]}] \
        vid_mv [expr {1e3 * [measure::amplitude $times [measure::column $data vid] [expr {$lo + $if_frequency}] $start $stop]}] \
        vcm_v [expr {([lindex $outputs 0] + [lindex $outputs 1]) / 2.0}] \
        vcmref_v [measure::mean $times [measure::column $data vcmref] $start $stop] \
        out_min_v $low \
        out_max_v $high
}

if {[info exists ::argv0] && [file tail $::argv0] eq "swing.tcl"} {
    measure::report {
        swing_figures [measure::read [file join $::env(SIGNOFF_DIR) swing.dat]] $lo $if_frequency $start $stop
    }
}
