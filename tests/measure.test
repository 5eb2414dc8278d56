package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tb post conv.tcl]
source [file join $here .. tb post flat.tcl]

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
    synthetic $path0 5e-12 300e-9 [list vod "{t} {expr {0.0030*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}" ct_room "{t} {expr {0.25}}"]
    synthetic $path1 5e-12 300e-9 [list vod "{t} {expr {0.0036*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}" ct_room "{t} {expr {0.5}}"]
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

test flat-ct-room {CT's headroom is read at code 0, whichever file holds the larger value} -body {
    set results {}
    foreach {first second} [list $path0 $path1 $path1 $path0] {
        file copy -force $first [file join $scratch code0.dat]
        file copy -force $second [file join $scratch code63.dat]
        set out [exec env SIGNOFF_DIR=$scratch tclsh [file join $here .. tb post flat.tcl]]
        regexp {ct_room_v = (\S+)} $out -> value
        lappend results [format %.3f $value]
    }
    set results
} -result {0.250 0.500}

test flat-ct-room-missing {code 0 without CT's headroom is an error} -body {
    set path [file join $scratch code0.dat]
    synthetic $path 5e-12 300e-9 [list vod "{t} {expr {0.0030*cos(2*$pi*8e6*\$t)}}" vid "{t} {expr {0.001*sin(2*$pi*2.408e9*\$t)}}"]
    ct_room_v [measure::read $path] 175e-9 300e-9
} -returnCodes error -match glob -result {no vector ct_room*}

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


# TRACK: SETTLE TIME, END RESIDUAL, MOVES, SHIFTS, IF GAIN
source [file join $here .. tb post track.tcl]

# A tracking run: clock edges every 62.5 ns from 0, RSTN at 157.5 ns, DONE at 562.7 ns, the
# leakage gate high until 62.5 ns and again from 570 ns. moves is a list of times and codes after
# the step, each 0.3 ns after a rising edge. The offset is -2 mV before the step and start_mv after
# it, and each code above 39 adds 3.5 mV. The tone is 12 mV at 8.3 MHz out of 5 mV at 2.4083 GHz, 7.604 dB, at a
# phase where the code's moves read 0.4 dB low in a plain correlation over seven tone periods.
proc track_code {t} {
    set code 39
    foreach {time next} $::track_moves {
        if {$t >= $time} {
            set code $next
        }
    }
    return $code
}

proc track_shift {t} {
    foreach time $::track_shifts {
        if {$t >= $time && $t < $time + 62.5e-9} {
            return 1.2
        }
    }
    return 0.0
}

proc track_record {path stop start_mv moves {shifts {}} {sign 1}} {
    set ::track_moves $moves
    set ::track_shifts $shifts
    set offset "(\$t < 570e-9 ? -0.002 : ($start_mv + 3.5 * (\[track_code \$t\] - 39)) * 1e-3)"
    set columns [list \
        vod "{t} {expr {$sign * $offset + 0.012 * sin(2 * acos(-1) * 8.3e6 * \$t + 2.3) + 0.001 * cos(2 * acos(-1) * 4.8e9 * \$t)}}" \
        vid "{t} {expr {0.005 * sin(2 * acos(-1) * 2.4083e9 * \$t) + 0.02 * sin(2 * acos(-1) * 2.4e9 * \$t)}}" \
        clk "{t} {expr {fmod(\$t + 1e-12, 62.5e-9) < 31.25e-9 ? 1.2 : 0.0}}" \
        rstn "{t} {expr {\$t > 157.5e-9 ? 1.2 : 0.0}}" \
        gate "{t} {expr {\$t < 62.5e-9 || \$t >= 570e-9 ? 1.0 : 0.0}}" \
        done "{t} {expr {\$t > 562.7e-9 ? 1.2 : 0.0}}" \
        en "{t} {expr {\$t > 187.7e-9 ? 1.2 : 0.0}}" \
        shift "{t} {track_shift \$t}"]
    foreach name {d5 d4 d3 d2 d1 d0} k {5 4 3 2 1 0} {
        lappend columns $name "{t} {expr {1.2 * (\[track_code \$t\] >> $k & 1)}}"
    }
    synthetic $path 20e-12 $stop $columns
}

# Moves at 875.3 ns (one code), 1125.3 ns (a gear shift of three) and 1250.3 ns (one code):
# -30, -26.5, -16 and -12.5 mV. The centred mean ramps from -26.5 to -16 mV over the tone period
# centred on the shift and crosses 20 mV 6.5/10.5 of the way, 14.3 ns after it: 569.6 ns after
# the step.
set known [file join $scratch track.dat]
track_record $known 1500e-9 -30 {875.3e-9 40 1125.3e-9 43 1250.3e-9 44} {1125.3e-9}

test track-known {settle 569.6 ns from the step, 12.5 mV at the end, 3 moves, 1 shift, 7.604 dB} -body {
    set figures [track_figures [measure::read $known] 1.2 2.4e9 8.3e6 20e-3]
    set gain [dict get $figures if_gain_db]
    dict unset figures if_gain_db
    list {*}[lmap {name value} $figures {format "%s %.4g" $name $value}] [expr {abs($gain - 7.604) < 0.005}]
} -result {{settle_ns 569.6} {residual_mv 12.5} {moves 3} {shifts 1} {code_change 5} {done_ns 562.7} {step_ns 570} 1}

test track-sign {the same record with the opposite sign reads the same settle time and residual} -body {
    set path [file join $scratch track_positive.dat]
    track_record $path 1500e-9 -30 {875.3e-9 40 1125.3e-9 43 1250.3e-9 44} {1125.3e-9} -1
    set figures [track_figures [measure::read $path] 1.2 2.4e9 8.3e6 20e-3]
    list [format %.4g [dict get $figures settle_ns]] [format %.4g [dict get $figures residual_mv]]
} -result {569.6 12.5}

test track-staircase {the tone fit is not biased by the code's moves, which a plain correlation is} -body {
    set data [measure::read $known]
    set times [measure::column $data time]
    set stop [lindex $times end]
    set start [expr {$stop - 7 / 8.3e6}]
    set plain [measure::amplitude $times [measure::column $data vod] 8.3e6 $start $stop]
    set fitted [dict get [track_figures $data 1.2 2.4e9 8.3e6 20e-3] if_gain_db]
    list [expr {abs(20 * log10($plain / 0.005) - 7.604) > 0.1}] [expr {abs($fitted - 7.604) < 0.005}]
} -result {1 1}

test track-never-settles {a residual still over 20 mV at the end is an error, not a time} -body {
    set path [file join $scratch track_stuck.dat]
    track_record $path 1500e-9 -30 {875.3e-9 40 1125.3e-9 41}
    track_figures [measure::read $path] 1.2 2.4e9 8.3e6 20e-3
} -returnCodes error -match glob -result {the residual is still at or above 20 mV at the end of the record*}

test track-no-step {a record whose offset never reached 20 mV after the step is an error, not zero} -body {
    set path [file join $scratch track_small.dat]
    track_record $path 1500e-9 -12 {875.3e-9 40}
    track_figures [measure::read $path] 1.2 2.4e9 8.3e6 20e-3
} -returnCodes error -match glob -result {the residual never reached 20 mV after the step*}

test track-post-missing {the track post script prints an Error line and exits 1 without its data} -body {
    set code [catch {exec env SIGNOFF_DIR=$scratch/none SIGNOFF_VDD=1.2 tclsh [file join $here .. tb post track.tcl]} out]
    list $code [string match "Error: no data file*" $out]
} -result {1 1}

test track-post-garbled {a garbled track record is an error} -body {
    set folder [makeDirectory track_garbled]
    file copy -force [file join $here cases track_garbled.dat] [file join $folder track.dat]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $here .. tb post track.tcl]} out]
    list $code [string match "Error:*not a finite number*" $out]
} -result {1 1}

test track-post-columns {a track record without the SHIFT column is an error} -body {
    set folder [makeDirectory track_columns]
    file copy -force [file join $here cases track_no_shift.dat] [file join $folder track.dat]
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh [file join $here .. tb post track.tcl]} out]
    list $code [string match "Error: no vector shift*" $out]
} -result {1 1}


# PORTS: IMPEDANCE FROM VOLTAGE AND CURRENT PHASORS
source [file join $here .. tb post ports.tcl]

# Differential current into a parallel R and C driven by amplitude volts at frequency, as a lambda
# of t, with the phase of a cosine drive.
proc parallel_current {amplitude frequency resistance capacitance} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set conductance [expr {1.0 / $resistance}]
    set susceptance [expr {$omega * $capacitance}]
    return "{t} {expr {$amplitude * ($conductance * cos($omega * \$t) - $susceptance * sin($omega * \$t))}}"
}

# RF: 400 ohm in parallel with 300 fF at 2.408 GHz under 50 mV of LO at 2.4 GHz; LO: 200 ohm in
# parallel with 500 fF at 2.4 GHz.
set ports [file join $scratch ports.dat]
synthetic $ports 5e-12 300e-9 [list \
    vrf "{t} {expr {0.01 * cos(2 * acos(-1) * 2.408e9 * \$t) + 0.05 * sin(2 * acos(-1) * 2.4e9 * \$t)}}" \
    irf [parallel_current 0.01 2.408e9 400.0 300e-15] \
    vlo "{t} {expr {0.25 * cos(2 * acos(-1) * 2.4e9 * \$t)}}" \
    ilo [parallel_current 0.25 2.4e9 200.0 500e-15]]

test ports-known {400 ohm and 300 fF at RF, 200 ohm and 500 fF at LO, read in parallel and in series} -body {
    set figures [port_figures [measure::read $ports] 2.4e9 2.408e9 175e-9 300e-9 100.0]
    lmap name {rf_rp_ohm rf_cp_ff lo_rp_ohm lo_cp_ff} {format %.4g [dict get $figures $name]}
} -result {400 300 200 500}

test ports-series {the series form of 200 ohm and 500 fF at 2.4 GHz is 61.1 - j 92.1 ohm, S11 -5.37 dB} -body {
    set figures [port_figures [measure::read $ports] 2.4e9 2.408e9 175e-9 300e-9 100.0]
    lmap name {lo_r_ohm lo_x_ohm lo_s11_db} {format %.3g [dict get $figures $name]}
} -result {61.1 -92.1 -5.37}

test ports-no-current {a port that draws no current at the frequency is an error} -body {
    set path [file join $scratch ports_open.dat]
    synthetic $path 5e-12 300e-9 [list \
        vrf "{t} {expr {0.01 * cos(2 * acos(-1) * 2.408e9 * \$t)}}" irf "{t} {expr {0.0}}" \
        vlo "{t} {expr {0.25 * cos(2 * acos(-1) * 2.4e9 * \$t)}}" ilo [parallel_current 0.25 2.4e9 200.0 500e-15]]
    port_figures [measure::read $path] 2.4e9 2.408e9 175e-9 300e-9 100.0
} -returnCodes error -match glob -result {no current at 2.408e+09 Hz}

test ports-post-missing {the ports post script prints an Error line and exits 1 without its data} -body {
    set code [catch {exec env SIGNOFF_DIR=$scratch/none tclsh [file join $here .. tb post ports.tcl]} out]
    list $code [string match "Error: no data file*" $out]
} -result {1 1}

# SWING: ONE LEVEL, THEN THE 1 DB POINT OVER LEVELS
source [file join $here .. tb post swing_levels.tcl]

test swing-known {0.2 V of tone at 8 MHz out of 50 mV, outputs around 0.65 V, 12.04 dB} -body {
    set path [file join $scratch swing.dat]
    synthetic $path 5e-12 300e-9 [list \
        vod "{t} {expr {0.2 * sin(2 * acos(-1) * 8e6 * \$t)}}" \
        vid "{t} {expr {0.05 * sin(2 * acos(-1) * 2.408e9 * \$t)}}" \
        outp "{t} {expr {0.65 + 0.1 * sin(2 * acos(-1) * 8e6 * \$t)}}" \
        outn "{t} {expr {0.65 - 0.1 * sin(2 * acos(-1) * 8e6 * \$t) + 0.01}}" \
        vcmref "{t} {expr {0.655}}"]
    set figures [swing_figures [measure::read $path] 2.4e9 8e6 175e-9 300e-9]
    lmap value [dict values $figures] {format %.4g $value}
} -result {12.04 200 50 0.655 0.655 0.55 0.76}

# Rows of input dBm and gain (dB), the other columns a ramp, so the interpolated row is known.
proc swing_rows_of {gains} {
    set rows {}
    set level -45
    foreach gain $gains {
        lappend rows [list $level $gain [expr {$level * 10}] 0 0 0 0 0]
        set level [expr {$level + 5}]
    }
    return $rows
}

test swing-compression {a 1 dB fall between 0.5 and 1.1 dB is read 5/6 of the way, at -25.83 dBm} -body {
    set point [compression [swing_rows_of {10.0 9.98 9.8 9.5 8.9 8.0}] 1.0]
    list [format %.2f [lindex $point 0]] [format %.3f [lindex $point 1]] [format %.1f [lindex $point 2]]
} -result {-25.83 9.000 -258.3}

test swing-never {a gain that never falls by 1 dB is an error, not the last level} -body {
    compression [swing_rows_of {10.0 9.98 9.8 9.5 9.2}] 1.0
} -returnCodes error -match glob -result {the gain never fell by 1.0 dB*}

test swing-reference {a lowest level already in compression is an error} -body {
    compression [swing_rows_of {10.0 9.7 9.3 8.8}] 1.0
} -returnCodes error -match glob -result {the gain falls by 0.300 dB between the two lowest levels}

cleanupTests
