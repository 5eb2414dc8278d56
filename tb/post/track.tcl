# track: settle time and residual after a leakage step with TRACK high, code moves, gear shifts, IF gain
source [file join [file dirname [info script]] measure.tcl]

# Must match tb/track.spice: LO 2.4 GHz, tone at IF 6.11 MHz.
set lo 2.4e9
set if_frequency 6.11e6
set limit 20e-3

# TRACE SAMPLING
# Cumulative trapezoidal integral of values, one entry a sample.
proc cumulative {times values} {
    set sum 0.0
    set result [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend result $sum
    }
    return $result
}

# Linear interpolation of values at t, which must lie inside the run.
proc value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where values cross level either way, interpolated, at or after start.
proc crossings {times values level {start -Inf}} {
    set found {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
        v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {($v0 < $level) != ($v1 < $level)} {
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$crossing >= $start} {
                lappend found $crossing
            }
        }
    }
    return $found
}

# RESIDUAL
# The mean of vod over exactly one tone period centred on t. A whole period of the tone and of its
# harmonics integrates to zero at any amplitude and phase, so the tone does not bias it; a code
# move reads as a ramp over one period whose middle is the move. Steps of one nanosecond.
proc residual_trace {times integral period start stop} {
    set trace {}
    set count [expr {int(floor(($stop - $start) / 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$start + $i * 1e-9}]
        set before [value_at $times $integral [expr {$t - $period / 2.0}]]
        set after [value_at $times $integral [expr {$t + $period / 2.0}]]
        lappend trace $t [expr {($after - $before) / $period}]
    }
    return $trace
}

# Time from the step to the last return of |residual| under limit, after which it stays there to
# the end of the trace. A trace that ends at or above limit never settled, and one that never
# reached limit after the step saw no step: both are errors, never a time.
proc settle_time {trace limit step} {
    set last_above ""
    set index 0
    foreach {t r} $trace {
        if {abs($r) >= $limit} {
            set last_above $index
        }
        incr index
    }
    if {$last_above eq ""} {
        error "the residual never reached [format %g [expr {$limit * 1e3}]] mV after the step"
    }
    if {$last_above == $index - 1} {
        error "the residual is still at or above [format %g [expr {$limit * 1e3}]] mV at the end of the record"
    }
    lassign [lrange $trace [expr {2 * $last_above}] [expr {2 * $last_above + 3}]] t0 r0 t1 r1
    set a0 [expr {abs($r0)}]
    set a1 [expr {abs($r1)}]
    return [expr {$t0 + ($t1 - $t0) * ($a0 - $limit) / ($a0 - $a1) - $step}]
}

# CODE
proc code_at {times bits t threshold} {
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + ([value_at $times $bit $t] > $threshold)}]
    }
    return $code
}

# The code at the step, then at every falling clock edge after it, when the DAC has settled since
# the rising edge that moved it. Each pair is a time and a code.
proc code_samples {times clock bits step threshold} {
    set samples [list $step [code_at $times $bits $step $threshold]]
    foreach edge [crossings $times $clock $threshold $step] {
        if {[value_at $times $clock [expr {min($edge + 1e-9, [lindex $times end])}]] < $threshold} {
            lappend samples $edge [code_at $times $bits $edge $threshold]
        }
    }
    return $samples
}

# Times of the code moves: the first bit to cross after the earlier of two samples that differ.
proc move_times {times bits samples threshold} {
    set edges {}
    foreach bit $bits {
        lappend edges {*}[crossings $times $bit $threshold [lindex $samples 0]]
    }
    set edges [lsort -real $edges]
    set moves {}
    foreach {t0 code0} [lrange $samples 0 end-2] {t1 code1} [lrange $samples 2 end] {
        if {$code1 == $code0} {
            continue
        }
        set first ""
        foreach edge $edges {
            if {$edge > $t0} {
                set first $edge
                break
            }
        }
        if {$first eq "" || $first > $t1} {
            error "the code moved between [format %.4g $t0] and [format %.4g $t1] s with no bit crossing"
        }
        lappend moves $first
    }
    return $moves
}

# IF GAIN
# Least squares over [start, stop] of vod against a constant, a unit step at each code move and
# the tone's cosine and sine. The steps take the code's staircase out of the tone, which a plain
# correlation would read as up to a few tenths of a dB of extra or missing tone.
proc Solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            error "the tone fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc tone_amplitude {times values integral frequency moves start stop} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set edges [list $start]
    foreach move $moves {
        if {$move > $start && $move < $stop} {
            lappend edges $move
        }
    }

    # Basis: one step a move (the first is the constant), then cosine and sine; every inner
    # product but those with vod is exact.
    set size [expr {[llength $edges] + 2}]
    set matrix {}
    set vector {}
    set cosine [measure::Integral $times $values $start $stop [list {t} "expr {cos($w * \$t)}"]]
    set sine [measure::Integral $times $values $start $stop [list {t} "expr {sin($w * \$t)}"]]
    set total [value_at $times $integral $stop]
    foreach a $edges {
        set row {}
        foreach b $edges {
            lappend row [expr {$stop - max($a, $b)}]
        }
        lappend row [expr {(sin($w * $stop) - sin($w * $a)) / $w}]
        lappend row [expr {(cos($w * $a) - cos($w * $stop)) / $w}]
        lappend matrix $row
        lappend vector [expr {$total - [value_at $times $integral $a]}]
    }
    set cosine_row {}
    set sine_row {}
    foreach a $edges {
        lappend cosine_row [expr {(sin($w * $stop) - sin($w * $a)) / $w}]
        lappend sine_row [expr {(cos($w * $a) - cos($w * $stop)) / $w}]
    }
    set length [expr {$stop - $start}]
    set mixed [expr {(sin($w * $stop) ** 2 - sin($w * $start) ** 2) / (2.0 * $w)}]
    set twice [expr {(sin(2.0 * $w * $stop) - sin(2.0 * $w * $start)) / (4.0 * $w)}]
    lappend cosine_row [expr {$length / 2.0 + $twice}] $mixed
    lappend sine_row $mixed [expr {$length / 2.0 - $twice}]
    lappend matrix $cosine_row $sine_row
    lappend vector $cosine $sine
    set solution [Solve $matrix $vector]
    return [expr {hypot([lindex $solution end-1], [lindex $solution end])}]
}

# FIGURES
proc track_figures {data vdd lo if_frequency limit} {
    set times [measure::column $data time]
    set half [expr {$vdd / 2.0}]
    set period [expr {1.0 / $if_frequency}]
    foreach name {vod vid clk rstn gate done shift} {
        set $name [measure::column $data $name]
    }
    set bits [lmap name {d5 d4 d3 d2 d1 d0} {measure::column $data $name}]

    # The step is the gate's rising edge after DONE; the gate also pulses before release.
    set released [lindex [measure::rising $times $rstn $half] 0]
    if {$released eq ""} {
        error "RSTN never rose"
    }
    set finished [lindex [measure::rising $times $done $half $released] 0]
    if {$finished eq ""} {
        error "DONE never rose after RSTN"
    }
    set step [lindex [measure::rising $times $gate 0.5 $finished] 0]
    if {$step eq ""} {
        error "no leakage step after DONE"
    }

    set integral [cumulative $times $vod]
    set end [expr {[lindex $times end] - $period / 2.0}]
    if {$end <= $step} {
        error "the record ends less than half a tone period after the step"
    }
    set trace [residual_trace $times $integral $period $step $end]
    set residual [lindex $trace end]

    set samples [code_samples $times $clk $bits $step $half]
    set moves [move_times $times $bits $samples $half]
    set shifts [llength [measure::rising $times $shift $half $step]]

    # Whole tone periods from 10 ns after the step to the end of the record.
    set count [expr {int(floor(([lindex $times end] - $step - 10e-9) / $period))}]
    if {$count < 1} {
        error "the record holds no whole tone period after the step"
    }
    set stop [lindex $times end]
    set start [expr {$stop - $count * $period}]
    set output [tone_amplitude $times $vod $integral $if_frequency $moves $start $stop]
    set input [measure::amplitude $times $vid [expr {$lo + $if_frequency}] $start $stop]
    if {$input <= 0} {
        error "no RF tone at the input"
    }

    # The settle time last, so that a record that never settles still shows the rest in the error.
    set figures [list \
        residual_mv [expr {abs($residual) * 1e3}] \
        moves [llength $moves] \
        shifts $shifts \
        code_change [expr {[lindex $samples end] - [lindex $samples 1]}] \
        if_gain_db [expr {20.0 * log10($output / $input)}]]
    if {[catch {settle_time $trace $limit $step} settle]} {
        error "$settle ([join [lmap {name value} $figures {format "%s %.4g" $name $value}] {, }])"
    }
    return [list settle_ns [expr {$settle * 1e9}] {*}$figures \
        done_ns [expr {$finished * 1e9}] step_ns [expr {$step * 1e9}]]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "track.tcl"} {
    measure::report {
        if {![info exists ::env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is not set"
        }
        track_figures [measure::read [file join $::env(SIGNOFF_DIR) track.dat]] $::env(SIGNOFF_VDD) \
            $lo $if_frequency $limit
    }
}
