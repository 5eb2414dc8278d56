package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory decks_scratch]
set pi [expr {acos(-1)}]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# DECK PIECES
# A bench's measurement is its .control section, its .save and .csparam lines and the named
# sources that the section reads or alters, all copied from tb/ as they are on disk.
proc bench_lines {bench sources} {
    set lines [split [read_text [file join $::root tb $bench.spice]] \n]
    set start [lsearch -regexp $lines {^\.control\s*$}]
    set stop [lsearch -regexp $lines {^\.endc\s*$}]
    if {$start < 0 || $stop < $start} {
        error "no .control section in tb/$bench.spice"
    }
    set circuit [lrange $lines 0 [expr {$start - 1}]]

    set kept {}
    foreach name $sources {
        set found [lsearch -all -inline -nocase -regexp $circuit "^$name\\s"]
        if {[llength $found] != 1} {
            error "no single source $name in tb/$bench.spice"
        }
        lappend kept [lindex $found 0]
    }
    lappend kept {*}[lsearch -all -inline -regexp $circuit {^\.(save|csparam)\s}]
    lappend kept {*}[lrange $lines $start $stop]
    return [join $kept \n]
}

# Builds a deck from a case circuit, its parameters and the bench's own lines, runs it in a
# folder of its own, and returns all that ngspice printed.
proc simulate {bench run params sources} {
    set folder [file join $::scratch $bench-$run]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\n"

    set text "* $bench known answer: $run\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    append text [read_text [file join $::here cases decks $bench.spice]] \n
    append text [bench_lines $bench $sources] \n .end \n
    write [file join $folder deck.spice] $text

    set home [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.spice 2>@1} output options]
    cd $home
    # A failed meas or let leaves ngspice's exit code at 0, so only a crash or a missing
    # ngspice lands here; the former is returned for the tests to read, the latter is an error.
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    write [file join $folder run.log] $output
    return $output
}

# Echoed figures; one printed without a finite number is left out, one printed twice is an error.
proc figures {output} {
    set found {}
    set seen {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z_]+) = (.*)$} $line -> name value]} continue
        if {$name in $seen} {
            error "$name printed twice"
        }
        lappend seen $name
        if {[string is double -strict $value] && $value == $value && abs($value) < 1e300} {
            dict set found $name $value
        }
    }
    return $found
}

proc errors {output} {
    lsearch -all -inline -regexp [split $output \n] {^Error:}
}

# Each expected figure as name {value tolerance}; returns the misses, empty when all are met.
proc misses {found expected} {
    set result {}
    dict for {name target} $expected {
        lassign $target value tolerance
        if {![dict exists $found $name]} {
            lappend result "$name missing"
        } elseif {abs([dict get $found $name] - $value) > $tolerance} {
            lappend result "$name = [dict get $found $name], expected $value"
        }
    }
    return $result
}

proc shown {expected names} {
    lmap name $names {format %.2f [lindex [dict get $expected $name] 0]}
}


# CMFB
# A two-pole loop: gain*gm*rload*rgate/(rgate + rout) at DC, one pole at the outputs (f1) and one
# at the OTA output (f2), loaded by rgate at the injection point.
proc loop_case {gain f1 f2 offset {iout 70e-6}} {
    set rload 10e3
    set rout 1e3
    set rgate 10e3
    dict create gain $gain gm 1e-3 offset $offset iout $iout rload $rload rout $rout rgate $rgate \
        cload [expr {1 / (2 * $::pi * $rload * $f1)}] \
        cout [expr {($rgate + $rout) / (2 * $::pi * $rout * $rgate * $f2)}]
}

proc loop_expected {case} {
    dict with case {
        set dc [expr {$gain * $gm * $rload * $rgate / ($rgate + $rout)}]
        set f1 [expr {1 / (2 * $::pi * $rload * $cload)}]
        set f2 [expr {($rgate + $rout) / (2 * $::pi * $rout * $rgate * $cout)}]
        set error [expr {$offset * $dc / (1 + $dc) + ($iout * $rload - 0.7) / (1 + $dc)}]
    }

    # |T|^2 = 1 as a quadratic in f^2
    set a [expr {1 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1 / ($f1 * $f1) + 1 / ($f2 * $f2)}]
    set c [expr {1 - $dc * $dc}]
    set crossing [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($crossing / $f1) + atan($crossing / $f2)) * 180 / $::pi}]

    dict create loop_gain_db [list [expr {20 * log10($dc)}] 0.02] \
        ugf_mhz [list [expr {$crossing / 1e6}] [expr {$crossing / 1e6 * 0.005}]] \
        pm_deg [list $margin 0.3] \
        cm_error_mv [list [expr {$error * 1e3}] [expr {abs($error) * 1e3 * 0.002 + 1e-4}]]
}

test cmfb-loop-known {59.2 dB with poles at 100 kHz and 150 MHz, 4 mV CM offset: 80.2 MHz, 61.9 deg, 4.00 mV} -body {
    set case [loop_case 100 100e3 150e6 4e-3]
    set expected [loop_expected $case]
    set output [simulate cmfb loop_known $case {vinj iinj}]
    list [misses [figures $output] $expected] [errors $output] [shown $expected {loop_gain_db ugf_mhz pm_deg cm_error_mv}]
} -result {{} {} {59.17 80.17 61.95 4.00}}

test cmfb-loop-second {68.7 dB with poles at 50 kHz and 60 MHz, -6 mV CM offset: a lower margin, a negative error} -body {
    set case [loop_case 300 50e3 60e6 -6e-3]
    set expected [loop_expected $case]
    set output [simulate cmfb loop_second $case {vinj iinj}]
    list [misses [figures $output] $expected] [errors $output] [shown $expected {loop_gain_db ugf_mhz pm_deg cm_error_mv}]
} -result {{} {} {68.71 81.10 36.53 -6.00}}

test cmfb-guard-sign {a 40 mV CM error trips the guard whichever its sign} -body {
    set result {}
    foreach offset {40e-3 -40e-3} {
        set output [simulate cmfb guard_$offset [loop_case 100 100e3 150e6 $offset] {vinj iinj}]
        lappend result [format %.1f [dict get [figures $output] cm_error_mv]] \
            [lsearch -glob [errors $output] {Error: guard:*}]
    }
    set result
} -result {40.0 0 -40.0 0}

test cmfb-no-crossing {a -6 dB loop prints no margin or crossover, and its unregulated CM trips the guard} -body {
    set case [loop_case 0.055 100e3 150e6 0 80e-6]
    set output [simulate cmfb no_crossing $case {vinj iinj}]
    set found [figures $output]
    list [format %.2f [dict get $found loop_gain_db]] [format %.1f [dict get $found cm_error_mv]] \
        [dict exists $found pm_deg] [dict exists $found ugf_mhz] \
        [expr {[lsearch -glob [errors $output] {Error: guard:*}] >= 0}] \
        [expr {[lsearch -glob [errors $output] {Error: measure*crossing_hz*}] >= 0}]
} -result {-6.02 66.7 0 0 1 1}


# STARTUP
# The supply current settles as isettled*(1 + ifrac*exp(-t/itau)) and the common mode as
# vcm0*exp(-t/vtau), t from the end of the ramp. The check is 300 ns after it, the early current is
# the mean over the 62.5 ns before, and the settled one the mean over the last 62.5 ns of 10 us.
proc startup_case {tramp isettled ifrac vcm0} {
    dict create vdd 1.2 tramp $tramp idd_design 1e-3 isettled $isettled ifrac $ifrac itau 200e-9 \
        vcm0 $vcm0 vtau 150e-9
}

proc startup_expected {case} {
    dict with case {
        set period 62.5e-9
        set mean {{t} {
            upvar 1 ifrac ifrac itau itau period period
            expr {1 + $ifrac * $itau / $period * (exp(-($t - $period) / $itau) - exp(-$t / $itau))}
        }}
        set ratio [expr {[apply $mean 300e-9] / [apply $mean 10e-6]}]
        set error [expr {abs($vcm0 * exp(-300e-9 / $vtau)) * 1e3}]
    }
    # ngspice's avg reads this case 0.8% low: on the 20 ns grid it sums rectangles from the first
    # time points at or after from and to. find interpolates, 0.2% high on the exponential.
    set bias [expr {100 * abs($ratio - 1)}]
    dict create bias_err_pct [list $bias [expr {$bias * 0.02}]] vcm_err_mv [list $error [expr {$error * 0.01}]]
}

test startup-known {10% over with 200 ns and 40 mV of CM with 150 ns, after a 100 ns ramp: 2.62% and 5.41 mV} -body {
    set case [startup_case 100e-9 1.1e-3 0.1 40e-3]
    set expected [startup_expected $case]
    set output [simulate startup known $case vdd]
    list [misses [figures $output] $expected] [errors $output] [shown $expected {bias_err_pct vcm_err_mv}]
} -result {{} {} {2.62 5.41}}

test startup-signs {the same errors from below, after a 1 us ramp, read the same} -body {
    set case [startup_case 1e-6 0.9e-3 -0.1 -40e-3]
    set expected [startup_expected $case]
    set output [simulate startup signs $case vdd]
    list [misses [figures $output] $expected] [errors $output] [shown $expected {bias_err_pct vcm_err_mv}]
} -result {{} {} {2.62 5.41}}

test startup-guard {a settled current 30% over or under idd_design trips the guard} -body {
    set result {}
    foreach scale {1.3 0.7} {
        set output [simulate startup guard_$scale [startup_case 100e-9 [expr {$scale * 1e-3}] 0.1 40e-3] vdd]
        lappend result [lsearch -glob [errors $output] {Error: guard:*}]
    }
    set result
} -result {0 0}


# STRONGARM
# A behavioural latch behind a 0.8 input divider: for u = 1 mV above or below vos at the pins, Q
# is set tpos*ln(1 + 1/(gain*u)) + tq*ln(2) after the falling CLK edge, or cleared likewise with
# tneg. Kickback is Q through a high-pass of ktau and CLK through one of 1 ns, into INP or INN.
proc latch_case {args} {
    dict merge [dict create vdd 1.2 vos 1.5e-3 gain 2.5 tpos 0.2e-9 tneg 0.12e-9 tq 0.1e-9 kickp 1 kickn 0 \
        ktau 10e-9 flips 1 sense 1 qrest 0 clear_reset 0 clear_idle 0 \
        ireset 20e-6 ieval 60e-6 ileak 3e-9] $args
}

# Kickback at t from the CLK crossing, with the case circuit's values: CLK falls over 1 ns centred
# on the crossing, and Q starts rising at rise.
proc kickback {case rise t} {
    dict with case {
        set kick 0.0
        set start [expr {$t + 0.5e-9}]
        if {$start > 0} {
            set step [expr {-0.2e-15 / 1.0002e-12 * $vdd * (1 - exp(-min($start, 1e-9) / 1e-9))}]
            set kick [expr {$step * exp(-max($start - 1e-9, 0) / 1e-9)}]
        }
        set s [expr {$t - $rise}]
        if {$s > 0} {
            set a [expr {1e-15 / 4.001e-12}]
            set kick [expr {$kick + $a * $vdd * $ktau / ($ktau - $tq) * (exp(-$s / $ktau) - exp(-$s / $tq))}]
        }
    }
    return $kick
}

proc latch_expected {case} {
    set regeneration [expr {log(1 + 1 / ([dict get $case gain] * 1e-3))}]
    set rise [expr {[dict get $case tpos] * $regeneration}]

    # The deck's windows from the edge: its largest deviation up to 10 ns, and from 10 to 30 ns.
    set peak 0.0
    set late 0.0
    for {set i 0} {$i <= 30000} {incr i} {
        set deviation [expr {abs([kickback $case $rise [expr {$i * 1e-12}]])}]
        if {$i <= 10000} {
            set peak [expr {max($peak, $deviation)}]
        }
        if {$i >= 10000} {
            set late [expr {max($late, $deviation)}]
        }
    }

    dict with case {
        set active [expr {(($ireset + $ieval) / 2 + $ileak) * 1e6}]
        set delay [expr {$tq * log(2)}]
        dict create vos_mv [list [expr {$vos * 1e3}] 0.01] \
            decide_ns [list [expr {($rise + $delay) * 1e9}] 0.02] \
            decide_neg_ns [list [expr {($tneg * $regeneration + $delay) * 1e9}] 0.02] \
            kick_peak_mv [list [expr {$peak * 1e3}] [expr {$peak * 1e3 * 0.02}]] \
            kick_mv [list [expr {$late * 1e3}] [expr {$late * 1e3 * 0.02}]] \
            idd_on_ua [list $active [expr {$active * 0.001}]] \
            idd_off_na [list [expr {$ileak * 1e9}] [expr {$ileak * 1e9 * 0.01}]] \
            q_neg {0 0}
    }
}

set latch_sources {VDD VIDD VDP VDN VCLK VEN}

set latch_figures {vos_mv decide_ns decide_neg_ns kick_mv kick_peak_mv idd_on_ua idd_off_na}

test strongarm-known {+1.5 mV offset, 1.27 ns rising and 0.79 ns falling, kickback on INP} -body {
    set case [latch_case]
    set expected [latch_expected $case]
    set output [simulate strongarm known $case $latch_sources]
    list [misses [figures $output] $expected] [errors $output] [shown $expected $latch_figures]
} -result {{} {} {1.50 1.27 0.79 0.13 0.25 40.00 3.00}}

test strongarm-swapped {-2.5 mV offset, 0.79 ns rising and 1.27 ns falling, kickback on INN, other currents} -body {
    set case [latch_case vos -2.5e-3 tpos 0.12e-9 tneg 0.2e-9 kickp 0 kickn 1 ireset 5e-6 ieval 85e-6 ileak 40e-9]
    set expected [latch_expected $case]
    set output [simulate strongarm swapped $case $latch_sources]
    list [misses [figures $output] $expected] [errors $output] [shown $expected $latch_figures]
} -result {{} {} {-2.50 0.79 1.27 0.12 0.23 45.04 40.00}}

# The deck's own guard lines, sorted
proc guards {output} {
    lsort [lsearch -all -inline -glob [errors $output] {Error: Q *}]
}

test strongarm-never-flips {a comparator stuck low trips the +20 mV, hold and preset guards} -body {
    guards [simulate strongarm stuck_low [latch_case flips 0] $latch_sources]
} -result {{Error: Q low with the input at +20 mV} {Error: Q not held with EN low} {Error: Q not high for +1 mV through the next reset} {Error: Q not preset high before the negative decision}}

test strongarm-stuck-high {a comparator stuck high trips the -20 mV, hold and preset guards, and reads q_neg 1} -body {
    set output [simulate strongarm stuck_high [latch_case flips 0 qrest 1.2] $latch_sources]
    list [guards $output] [dict get [figures $output] q_neg]
} -result {{{Error: Q high with the input at -20 mV} {Error: Q not low for -1 mV through the next reset} {Error: Q not preset low before the positive decision}} 1}

test strongarm-inverted {a comparator of the wrong sense trips the same guards as one stuck high} -body {
    guards [simulate strongarm inverted [latch_case sense -1] $latch_sources]
} -result {{Error: Q high with the input at -20 mV} {Error: Q not low for -1 mV through the next reset} {Error: Q not preset low before the positive decision}}

test strongarm-no-hold {Q cleared during reset trips the hold guards} -body {
    guards [simulate strongarm no_hold [latch_case clear_reset 1] $latch_sources]
} -result {{Error: Q not held with EN low} {Error: Q not high for +1 mV through the next reset} {Error: Q not preset high before the negative decision}}

test strongarm-idle-clears {Q cleared by EN low trips only the EN guard} -body {
    errors [simulate strongarm idle_clears [latch_case clear_idle 1] $latch_sources]
} -result {{Error: Q not held with EN low}}

cleanupTests
