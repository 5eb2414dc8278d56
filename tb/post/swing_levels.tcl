# Output swing: the swing bench's runs at several RF levels, one folder a level
# Usage: tclsh tb/post/swing_levels.tcl RUNS [PATTERN], where each folder under RUNS that matches
# PATTERN (every folder by default) holds a run of tb/swing.spice with its own arf (run.sp, the
# deck as run) and its swing.dat.
source [file join [file dirname [info script]] iip3.tcl]
# Sourced last, so that the window is conv's.
source [file join [file dirname [info script]] swing.tcl]

# One row a level, lowest first: available input dBm, then the swing figures.
proc swing_rows {runs pattern lo if_frequency start stop} {
    set rows {}
    set folders [glob -nocomplain -type d -directory $runs $pattern]
    if {[llength $folders] < 3} {
        error "[llength $folders] runs $pattern under $runs; the 1 dB point needs at least three"
    }
    foreach folder $folders {
        set amplitude [tone_amplitude [file join $folder run.sp]]
        set figures [swing_figures [measure::read [file join $folder swing.dat]] $lo $if_frequency $start $stop]
        lappend rows [list [available_dbm $amplitude] {*}[dict values $figures]]
    }
    return [lsort -real -index 0 $rows]
}

# The level at which the gain has fallen by drop from the lowest level's, interpolated between
# the two levels around it, with every column interpolated there too. The lowest level must lie
# well inside the linear range, so the gain at the next level must not have fallen by a tenth of
# drop.
proc compression {rows drop} {
    set small [lindex $rows 0 1]
    if {$small - [lindex $rows 1 1] > 0.1 * $drop} {
        error "the gain falls by [format %.3f [expr {$small - [lindex $rows 1 1]}]] dB between the two lowest levels"
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set fall_low [expr {$small - [lindex $low 1]}]
        set fall_high [expr {$small - [lindex $high 1]}]
        if {$fall_low < $drop && $fall_high >= $drop} {
            set fraction [expr {($drop - $fall_low) / ($fall_high - $fall_low)}]
            return [lmap a $low b $high {expr {$a + $fraction * ($b - $a)}}]
        }
    }
    error "the gain never fell by $drop dB; the highest level reads [format %.3f [expr {$small - [lindex $rows end 1]}]] dB"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "swing_levels.tcl"} {
    if {[catch {
        set pattern [expr {[llength $argv] > 1 ? [lindex $argv 1] : "*"}]
        set rows [swing_rows [lindex $argv 0] $pattern $lo $if_frequency $start $stop]
        puts "| Input a tone (dBm) | Gain (dB) | Output (mV) | Input at the pins (mV) | VCM (V) | VCMREF (V) | Lowest output (V) | Highest output (V) |"
        puts "|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            puts [format "| %.2f | %.3f | %.1f | %.2f | %.4f | %.4f | %.4f | %.4f |" {*}$row]
        }
        set point [compression $rows 1.0]
        puts ""
        puts [format "input_1db_dbm = %.4g" [lindex $point 0]]
        puts [format "output_1db_mv = %.4g" [lindex $point 2]]
        puts [format "out_min_1db_v = %.4g" [lindex $point 6]]
        puts [format "out_max_1db_v = %.4g" [lindex $point 7]]
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
