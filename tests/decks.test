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
# The common mode settles as vcm0*exp(-t/vtau) from the end of the ramp. Each bias probe's current
# and VCMREF are short by their error (enb, epb, enc, erf, elo, evcm) at the check, 300 ns after
# the ramp, and settle as exp(-t/btau) from there; their settled values are inb to ilo. The supply current settles as
# isettled*(1 + ifrac*exp(-t/itau)) and only feeds the guard.
proc startup_case {tramp vcm0 args} {
    dict merge [dict create vdd 1.2 tramp $tramp idd_design 1e-3 isettled 1e-3 ifrac 0.1 itau 200e-9 \
        vcm0 $vcm0 vtau 150e-9 btau 200e-9 \
        design_vprobenb 30e-6 design_vprobepb 4.7e-6 design_vprobenc 5.6e-6 design_vproberf 36e-6 \
        design_vprobelo 24e-6 inb 30e-6 ipb 4.7e-6 inc 5.6e-6 irf 36e-6 ilo 24e-6 \
        vcmref_ratio [expr {7.0 / 12}] enb 0 epb 0 enc 0 erf 0 elo 0 evcm 0] $args
}

proc startup_expected {case} {
    dict with case {
        set bias [expr {100 * max(abs($enb), abs($epb), abs($enc), abs($erf), abs($elo), abs($evcm))}]
        set error [expr {abs($vcm0 * exp(-300e-9 / $vtau)) * 1e3}]
    }
    # find interpolates on the 20 ns grid, 0.2% high on the exponentials.
    dict create bias_err_pct [list $bias [expr {$bias * 0.005 + 0.002}]] \
        vcm_err_mv [list $error [expr {$error * 0.01 + 1e-6}]]
}

proc startup_run {run case} {
    set expected [startup_expected $case]
    set output [simulate startup $run $case vdd]
    list [misses [figures $output] $expected] [errors $output] [shown $expected {bias_err_pct vcm_err_mv}]
}

test startup-known {PB 10% short and 40 mV of CM with 150 ns, after a 100 ns ramp: 10% and 5.41 mV} -body {
    startup_run known [startup_case 100e-9 40e-3 epb 0.1]
} -result {{} {} {10.00 5.41}}

test startup-signs {PB 10% over and the CM from below, after a 1 us ramp, read the same} -body {
    startup_run signs [startup_case 1e-6 -40e-3 epb -0.1]
} -result {{} {} {10.00 5.41}}

test startup-settled {every output settled at the check reads zero} -body {
    startup_run settled [startup_case 100e-9 0]
} -result {{} {} {0.00 0.00}}

test startup-each {each bias output alone 10% short reads 10%} -body {
    set result {}
    foreach output {enb epb enc erf elo evcm} {
        set found [figures [simulate startup each_$output [startup_case 100e-9 0 $output 0.1] vdd]]
        lappend result [format %.1f [dict get $found bias_err_pct]]
    }
    set result
} -result {10.0 10.0 10.0 10.0 10.0 10.0}

test startup-worst {the worst of two unequal errors is read, in either order} -body {
    set result {}
    foreach {first second} {enb evcm evcm enb epb elo elo epb} {
        foreach {short over} {0.1 -0.04 0.04 -0.1} {
            set case [startup_case 100e-9 0 $first $short $second $over]
            lappend result [format %.1f [dict get [figures [simulate startup worst_${first}_$short $case vdd]] bias_err_pct]]
        }
    }
    set result
} -result {10.0 10.0 10.0 10.0 10.0 10.0 10.0 10.0}

test startup-guard {a settled current 30% over or under idd_design trips the guard} -body {
    set result {}
    foreach scale {1.3 0.7} {
        set output [simulate startup guard_$scale [startup_case 100e-9 40e-3 isettled [expr {$scale * 1e-3}]] vdd]
        lappend result [lsearch -glob [errors $output] {Error: guard:*}]
    }
    set result
} -result {0 0}

test startup-dead-probe {a bias probe or VCMREF settling at a third of its design value trips the guard} -body {
    set result {}
    foreach current {inb ipb inc irf ilo} {
        set case [startup_case 100e-9 0]
        dict set case $current [expr {[dict get $case $current] / 3}]
        lappend result [llength [lsearch -all -glob [errors [simulate startup dead_$current $case vdd]] {Error: guard:*}]]
    }
    lappend result [llength [lsearch -all -glob [errors [simulate startup dead_vcmref [startup_case 100e-9 0 vcmref_ratio [expr {7.0 / 36}]] vdd]] {Error: guard:*VCMREF*}]]
} -result {1 1 1 1 1 1}


# STRONGARM
# A behavioural latch behind a 0.8 input divider: for u = 1 mV above or below vos at the pins, Q
# is set tpos*ln(1 + 1/(gain*u)) + tq*ln(2) after the falling CLK edge, or cleared likewise with
# tneg. Kickback goes into INP or INN: Q through a high-pass of ktau and CLK through one of 1 ns
# (scaled by kickhp), kpos or kneg held from a positive or negative decision until the next one,
# times wfirst for a run's first decision and wsecond for its second, and klate while CLK is low.
proc latch_case {args} {
    dict merge [dict create vdd 1.2 vos 1.5e-3 gain 2.5 tpos 0.2e-9 tneg 0.12e-9 tq 0.1e-9 kickp 1 kickn 0 \
        ktau 10e-9 kickhp 1 kpos 0 kneg 0 wfirst 1 wsecond 1 klate 0 flips 1 sense 1 qrest 0 clear_reset 0 qsag 0 \
        clear_idle 0 ireset 20e-6 ieval 60e-6 ileak 3e-9] $args
}

# The high-pass kickback at time t of one run, from its edges as {kind time sign} triples: a CLK
# edge is a 1 ns ramp centred on its crossing, a Q edge starts at its time and settles with tq.
proc kickback {case edges t} {
    set kick 0.0
    dict with case {
        foreach {kind start sign} $edges {
            set s [expr {$t - $start}]
            if {$kind eq "clk"} {
                set s [expr {$s + 0.5e-9}]
                if {$s > 0} {
                    set step [expr {$sign * 0.2e-15 / 1.0002e-12 * $vdd * (1 - exp(-min($s, 1e-9) / 1e-9))}]
                    set kick [expr {$kick + $step * exp(-max($s - 1e-9, 0) / 1e-9)}]
                }
            } elseif {$s > 0} {
                set a [expr {1e-15 / 4.001e-12}]
                set kick [expr {$kick + $sign * $a * $vdd * $ktau / ($ktau - $tq) * (exp(-$s / $ktau) - exp(-$s / $tq))}]
            }
        }
        set kick [expr {$kickhp * $kick}]
    }
    return $kick
}

proc latch_expected {case} {
    set regeneration [expr {log(1 + 1 / ([dict get $case gain] * 1e-3))}]
    dict with case {
        set rise [expr {$tpos * $regeneration}]
        set fall [expr {$tneg * $regeneration}]
    }

    # CLK falls through its crossing at 15.5, 78 and 140.5 ns and rises 31.25 ns after each. The
    # positive run decides low (Q already low), then high; the negative run high, then low.
    set clock {}
    foreach fall_at {15.5e-9 78e-9 140.5e-9} {
        lappend clock clk $fall_at -1 clk [expr {$fall_at + 31.25e-9}] 1
    }
    set runs [list [list {*}$clock q [expr {78e-9 + $rise}] 1] \
        [list {*}$clock q [expr {15.5e-9 + $rise}] 1 q [expr {78e-9 + $fall}] -1]]
    dict with case {
        set held [list [list [expr {$kneg * $wfirst}] [expr {$kpos * $wsecond}]] \
            [list [expr {$kpos * $wfirst}] [expr {$kneg * $wsecond}]]]
    }

    # The deck's figures: every decision's kick 0.5 ns before the next falling edge, and the
    # swing from 78 ns to that instant at 140 ns from the level at 77.5 ns.
    set kick 0.0
    set peak 0.0
    foreach edges $runs levels $held {
        foreach t {77.5e-9 140e-9} level $levels {
            set kick [expr {max($kick, abs([kickback $case $edges $t] + $level))}]
        }
        set base [kickback $case $edges 77.5e-9]
        for {set i 0} {$i <= 6200} {incr i} {
            set t [expr {78e-9 + $i * 1e-11}]
            set peak [expr {max($peak, abs([kickback $case $edges $t] - $base))}]
        }
    }

    dict with case {
        set active [expr {(($ireset + $ieval) / 2 + $ileak) * 1e6}]
        set delay [expr {$tq * log(2)}]
        dict create vos_mv [list [expr {$vos * 1e3}] 0.01] \
            decide_ns [list [expr {($rise + $delay) * 1e9}] 0.02] \
            decide_neg_ns [list [expr {($fall + $delay) * 1e9}] 0.02] \
            kick_peak_mv [list [expr {$peak * 1e3}] [expr {$peak * 1e3 * 0.02}]] \
            kick_mv [list [expr {$kick * 1e3}] [expr {$kick * 1e3 * 0.02 + 0.002}]] \
            idd_on_ua [list $active [expr {$active * 0.001}]] \
            idd_off_na [list [expr {$ileak * 1e9}] [expr {$ileak * 1e9 * 0.01}]] \
            q_neg {0 0}
    }
}

set latch_sources {VDD VIDD VDP VDN VCLK VEN}

set latch_figures {vos_mv decide_ns decide_neg_ns kick_mv kick_peak_mv idd_on_ua idd_off_na}

proc latch_run {run case} {
    set expected [latch_expected $case]
    set output [simulate strongarm $run $case $::latch_sources]
    list [misses [figures $output] $expected] [errors $output] [shown $expected $::latch_figures]
}

test strongarm-known {+1.5 mV offset, 1.27 ns rising and 0.79 ns falling, kickback on INP} -body {
    latch_run known [latch_case]
} -result {{} {} {1.50 1.27 0.79 0.00 0.37 40.00 3.00}}

test strongarm-swapped {-2.5 mV offset, 0.79 ns rising and 1.27 ns falling, kickback on INN, other currents} -body {
    latch_run swapped [latch_case vos -2.5e-3 tpos 0.12e-9 tneg 0.2e-9 kickp 0 kickn 1 ireset 5e-6 ieval 85e-6 ileak 40e-9]
} -result {{} {} {-2.50 0.79 1.27 0.00 0.34 45.04 40.00}}

test strongarm-slow-kick {a kickback of 100 ns still on the inputs at the next decision is read} -body {
    latch_run slow_kick [latch_case ktau 100e-9]
} -result {{} {} {1.50 1.27 0.79 0.16 0.38 40.00 3.00}}

# KICKBACK AT THE NEXT DECISION
# Four decisions are judged: low then high in the positive run, high then low in the negative one.
# Each case leaves 2 mV after one of them and at most 0.5 mV after the others.
test strongarm-kick-held {2 mV held to the next decision reads over the 1 mV limit, whichever decision and pin leave it} -body {
    set result {}
    foreach {kpos kneg wfirst wsecond kickp kickn} {
        0.5e-3 2e-3 1 0.25 1 0
        2e-3 0.5e-3 0.25 1 1 0
        2e-3 0.5e-3 1 0.25 0 1
        0.5e-3 2e-3 0.25 1 0 1
    } {
        set case [latch_case kickhp 0 kpos $kpos kneg $kneg wfirst $wfirst wsecond $wsecond kickp $kickp kickn $kickn]
        set output [simulate strongarm held_${kpos}_$wfirst $case $latch_sources]
        lappend result [misses [figures $output] [dict filter [latch_expected $case] key kick_mv]] \
            [format %.3f [dict get [figures $output] kick_mv]]
    }
    set result
} -result {{} 2.000 {} 2.000 {} 2.000 {} 2.000}

test strongarm-kick-zero {no kickback reads zero} -body {
    set found [figures [simulate strongarm no_kick [latch_case kickhp 0] $latch_sources]]
    list [expr {abs([dict get $found kick_mv]) < 1e-3}] [expr {abs([dict get $found kick_peak_mv]) < 1e-3}]
} -result {1 1}

test strongarm-kick-late {4 mV while CLK is low is in the peak but not in the kick at the decision} -body {
    set found [figures [simulate strongarm late_kick [latch_case kickhp 0 klate 4e-3] $latch_sources]]
    list [expr {abs([dict get $found kick_mv]) < 1e-3}] [format %.2f [dict get $found kick_peak_mv]]
} -result {1 4.00}

# OFFSET BRACKET
test strongarm-wide-offset {-30 and +45 mV of offset widen the bracket past 20 mV on either side} -body {
    set result {}
    foreach vos {-30e-3 45e-3} {
        set case [latch_case vos $vos]
        set expected [latch_expected $case]
        set output [simulate strongarm wide_$vos $case $latch_sources]
        lappend result [misses [figures $output] [dict filter $expected key vos_mv decide_ns decide_neg_ns]] [errors $output]
    }
    set result
} -result {{} {} {} {}}

# GUARDS
# The deck's own guard lines, sorted
proc guards {output} {
    lsort [lsearch -all -inline -glob [errors $output] {Error: Q *}]
}

test strongarm-never-flips {a comparator stuck low trips the +320 mV, hold and preset guards} -body {
    guards [simulate strongarm stuck_low [latch_case flips 0] $latch_sources]
} -result {{Error: Q low with the input at +320 mV} {Error: Q not held with EN low} {Error: Q not high for +1 mV through the next reset} {Error: Q not preset high before the negative decision}}

test strongarm-stuck-high {a comparator stuck high trips the -320 mV, hold and preset guards, and reads q_neg 1} -body {
    set output [simulate strongarm stuck_high [latch_case flips 0 qrest 1.2] $latch_sources]
    list [guards $output] [dict get [figures $output] q_neg]
} -result {{{Error: Q high with the input at -320 mV} {Error: Q not low for -1 mV through the next reset} {Error: Q not preset low before the positive decision}} 1}

test strongarm-inverted {a comparator of the wrong sense trips the same guards as one stuck high} -body {
    guards [simulate strongarm inverted [latch_case sense -1] $latch_sources]
} -result {{Error: Q high with the input at -320 mV} {Error: Q not low for -1 mV through the next reset} {Error: Q not preset low before the positive decision}}

test strongarm-no-hold {Q cleared during reset trips the hold guards} -body {
    guards [simulate strongarm no_hold [latch_case clear_reset 1] $latch_sources]
} -result {{Error: Q not held with EN low} {Error: Q not high for +1 mV through the next reset} {Error: Q not preset high before the negative decision}}

# Q pulled during reset to a third or two thirds of the supply: each guard must judge against half
# the supply, so a threshold moved to either rail is caught.
test strongarm-sag-low {Q sagging to 0.4 V during reset trips the high-level guards only} -body {
    guards [simulate strongarm sag_low [latch_case clear_reset 1 qsag 0.4] $latch_sources]
} -result {{Error: Q not held with EN low} {Error: Q not high for +1 mV through the next reset} {Error: Q not preset high before the negative decision}}

test strongarm-sag-high {Q pulled to 0.8 V during reset trips the low-level guards only} -body {
    guards [simulate strongarm sag_high [latch_case clear_reset 1 qsag 0.8] $latch_sources]
} -result {{Error: Q not low for -1 mV through the next reset} {Error: Q not preset low before the positive decision}}

test strongarm-idle-clears {Q cleared by EN low trips only the EN guard} -body {
    errors [simulate strongarm idle_clears [latch_case clear_idle 1] $latch_sources]
} -result {{Error: Q not held with EN low}}


# PORTS
# The deck's currents and the post script's phasors on parallel R and C at each pin, with a tenth
# of the LO in series with the RF pins' loads.
proc ports_case {args} {
    dict merge [dict create flo 2.4e9 frf 2.408e9 arf 2.5e-3 rrf 200 crf 600e-15 rlo 100 clo 1e-12] $args
}

proc ports_run {run case} {
    set output [simulate ports $run $case {}]
    set code [catch {exec env SIGNOFF_DIR=[file join $::scratch ports-$run] \
        tclsh [file join $::root tb post ports.tcl]} printed]
    if {$code} {
        error $printed
    }
    list [errors $output] [figures $printed]
}

# Each figure within 1 % of its value (ngspice's integration reads the capacitors 0.3 % high at
# 42 steps a period); returns the misses.
proc ports_misses {found expected} {
    misses $found [dict map {name value} $expected {list $value [expr {abs($value) * 0.01}]}]
}

test ports-known {200 ohm and 600 fF at each RF pin read 400 ohm and 300 fF; 100 ohm and 1 pF at each LO pin, 200 ohm and 500 fF} -body {
    lassign [ports_run known [ports_case]] errors found
    list $errors [ports_misses $found {rf_rp_ohm 400 rf_cp_ff 300 lo_rp_ohm 200 lo_cp_ff 500}]
} -result {{} {}}

test ports-second {50 ohm and 2 pF at each RF pin read 100 ohm and 1 pF; 300 ohm and 200 fF at each LO pin, 600 ohm and 100 fF} -body {
    lassign [ports_run second [ports_case rrf 50 crf 2e-12 rlo 300 clo 200e-15]] errors found
    list $errors [ports_misses $found {rf_rp_ohm 100 rf_cp_ff 1000 lo_rp_ohm 600 lo_cp_ff 100}]
} -result {{} {}}

# SUPPLY
# The pair's return current through the bench's vtail: itail with ideal supplies, itail*(1 + shift)
# with the wiring in, against a design value of 1.8 mA.
proc supply_case {itail shift} {
    dict create wiring 0 r_tail_vss 0.141 tail_design 1.8e-3 itail $itail shift $shift
}

proc supply_run {run itail shift} {
    set output [simulate supply $run [supply_case $itail $shift] {vtail rtailvss}]
    set found [figures $output]
    set shown {}
    foreach name {tail_ideal_ma tail_wired_ma tail_err_pct} {
        if {[dict exists $found $name]} {
            lappend shown [format %.3f [dict get $found $name]]
        } else {
            lappend shown "$name missing"
        }
    }
    list $shown [errors $output]
}

test supply-known {a wired current 2 % under the ideal 1.8 mA reads 1.764 mA and -2.0 %} -body {
    supply_run known 1.8e-3 -0.02
} -result {{1.800 1.764 -2.000} {}}

test supply-higher {a wired current 1.5 % over the ideal reads +1.5 %} -body {
    supply_run higher 1.8e-3 0.015
} -result {{1.800 1.827 1.500} {}}

test supply-unchanged {wiring that leaves the current alone reads zero} -body {
    supply_run unchanged 1.75e-3 0
} -result {{1.750 1.750 0.000} {}}

test supply-guard {an ideal current under half or over twice the design value trips the guard} -body {
    set result {}
    foreach itail {0.85e-3 3.7e-3} {
        set output [simulate supply guard_$itail [supply_case $itail 0] {vtail rtailvss}]
        lappend result [lsearch -glob [errors $output] {Error: guard:*}]
    }
    set result
} -result {0 0}

test supply-dead {a pair that draws nothing trips the guard and prints no error figure} -body {
    set output [simulate supply dead [supply_case 0 0] {vtail rtailvss}]
    list [expr {[lsearch -glob [errors $output] {Error: guard:*}] >= 0}] [dict exists [figures $output] tail_err_pct]
} -result {1 0}

cleanupTests
