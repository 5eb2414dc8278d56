package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots plots.tcl]

set scratch [makeDirectory plots_scratch]
set pi [expr {acos(-1)}]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A wrdata-like record: time, then one column for each lambda of t, at the given times.
proc record {path times columns} {
    set handle [open $path w]
    puts $handle "time [dict keys $columns]"
    foreach t $times {
        set row [list $t]
        foreach lambda [dict values $columns] {
            lappend row [apply $lambda $t]
        }
        puts $handle $row
    }
    close $handle
    return $path
}

proc steps {step stop} {
    set times {}
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

proc residual_variant {name from to} {
    set handle [open [file join $::here cases residual.csv] r]
    set text [read $handle]
    close $handle
    write_file [file join $::scratch $name] [string map [list $from $to] $text]
}

# VALUES.CSV
test csv-quoted {a quoted field keeps its comma} -body {
    plots::csv_fields {comparator_offset,"tt, sigma of 10 samples",2.18,mV,schematic}
} -result {comparator_offset {tt, sigma of 10 samples} 2.18 mV schematic}

set values_text {row,where,value,unit,netlist
function,ss_hot leak=17,6.9,dB,schematic
gain,ss_hot,7.1,dB,schematic
function,tt leak=-17,8.4,dB,schematic
gain,tt,8.5,dB,schematic
function,ss_hot leak=-17,6.95,dB,schematic
function,tt leak=17,8.3,dB,schematic
comparator_offset,"tt, sigma of 10 samples",2.18,mV,schematic
}

test gain-known {corners in the gain rows' order, negative leakage before positive} -body {
    plots::gain_table [write_file [file join $scratch values.csv] $values_text]
} -result {{ss_hot 7.1 6.95 6.9} {tt 8.5 8.4 8.3}}

test gain-missing-sign {a corner without its positive-leakage run is an error} -body {
    plots::gain_table [write_file [file join $scratch values_short.csv] \
        [string map {"function,tt leak=17,8.3,dB,schematic\n" ""} $values_text]]
} -returnCodes error -result "[file join $scratch values_short.csv]: no function row at tt with positive leakage"

test gain-garbled {a garbled value is an error} -body {
    plots::gain_table [write_file [file join $scratch values_bad.csv] [string map {7.1 7.x1} $values_text]]
} -returnCodes error -match glob -result {*'7.x1' is not a finite number}

test gain-unit {a gain row in another unit is an error} -body {
    plots::gain_table [write_file [file join $scratch values_unit.csv] [string map {7.1,dB 7.1,mV} $values_text]]
} -returnCodes error -match glob -result {*gain at ss_hot is in mV, not dB}

test gain-no-file {a missing values file is an error} -body {
    plots::gain_table [file join $scratch none.csv]
} -returnCodes error -match glob -result {no file *}

# DECIMATION
test bins-ripple {3 mV under a 2 mV ripple at 4.8 GHz reads 3 mV in every 2.5 ns bin} -body {
    set times [steps 7e-12 100e-9]
    set values [lmap t $times {expr {0.003 + 0.002 * cos(2 * $pi * 4.8e9 * $t + 0.4)}}]
    set means [plots::bin_means $times $values 2.5e-9]
    list [llength $means] [expr {max(abs([tcl::mathfunc::max {*}$means] - 0.003), abs([tcl::mathfunc::min {*}$means] - 0.003)) < 2e-6}]
} -result {40 1}

test bins-ramp {a ramp on uneven steps reads the bin centres, not their edges} -body {
    set times {0 0.3e-9 1.9e-9 2.5e-9 4.0e-9 6.1e-9 7.0e-9 9.2e-9 10e-9 10.5e-9}
    set values [lmap t $times {expr {$t * 1e9}}]
    lmap mean [plots::bin_means $times $values 2.5e-9] {format %.3f $mean}
} -result {1.250 3.750 6.250 8.750}

test code-order {d5 is the most significant bit} -body {
    list [plots::code {1.2 1.2 0 1.2 1.2 0} 0.6] [plots::code {0 1.2 1.2 0 1.2 1.2} 0.6]
} -result {54 27}

proc top_record {path done_time} {
    set columns [list \
        vod "{t} {expr {\$t < 400e-9 ? -0.070 : 0.002}}" \
        clk "{t} {expr {fmod(\$t, 62.5e-9) < 31.25e-9 ? 1.2 : 0.0}}" \
        rstn "{t} {expr {\$t > 350e-9 ? 1.2 : 0.0}}" \
        done "{t} {expr {\$t > $done_time ? 1.2 : 0.0}}"]
    foreach name {d5 d4 d3 d2 d1 d0} bit {1 1 0 1 1 0} reset {1 0 0 0 0 0} {
        lappend columns $name "{t} {expr {\$t > 500e-9 ? 1.2 * $bit : 1.2 * $reset}}"
    }
    record $path [steps 0.1e-9 1000e-9] $columns
}

test top-decimated {offset, code, RSTN and DONE land in the right bins} -body {
    set rows [plots::decimate_top [measure::read [top_record [file join $scratch top.dat] 812e-9]] 2.5e-9]
    set early [lindex $rows 10]
    set late [lindex $rows end]
    list [llength $rows] [format %.2f [lindex $early 0]] [format %.1f [lindex $early 1]] [lindex $early 2] \
        [format %.1f [lindex $late 1]] [lindex $late 2] \
        [format %.2f [plots::first_high $rows 3 RSTN]] [format %.2f [plots::first_high $rows 4 DONE]]
} -result {400 26.25 -70.0 32 2.0 54 351.25 811.25}

test top-no-done {a record whose DONE never rises is an error} -body {
    set rows [plots::decimate_top [measure::read [top_record [file join $scratch top_none.dat] 2e-6]] 2.5e-9]
    plots::first_high $rows 4 DONE
} -returnCodes error -result {DONE never rose}

# CMFB LOOP
set loop_text " 1.0e+01  5.40e+01  1.0e+01 -3.6e-02
 1.0e+07 -1.00e+00  1.0e+07 -9.2e+01
 1.0e+09 -6.00e+01  1.0e+09 -3.29e+02
"

test loop-known {gain and phase come from their own columns} -body {
    plots::read_loop [write_file [file join $scratch loop.dat] $loop_text]
} -result {{1.0e+01 5.40e+01 -3.6e-02} {1.0e+07 -1.00e+00 -9.2e+01} {1.0e+09 -6.00e+01 -3.29e+02}}

test loop-scales {frequency columns that disagree are an error} -body {
    plots::read_loop [write_file [file join $scratch loop_bad.dat] [string map {"1.0e+07 -9.2e+01" "2.0e+07 -9.2e+01"} $loop_text]]
} -returnCodes error -match glob -result {*line 2: the two frequency columns differ}

test loop-short-row {a row with a missing field is an error} -body {
    plots::read_loop [write_file [file join $scratch loop_short.dat] [string map {" -3.6e-02" ""} $loop_text]]
} -returnCodes error -match glob -result {*line 1: 3 fields where wrdata writes 4}

test printed-known {the echoed margin is read, not the meas line above it} -body {
    set path [write_file [file join $scratch run.log] "crossing_phase      =  -9.188277e+01\npm_deg = 88.1172\nugf_mhz = 8.9773\n"]
    list [plots::printed $path pm_deg] [plots::printed $path ugf_mhz]
} -result {88.1172 8.9773}

test printed-missing {a log without the figure is an error} -body {
    plots::printed [write_file [file join $scratch run_none.log] "loop_gain_db = 54.0\n"] pm_deg
} -returnCodes error -match glob -result {*prints no pm_deg}

# RESIDUAL
test residual-known {rows sorted by leakage within each corner, saturation kept} -body {
    set table [plots::residual_table [file join $here cases residual.csv]]
    list [dict keys $table] [lmap row [dict get $table tt] {lindex $row 0}] [lindex [dict get $table ss_cold] 0]
} -result {{tt ss_cold} {-24 -12 0 12 24} {-24 3.3 0 1}}

test residual-saturated {a saturation flag other than 0 or 1 is an error} -body {
    plots::residual_table [residual_variant residual_flag.csv "tt,24,63,9.4,1" "tt,24,63,9.4,2"]
} -returnCodes error -match glob -result {*line 5: saturated '2' is not 0 or 1}

test residual-code {a code beyond 63 is an error} -body {
    plots::residual_table [residual_variant residual_code.csv "tt,24,63,9.4,1" "tt,24,64,9.4,1"]
} -returnCodes error -match glob -result {*code '64' is not 0 to 63}

test residual-twice {the same corner and leakage twice is an error} -body {
    plots::residual_table [residual_variant residual_twice.csv "tt,12,48" "tt,0,48"]
} -returnCodes error -match glob -result {*tt at 0 % is given twice}

test residual-header {a file with other columns is an error} -body {
    plots::residual_table [residual_variant residual_header.csv "residual_mv" "offset_mv"]
} -returnCodes error -match glob -result {*is not 'corner,leak_pct,code,residual_mv,saturated'}

test residual-empty {a header alone is an error} -body {
    plots::residual_table [write_file [file join $scratch residual_empty.csv] "corner,leak_pct,code,residual_mv,saturated\n"]
} -returnCodes error -match glob -result {*holds no rows}

test residual-plot {gnuplot draws the made-up record as a PNG} -body {
    set output [file join $scratch residual.png]
    plots::residual_plot [file join $here cases residual.csv] $output "made-up test record"
    set handle [open $output rb]
    set signature [read $handle 8]
    close $handle
    expr {$signature eq "\x89PNG\r\n\x1a\n" && [file size $output] > 5000}
} -result 1

# TRACKING RECORDS
set trackingCases [file join $here cases tracking]

proc tracking_variant {name from to} {
    set folder [file join $::scratch tracking_$name]
    file mkdir $folder
    foreach file {settle response locked} {
        set handle [open [file join $::trackingCases $file.csv] r]
        set text [read $handle]
        close $handle
        write_file [file join $folder $file.csv] [string map [list $from $to] $text]
    }
    return $folder
}

test tracking-settle-steps {steady steps without signal, in us, leaving out zero and never} -body {
    plots::tracking_settle $trackingCases step_lsb {[dict get $record amplitude_mv] == 0 && [dict get $record step_lsb] > 0}
} -result {0 {{2.000 0.2198} {8.000 0.9698}} 3 {{8.000 129.7198}}}

test tracking-settle-amplitude {the 8 LSB step against the tone's amplitude} -body {
    plots::tracking_settle $trackingCases amplitude_mv {[dict get $record step_lsb] == 8}
} -result {0 {{0 0.9698} {10 0.5948}} 3 {{0 129.7198} {4 149.4072}}}

test tracking-response {spans at 10 mV, sorted by frequency} -body {
    plots::tracking_response $trackingCases 10
} -result {3 {{1e3 4} {10e3 1}} 0 {{1e3 7} {1e6 2}}}

test tracking-locked-worst {the worst residual at each phase, whichever rate or step comes first} -body {
    plots::tracking_locked $trackingCases
} -result {8e6 {{0 9.9} {30 8.4}} 4e6 {{0 6.8}}}

test tracking-garbled {a garbled span is an error} -body {
    plots::tracking_response [tracking_variant garbled "3,10e3,4,3.0,1,0" "3,10e3,4,3.0,l,0"] 10
} -returnCodes error -match glob -result {*response.csv line 4 span: 'l' is not a finite number}

test tracking-never-elsewhere {never stands only for a settling time} -body {
    plots::tracking_settle [tracking_variant never ",1,1\n3,steady,4" ",never,1\n3,steady,4"] step_lsb {1}
} -returnCodes error -match glob -result {*settle.csv line 9 shifts: 'never' is not a finite number}

test tracking-rate {a rate beyond 3 is an error} -body {
    plots::tracking_locked [tracking_variant rate "3,4e6,10,0,4" "4,4e6,10,0,4"]
} -returnCodes error -match glob -result {locked.csv line 7: rate '4' is not 0 to 3}

test tracking-missing {a folder without its records is an error} -body {
    plots::tracking_settle [file join $scratch no_records] step_lsb {1}
} -returnCodes error -match glob -result {no file *settle.csv}

test tracking-plot {gnuplot draws the made-up records as a PNG} -body {
    set output [file join $scratch tracking.png]
    plots::tracking_plot $trackingCases $output "made-up test records"
    set handle [open $output rb]
    set signature [read $handle 8]
    close $handle
    expr {$signature eq "\x89PNG\r\n\x1a\n" && [file size $output] > 5000}
} -result 1

cleanupTests
