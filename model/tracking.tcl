# Tracking records of the real-number model at each RATE, from the model bench's parameters
# Usage: tclsh model/tracking.tcl PARAMETERS OUTPUT_FOLDER
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

namespace eval tracking {
    variable number "^$::number_pattern\$"
    variable header {period_ns lsb_mv vos_mv ideal_before ideal_after step_ns end_ns}
}

# RECORD
# The bench's log: "name = value" lines and "@ time_ns code shift residual_mv" lines.
proc tracking::parse {text} {
    variable number
    variable header
    set record [dict create]
    set events {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {[string match Error* $line]} {
            error "the bench stopped: $line"
        }
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && $name in $header} {
            if {![regexp $number $value]} {
                error "line $row: $name '$value' is not a number"
            }
            if {[dict exists $record $name]} {
                error "line $row: $name given twice"
            }
            dict set record $name $value
        } elseif {[string match "@*" $line]} {
            if {[llength $line] != 5} {
                error "line $row: '$line' is not '@ time code shift residual'"
            }
            lassign $line - time code shift residual
            foreach value [list $time $residual] {
                if {![regexp $number $value]} {
                    error "line $row: '$value' is not a number"
                }
            }
            if {![string is integer -strict $code] || $code < 0 || $code > 63 || $shift ni {0 1}} {
                error "line $row: code '$code' or shift '$shift' out of range"
            }
            if {[llength $events] > 0 && $time < [lindex $events end 0]} {
                error "line $row: time runs backwards"
            }
            lappend events [list $time $code $shift $residual]
        }
    }
    foreach name $header {
        if {![dict exists $record $name]} {
            error "the record has no $name"
        }
    }
    if {[llength $events] < 2} {
        error "the record holds [llength $events] events"
    }
    dict set record events $events
    return $record
}

# SETTLING
# Time from the step until the last event at which the condition on the residual fails is left
# behind for good; 0 when it never fails after the step, Inf when it fails at the end.
proc tracking::Settled {record condition} {
    set step [dict get $record step_ns]
    set events [dict get $record events]
    set failing 0
    set since $step
    foreach event $events {
        lassign $event time code shift residual
        if {$time < $step} {
            continue
        }
        if {![apply $condition $residual]} {
            set failing 1
        } elseif {$failing} {
            set failing 0
            set since $time
        }
    }
    if {$failing} {
        return Inf
    }
    return [expr {$since - $step}]
}

# Within band_mv of the comparator's threshold, which the loop aims at.
proc tracking::settle_time {record band_mv} {
    set vos [dict get $record vos_mv]
    return [Settled $record [list {residual} "expr {abs(\$residual - $vos) < $band_mv}"]]
}

# The output offset itself under limit_mv.
proc tracking::time_under {record limit_mv} {
    return [Settled $record [list {residual} "expr {abs(\$residual) < $limit_mv}"]]
}

# SHIFTS AND MOVES
proc tracking::shift_times {record} {
    set times {}
    foreach event [dict get $record events] {
        lassign $event time code shift
        if {$shift && ([llength $times] == 0 || $time != [lindex $times end])} {
            lappend times $time
        }
    }
    return $times
}

# Times at which the code differs from the event before.
proc tracking::move_times {record} {
    set times {}
    set last ""
    foreach event [dict get $record events] {
        lassign $event time code
        if {$last ne "" && $code != $last} {
            lappend times $time
        }
        set last $code
    }
    return $times
}

# Code moves at each gear shift's own edge and within the window (in clock periods) after it.
# Neither path can move the code on the decision after a shift, so a shift moves it once.
proc tracking::moves_per_shift {record {window 2}} {
    set period [dict get $record period_ns]
    set moves [move_times $record]
    set counts {}
    foreach shift [shift_times $record] {
        set count 0
        foreach move $moves {
            if {$move >= $shift - 0.5 * $period && $move < $shift + ($window - 0.5) * $period} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

proc tracking::count_from {times from} {
    set count 0
    foreach time $times {
        if {$time >= $from} {
            incr count
        }
    }
    return $count
}

# Peak-to-peak code from the given time to the end, counting the code already in force.
proc tracking::span {record from} {
    set events [dict get $record events]
    set codes {}
    set before ""
    foreach event $events {
        lassign $event time code
        if {$time < $from} {
            set before $code
        } else {
            lappend codes $code
        }
    }
    if {$before ne ""} {
        lappend codes $before
    }
    if {[llength $codes] == 0} {
        error "no code after $from ns"
    }
    return [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
}

proc tracking::final_residual {record} {
    return [lindex [dict get $record events] end 3]
}

proc tracking::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc tracking::worst_abs {values} {
    return [worst [lmap value $values {expr {abs($value)}}]]
}

# BENCH
proc tracking::run {image parameters arguments} {
    if {[catch {exec vvp -n $image +parameters=$parameters {*}$arguments} log]} {
        error "the tracking bench failed ([join $arguments]): [lindex [split $log \n] 0]"
    }
    return [parse $log]
}

proc tracking::format_time {ns} {
    return [expr {$ns == Inf ? "never" : [format %.1f $ns]}]
}

# RECORDS
# Leakage starts at 3 % of leg bias. A step in DAC units is converted to leakage in the bench,
# and the 6 % leakage step to DAC units here. Signals are tones at 6.11 MHz, which CLK does not
# lock (its ratio to 16 MHz is near the golden section, so each decision sees a new phase),
# random NRZ data at 1 Mbit/s, or tones locked to CLK.
namespace eval tracking {
    variable rates {0 1 2 3}
    variable amplitudes {0 4 10}                 ;# at the output, mV
    variable steps {1 2 4 8 16 -8}
    variable unlocked 6.11e6
    # Time from DONE to the step, and from the step to the end (us), by RATE.
    variable lead {0 3 1 20 2 100 3 600}
    variable length {0 12 1 60 2 400 3 2000}
    variable long_ms 10
    variable data_amplitudes {4 6 10}
    variable locked {8e6 4e6}
    variable phases {0 15 30 45 60 75 90 105 120 135 150 165}
    variable tones {1e3 2e3 5e3 10e3 20e3 50e3 100e3 200e3 500e3 1e6}
    variable slow_amplitudes {1 2 3 4 6 8 10 15 20}
    variable slow_leaks {3.0 3.2 3.4 3.6 3.8}
}

proc tracking::csv {path header rows} {
    set handle [open $path w]
    puts $handle [join $header ,]
    foreach row $rows {
        puts $handle [join $row ,]
    }
    close $handle
}

proc tracking::settle_record {image parameters leak_step} {
    variable rates
    variable amplitudes
    variable steps
    variable unlocked
    variable lead
    variable length
    set rows {}
    foreach rate $rates {
        set cases [lmap step [concat $steps [list $leak_step]] {list steady $step}]
        if {$rate == 0} {
            lappend cases [list done $leak_step]
        }
        foreach amplitude $amplitudes {
            foreach case $cases {
                lassign $case start step
                set arguments [list +rate=$rate +step_lsb=$step \
                    +step_us=[expr {$start eq "done" ? 0 : [dict get $lead $rate]}] \
                    +record_us=[dict get $length $rate]]
                if {$amplitude > 0} {
                    lappend arguments +signal=tone +frequency=$unlocked +amplitude_mv=$amplitude
                }
                set record [run $image $parameters $arguments]
                set band [expr {[dict get $record lsb_mv] + $amplitude}]
                set counts [moves_per_shift $record]
                lappend rows [list $rate $start $amplitude [format %.3f $step] \
                    [format_time [settle_time $record $band]] [format_time [time_under $record 20.0]] \
                    [count_from [shift_times $record] [dict get $record step_ns]] \
                    [expr {[llength $counts] ? [worst $counts] : 0}]]
            }
        }
    }
    return $rows
}

proc tracking::activity_record {image parameters} {
    variable rates
    variable long_ms
    variable data_amplitudes
    set rows {}
    foreach rate $rates {
        foreach signal [concat [list {none 0}] [lmap amplitude $data_amplitudes {list data $amplitude}]] {
            lassign $signal kind amplitude
            set arguments [list +rate=$rate +step_lsb=0 +step_us=0 +record_us=[expr {$long_ms * 1e3}]]
            if {$kind eq "data"} {
                lappend arguments +signal=data +amplitude_mv=$amplitude +bit_rate=1e6 +seed=2024
            }
            set record [run $image $parameters $arguments]
            set counts [moves_per_shift $record]
            lappend rows [list $rate $kind $amplitude $long_ms [llength [move_times $record]] \
                [llength [shift_times $record]] [expr {[llength $counts] ? [worst $counts] : 0}]]
        }
    }
    return $rows
}

# The tone is on from DONE; an offset step comes at the RATE's lead time, and the residual is
# read at the end. The loop stops wherever the residual first lies within the tone's sampled
# swing, so steps of 4 units either way, which the slow path takes, end at its edge. The span
# and the shifts count over the last half of the record, where the loop must hold its code.
proc tracking::locked_record {image parameters amplitude} {
    variable rates
    variable locked
    variable phases
    variable lead
    variable length
    set rows {}
    foreach rate $rates {
        foreach frequency $locked {
            foreach phase $phases {
                foreach step {4 -4 8} {
                    set record [run $image $parameters [list +rate=$rate +step_lsb=$step \
                        +step_us=[dict get $lead $rate] +record_us=[dict get $length $rate] \
                        +signal=tone +frequency=$frequency +amplitude_mv=$amplitude +phase_deg=$phase]]
                    set half [expr {([dict get $record step_ns] + [dict get $record end_ns]) / 2.0}]
                    lappend rows [list $rate $frequency $amplitude $phase $step \
                        [format %.3f [final_residual $record]] [span $record $half] \
                        [count_from [shift_times $record] $half]]
                }
            }
        }
    }
    return $rows
}

# Span of the code from the RATE's lead time to the end, which holds three tone periods at least.
proc tracking::response_record {image parameters amplitudes {frequencies ""} {leaks 3.0} {rates ""}} {
    variable lead
    variable length
    variable tones
    if {$frequencies eq ""} {
        set frequencies $tones
    }
    if {$rates eq ""} {
        set rates $tracking::rates
    }
    set rows {}
    foreach rate $rates {
        foreach frequency $frequencies {
            foreach amplitude $amplitudes {
                foreach leak $leaks {
                    set hold_us [expr {max([dict get $length $rate], 3e6 / $frequency)}]
                    set record [run $image $parameters [list +rate=$rate +step_lsb=0 \
                        +step_us=[dict get $lead $rate] +record_us=$hold_us +leak_pct=$leak \
                        +signal=tone +frequency=$frequency +amplitude_mv=$amplitude]]
                    set step [dict get $record step_ns]
                    lappend rows [list $rate $frequency $amplitude $leak [span $record $step] \
                        [count_from [shift_times $record] $step]]
                }
            }
        }
    }
    return $rows
}

if {[info exists ::argv0] && [file tail $::argv0] eq "tracking.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "Usage: tclsh model/tracking.tcl PARAMETERS OUTPUT_FOLDER"
        exit 2
    }
    lassign $argv parameters output
    if {[catch {
        set values [read_parameters $parameters]
        file mkdir $output
        set image [compile_model [file join $output tracking_tb.vvp] tracking_tb]

        set leak_step [expr {6.0 * [leg_current $values] / 100.0 / [dict get $values i_unit]}]
        puts [format "6 %% leakage step: %.3f DAC units, LSB %.3f mV" $leak_step \
            [expr {[dict get $values r_dc] * [dict get $values i_unit] * 1e3}]]

        set settle [tracking::settle_record $image $parameters $leak_step]
        tracking::csv [file join $output settle.csv] \
            {rate start amplitude_mv step_lsb settle_ns under20_ns shifts moves_per_shift} $settle
        set activity [tracking::activity_record $image $parameters]
        tracking::csv [file join $output activity.csv] \
            {rate signal amplitude_mv duration_ms moves shifts moves_per_shift} $activity
        set locked [tracking::locked_record $image $parameters 10]
        tracking::csv [file join $output locked.csv] \
            {rate frequency_hz amplitude_mv phase_deg step_lsb residual_mv span shifts} $locked
        set response [tracking::response_record $image $parameters {4 10}]
        tracking::csv [file join $output response.csv] \
            {rate frequency_hz amplitude_mv leak_pct span shifts} $response
        set slow [tracking::response_record $image $parameters $tracking::slow_amplitudes 10e3 \
            $tracking::slow_leaks 3]
        tracking::csv [file join $output slow.csv] \
            {rate frequency_hz amplitude_mv leak_pct span shifts} $slow

        # SUMMARY
        set leak [format %.3f $leak_step]
        foreach rate $tracking::rates {
            foreach row $settle {
                lassign $row row_rate start amplitude step settled under shifts
                if {$row_rate == $rate && $step eq $leak && $amplitude == 0} {
                    puts "RATE $rate, 6 % step from $start: settled after $settled ns, under 20 mV after $under ns, $shifts gear shifts"
                }
            }
            set moves [lmap row $settle {if {[lindex $row 0] == $rate} {lindex $row 7} else continue}]
            puts "RATE $rate, steps: worst moves per gear shift [tracking::worst $moves]"
            foreach row $activity {
                lassign $row row_rate kind amplitude duration count shifts
                if {$row_rate == $rate} {
                    puts "RATE $rate, $duration ms of $kind at $amplitude mV: $count moves, $shifts gear shifts"
                }
            }
            set residuals [lmap row $locked {if {[lindex $row 0] == $rate} {lindex $row 5} else continue}]
            set spans [lmap row $locked {if {[lindex $row 0] == $rate} {lindex $row 6} else continue}]
            set shifts [lmap row $locked {if {[lindex $row 0] == $rate} {lindex $row 7} else continue}]
            puts "RATE $rate, locked tones of 10 mV: worst residual [tracking::worst_abs $residuals] mV,\
                span [tracking::worst $spans], [tcl::mathop::+ {*}$shifts] gear shifts while holding"
        }
        puts "RATE 3, 10 kHz tone up to [tracking::worst $tracking::slow_amplitudes] mV:\
            worst span [tracking::worst [lmap row $slow {lindex $row 4}]],\
            [tcl::mathop::+ {*}[lmap row $slow {lindex $row 5}]] gear shifts"
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
