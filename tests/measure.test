package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tb post conv.tcl]

# Writes a wrdata-like file of the named columns, each a lambda of t, sampled every step.
proc synthetic {path step stop columns} {
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set row [list $t]
        foreach lambda [dict values $columns] {
            lappend row [apply $lambda $t]
        }
        puts $handle $row
    }
    close $handle
}

set scratch [makeDirectory measure_scratch]
set pi [expr {acos(-1)}]

# TONES
test amplitude-if {a 12 mV IF tone under a 2.4 GHz ripple reads 12 mV} -body {
    set path [file join $scratch tone.dat]
    synthetic $path 10e-12 300e-9 [list vod "{t} {expr {0.012*sin(2*$pi*8e6*\$t+0.3) + 0.05*cos(2*$pi*4.8e9*\$t) + 0.002}}"]
    set data [measure::read $path]
    set value [measure::amplitude [measure::column $data time] [measure::column $data vod] 8e6 175e-9 300e-9]
    expr {abs($value - 0.012) < 0.012 * 0.005}
} -result 1

test gain-known {output 3 mV at IF over 1 mV at RF is 9.54 dB, not its inverse} -body {
    set path [file join $scratch gain.dat]
    synthetic $path 5e-12 300e-9 [list vod "{t} {expr {0.003*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}"]
    set value [gain_db [measure::read $path] 2.4e9 8e6 175e-9 300e-9]
    expr {abs($value - 9.5424) < 0.05}
} -result 1

test mean-window {the mean takes only the window} -body {
    set path [file join $scratch step.dat]
    synthetic $path 1e-9 300e-9 [list idd "{t} {expr {\$t < 150e-9 ? 5e-3 : 1.5e-3}}"]
    set data [measure::read $path]
    format %.4g [measure::mean [measure::column $data time] [measure::column $data idd] 175e-9 300e-9]
} -result 0.0015

# EDGES
test rising-order {rising edges come in time order, falling ones are not taken} -body {
    set path [file join $scratch clock.dat]
    synthetic $path 1e-9 200e-9 [list clk "{t} {expr {0.6 + 0.6*sin(2*$pi*\$t/62.5e-9)}}"]
    set data [measure::read $path]
    set edges [measure::rising [measure::column $data time] [measure::column $data clk] 0.6 10e-9]
    lmap edge $edges {format %.1f [expr {$edge * 1e9}]}
} -result {62.5 125.0 187.5}

# FLAT PICKS A MAGNITUDE
test flat-magnitude {the gain change is the same whichever code has the larger gain} -body {
    set path0 [file join $scratch low.dat]
    set path1 [file join $scratch high.dat]
    synthetic $path0 5e-12 300e-9 [list vod "{t} {expr {0.0030*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}"]
    synthetic $path1 5e-12 300e-9 [list vod "{t} {expr {0.0036*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}"]
    set results {}
    foreach {first second} [list $path0 $path1 $path1 $path0] {
        file copy -force $first [file join $scratch code0.dat]
        file copy -force $second [file join $scratch code63.dat]
        set out [exec env SIGNOFF_DIR=$scratch tclsh [file join $here .. tb post flat.tcl]]
        regexp {dgain_db = (\S+)} $out -> value
        lappend results [format %.3f $value]
    }
    set results
} -result {1.584 1.584}

# BAD INPUT
test missing-file {a missing data file is an error} -body {
    measure::read [file join $scratch nothing.dat]
} -returnCodes error -match glob -result {no data file*}

test garbled-number {a garbled number is an error} -body {
    measure::read [file join $here cases garbled.dat]
} -returnCodes error -match glob -result {*not a finite number}

test short-row {a row with a missing field is an error} -body {
    measure::read [file join $here cases short_row.dat]
} -returnCodes error -match glob -result {*3 fields where the header has 4}

test window-outside {a window beyond the run is an error, not a zero} -body {
    set data [measure::read [file join $scratch step.dat]]
    measure::mean [measure::column $data time] [measure::column $data idd] 175e-9 400e-9
} -returnCodes error -match glob -result {*outside the run*}

test post-fails {the conv post script prints an Error line and exits 1 without its data} -body {
    set code [catch {exec env SIGNOFF_DIR=$scratch/none tclsh [file join $here .. tb post conv.tcl]} out]
    list $code [string match "Error:*" $out]
} -result {1 1}


# TOP: CALIBRATION CYCLES, SIGNED ERRORS, CODE
source [file join $here .. tb post top.tcl]

# A SAR run: clock edges every 62.5 ns from 0, RSTN at 350 ns, DONE raised done_edge edges later.
proc sar_record {path done_edges offset cm_error code} {
    set bits [lmap k {5 4 3 2 1 0} {expr {($code >> $k) & 1}}]
    set columns [list \
        vod "{t} {expr {$offset + 0.01*sin(2*acos(-1)*8e6*\$t)}}" \
        vid "{t} {expr {0.005*sin(2*acos(-1)*2.408e9*\$t)}}" \
        vcm "{t} {expr {0.7 + $cm_error}}" \
        vcmref "{t} {expr {0.7}}" \
        clk "{t} {expr {fmod(\$t + 1e-12, 62.5e-9) < 31.25e-9 ? 1.2 : 0.0}}" \
        rstn "{t} {expr {\$t > 350e-9 ? 1.2 : 0.0}}" \
        done "{t} {expr {\$t > 375e-9 + ($done_edges - 1) * 62.5e-9 + 0.2e-9 ? 1.2 : 0.0}}"]
    foreach name {d5 d4 d3 d2 d1 d0} bit $bits {
        lappend columns $name "{t} {expr {1.2 * $bit}}"
    }
    synthetic $path 5e-12 1000e-9 $columns
}

test top-known {seven edges, -40 mV of offset, 50 mV low common mode, code 9, 6 dB} -body {
    set path [file join $scratch top.dat]
    sar_record $path 7 -0.040 -0.050 9
    set figures [top_figures [measure::read $path] 1.2 2.4e9 8e6 50e-9]
    lmap value [dict values $figures] {format %.3g $value}
} -result {40 7 6.02 50 9}

test top-cycles {DONE one edge later reads one cycle more} -body {
    set path [file join $scratch top8.dat]
    sar_record $path 8 0.001 0.0 41
    dict get [top_figures [measure::read $path] 1.2 2.4e9 8e6 50e-9] cal_cycles
} -result 8

test top-no-done {a run whose DONE never rises is an error} -body {
    set path [file join $scratch top_none.dat]
    sar_record $path 100 0.0 0.0 32
    top_figures [measure::read $path] 1.2 2.4e9 8e6 50e-9
} -returnCodes error -result {DONE never rose after RSTN}


# NOISE FIGURE
source [file join $here .. tb post nf.tcl]

test nf-known {a noiseless circuit at 290 K reads 0 dB frozen and 0.91 dB switched} -body {
    set inoise [expr {sqrt(4 * 1.380649e-23 * 290.0 * 100.0)}]
    lmap value [dict values [noise_figures $inoise 16.85]] {format %.2f $value}
} -result {0.00 0.91}

test nf-double {twice the noise power of the source reads 3.01 dB frozen} -body {
    set inoise [expr {sqrt(2 * 4 * 1.380649e-23 * 290.0 * 100.0)}]
    format %.2f [dict get [noise_figures $inoise 16.85] nf_frozen_db]
} -result 3.01

test nf-impossible {noise below the source's own is an error} -body {
    noise_figures 1e-10 27
} -returnCodes error -match glob -result {*below the source's own}

# IIP3
source [file join $here .. tb post iip3.tcl]

test iip3-power {44.7 mV a side from 100 ohm differential is -20 dBm available} -body {
    format %.2f [available_dbm 44.7e-3]
} -result -20.00

test iip3-known {IM3 40 dB under the fundamental at -20 dBm in gives +0 dBm, not -40} -body {
    set path [file join $scratch iip3.dat]
    synthetic $path 20e-12 300e-9 [list vod "{t} {expr {0.1*sin(2*acos(-1)*20e6*\$t) + 0.001*sin(2*acos(-1)*10e6*\$t) + 0.1*sin(2*acos(-1)*30e6*\$t)}}"]
    set data [measure::read $path]
    set value [iip3_dbm [measure::column $data time] [measure::column $data vod] 44.7e-3 200e-9 300e-9]
    expr {abs($value) < 0.05}
} -result 1

cleanupTests
