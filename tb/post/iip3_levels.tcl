# IM3 against input level: the iip3 bench's runs at several tone amplitudes, one folder a level
# Usage: tclsh tb/post/iip3_levels.tcl RUNS, where each folder under RUNS holds a run of tb/iip3.spice
# with its own arf (run.sp, the deck as run) and its iip3.dat.
source [file join [file dirname [info script]] iip3.tcl]

# One row a level, lowest first: input dBm, fundamental and IM3 at the output in dBV, IIP3 in dBm.
proc levels {runs} {
    global start stop
    set rows {}
    set folders [glob -nocomplain -type d -directory $runs *]
    if {[llength $folders] < 2} {
        error "[llength $folders] runs under $runs; a slope needs at least two"
    }
    foreach folder $folders {
        set amplitude [tone_amplitude [file join $folder run.sp]]
        set data [measure::read [file join $folder iip3.dat]]
        set times [measure::column $data time]
        set output [measure::column $data vod]
        set fundamental [measure::amplitude $times $output 20e6 $start $stop]
        set product [measure::amplitude $times $output 10e6 $start $stop]
        if {$fundamental <= 0 || $product <= 0} {
            error "$folder: no fundamental or no IM3 product"
        }
        lappend rows [list [available_dbm $amplitude] [expr {20.0 * log10($fundamental)}] \
            [expr {20.0 * log10($product)}] [iip3_dbm $times $output $amplitude $start $stop]]
    }
    return [lsort -real -index 0 $rows]
}

# Slopes between neighbouring levels, in dB of output for each dB of input.
proc slopes {rows column} {
    set result {}
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set step [expr {[lindex $high 0] - [lindex $low 0]}]
        lappend result [expr {([lindex $high $column] - [lindex $low $column]) / $step}]
    }
    return $result
}

if {[info exists ::argv0] && [file tail $::argv0] eq "iip3_levels.tcl"} {
    if {[catch {
        set rows [levels [lindex $argv 0]]
        puts "| Input a tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IIP3 (dBm) |"
        puts "|---|---|---|---|"
        foreach row $rows {
            puts [format "| %.2f | %.2f | %.2f | %.2f |" {*}$row]
        }
        puts ""
        puts "fundamental slopes (dB/dB): [lmap value [slopes $rows 1] {format %.2f $value}]"
        puts "IM3 slopes (dB/dB): [lmap value [slopes $rows 2] {format %.2f $value}]"
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
