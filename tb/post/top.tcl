# top: residual offset, IF gain and common mode after DONE, calibration cycles and final code
source [file join [file dirname [info script]] conv.tcl]

# The tone starts 10 ns after DONE (tb/top.spice). The window opens 50 ns after DONE and holds one
# IF period, two clock periods and 300 LO periods.
set settle 50e-9

proc done_time {times rstn done threshold} {
    set released [lindex [measure::rising $times $rstn $threshold] 0]
    if {$released eq ""} {
        error "RSTN never rose"
    }
    set finished [lindex [measure::rising $times $done $threshold $released] 0]
    if {$finished eq ""} {
        error "DONE never rose after RSTN"
    }
    return [list $released $finished]
}

# Rising clock edges from the first that sees RSTN high to the one that raises DONE, both counted.
proc calibration_cycles {times clock released finished threshold} {
    set edges [measure::rising $times $clock $threshold $released]
    set first [measure::first_after $edges $released "clock edge"]
    set count 0
    foreach edge $edges {
        if {$edge <= $finished} {
            incr count
        }
    }
    return $count
}

proc final_code {times bits start stop threshold} {
    set code 0
    foreach bit $bits {
        set level [measure::mean $times $bit $start $stop]
        set code [expr {2 * $code + ($level > $threshold)}]
    }
    return $code
}

proc top_figures {data vdd lo if_frequency settle} {
    set times [measure::column $data time]
    set half [expr {$vdd / 2.0}]
    lassign [done_time $times [measure::column $data rstn] [measure::column $data done] $half] released finished
    set start [expr {$finished + $settle}]
    set stop [expr {$start + 1.0 / $if_frequency}]
    set offset [measure::mean $times [measure::column $data vod] $start $stop]
    set common [measure::mean $times [measure::column $data vcm] $start $stop]
    set reference [measure::mean $times [measure::column $data vcmref] $start $stop]
    set bits [lmap name {d5 d4 d3 d2 d1 d0} {measure::column $data $name}]
    list \
        offset_mv [expr {abs($offset) * 1e3}] \
        cal_cycles [calibration_cycles $times [measure::column $data clk] $released $finished $half] \
        if_gain_db [gain_db $data $lo $if_frequency $start $stop] \
        vcm_err_mv [expr {abs($common - $reference) * 1e3}] \
        code [final_code $times $bits $start $stop $half]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "top.tcl"} {
    measure::report {
        if {![info exists ::env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is not set"
        }
        top_figures [measure::read [file join $::env(SIGNOFF_DIR) top.dat]] $::env(SIGNOFF_VDD) $lo $if_frequency $settle
    }
}
