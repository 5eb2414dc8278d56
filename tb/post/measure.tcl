# Waveform measurements for the benches' post scripts. Data files are ngspice wrdata output
# written with wr_singlescale and wr_vecnames: a header of names, then one scale column (time
# or frequency) and one column a vector.

namespace eval measure {
    namespace export read column mean amplitude rising first_after
}

# READ
proc measure::read {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }
    set names [string tolower [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ni {time frequency}} {
        error "$path: the header '[lindex $lines 0]' does not start with time or frequency"
    }
    set columns [lrepeat $width {}]
    set last -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row: [llength $line] fields where the header has $width"
        }
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path line $row: '$value' is not a finite number"
            }
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "$path line $row: [lindex $names 0] runs backwards"
        }
        set last $time
        set index 0
        foreach value $line {
            lset columns $index end+1 $value
            incr index
        }
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "no vector $name among [dict keys $data]"
    }
    return [dict get $data $name]
}

# Trapezoidal integral of the product of x with weight over [start, stop]. The samples at the
# window's ends are interpolated, so a window need not fall on the simulator's time points.
proc measure::Integral {times values start stop weight} {
    if {$stop <= $start} {
        error "empty window from $start to $stop"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "window $start to $stop lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set sum 0.0
    set count [llength $times]
    for {set i 0} {$i < $count - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        if {$t1 <= $start || $t0 >= $stop || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set sum [expr {$sum + 0.5 * ($b - $a) * ([apply $weight $a] * $va + [apply $weight $b] * $vb)}]
    }
    return $sum
}

# MEAN AND TONE AMPLITUDE
proc measure::mean {times values start stop} {
    set one {{t} {return 1.0}}
    return [expr {[Integral $times $values $start $stop $one] / ($stop - $start)}]
}

# Complex amplitude {real imaginary} of the component at frequency over [start, stop], which
# should hold whole periods, as 2/T times the integral of x exp(-j w t).
proc measure::phasor {times values frequency start stop} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set scale [expr {2.0 / ($stop - $start)}]
    set real [Integral $times $values $start $stop [list {t} "expr {cos($omega * \$t)}"]]
    set imaginary [Integral $times $values $start $stop [list {t} "expr {-sin($omega * \$t)}"]]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

proc measure::amplitude {times values frequency start stop} {
    lassign [phasor $times $values $frequency $start $stop] real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# EDGES
# Times where values cross level upwards, interpolated, at or after start.
proc measure::rising {times values level {start -Inf}} {
    set found {}
    set count [llength $times]
    for {set i 0} {$i < $count - 1} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$crossing >= $start} {
                lappend found $crossing
            }
        }
    }
    return $found
}

proc measure::first_after {edges time what} {
    foreach edge $edges {
        if {$edge >= $time} {
            return $edge
        }
    }
    error "no $what after $time"
}

# OUTPUT
# Runs body; prints its figures as 'name = value', or an Error line and exits 1.
proc measure::report {body} {
    if {[catch {uplevel 1 $body} figures]} {
        puts "Error: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
