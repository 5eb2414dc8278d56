# conv: gain from the RF pins to the outputs, and mean supply current, over one IF period
source [file join [file dirname [info script]] measure.tcl]

# Must match tb/fixture.spice: LO 2.4 GHz, IF 8 MHz. The window holds one IF period, two clock
# periods and 300 LO periods, and starts once the common-mode loop has settled.
set lo 2.4e9
set if_frequency 8e6
set start 175e-9
set stop [expr {$start + 1.0 / $if_frequency}]

proc gain_db {data lo if_frequency start stop} {
    set times [measure::column $data time]
    set output [measure::amplitude $times [measure::column $data vod] $if_frequency $start $stop]
    set input [measure::amplitude $times [measure::column $data vid] [expr {$lo + $if_frequency}] $start $stop]
    if {$input <= 0} {
        error "no RF tone at the input"
    }
    return [expr {20.0 * log10($output / $input)}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "conv.tcl"} {
    measure::report {
        set data [measure::read [file join $::env(SIGNOFF_DIR) conv.dat]]
        set idd [measure::mean [measure::column $data time] [measure::column $data idd] $start $stop]
        list gain_db [gain_db $data $lo $if_frequency $start $stop] idd_ma [expr {$idd * 1e3}]
    }
}
