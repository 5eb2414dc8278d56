package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model model.tcl]
source [file join $root model residual.tcl]
source [file join $root model tracking.tcl]
source [file join $root tb post iip3_levels.tcl]
source [file join $root model wiring.tcl]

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

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set scratch [makeDirectory model_scratch]
set pi [expr {acos(-1)}]

# BLOCK FIGURES
test figures-known {echoed figures are read by name, in any order} -body {
    set found [figures "Doing analysis\ngm = 0.00757218\ncoupling = 0.948848\ni_bleed = 3.03E-04\ni_pair = 8.70E-04\n" {i_pair gm}]
    list [dict get $found gm] [dict get $found i_pair]
} -result {0.00757218 8.70E-04}

test figures-missing {a figure that the deck did not print is an error} -body {
    figures "gm = 0.0075\n" {gm coupling}
} -returnCodes error -result {no figure coupling}

test figures-garbled {a figure printed as nan is missing, not zero} -body {
    figures "gm = nan\n" {gm}
} -returnCodes error -result {no figure gm}

test figures-twice {a figure printed twice is an error} -body {
    figures "gm = 1\ngm = 2\n" {gm}
} -returnCodes error -result {gm printed twice}

# SWITCHING FACTOR
test switching-known {16.4 uA differential at 8 MHz from 2 x 20 uA injected is 0.41, under LO ripple} -body {
    set path [file join $scratch quad.dat]
    synthetic $path 10e-12 300e-9 [list iout "{t} {expr {16.4e-6*cos(2*$pi*8e6*\$t+0.7) + 50e-6*sin(2*$pi*4.8e9*\$t) + 3e-6}}"]
    set value [switching_factor [measure::read $path] 8e6 175e-9 300e-9 20e-6]
    expr {abs($value - 0.41) < 0.41 * 0.005}
} -result 1

test switching-missing {a quad run without its data file is an error} -body {
    switching_factor [measure::read [file join $scratch none.dat]] 8e6 175e-9 300e-9 20e-6
} -returnCodes error -match glob -result {no data file*}

test gain-error-both-orders {the gain error is the same whichever gain is larger} -body {
    list [format %.3f [gain_error_db 8.33 8.54]] [format %.3f [gain_error_db 8.54 8.33]]
} -result {0.210 0.210}

# MODEL PARAMETERS
# The same file goes to the Tcl reader and to the model itself; each must refuse it.
set parameterCases [file join $here cases parameters]

test parameters-read {a complete file is read in its own order} -body {
    set parameters [read_parameters [file join $parameterCases good.txt]]
    list [llength [dict keys $parameters]] [dict get $parameters r_dc] [dict get $parameters i_unit]
} -result {13 722.5 4.61E-06}

test parameters-garbled {a garbled value is an error} -body {
    read_parameters [file join $parameterCases garbled.txt]
} -returnCodes error -match glob -result {*'+switching=0.4l0' is not a parameter}

test parameters-misspelt {a misspelt name is an error} -body {
    read_parameters [file join $parameterCases misspelt.txt]
} -returnCodes error -match glob -result {*: unknown parameter 'r_dcc'}

test parameters-missing {a missing name is an error} -body {
    read_parameters [file join $parameterCases missing.txt]
} -returnCodes error -match glob -result {*missing.txt has no vos}

test parameters-repeated {a name given twice is an error} -body {
    read_parameters [file join $parameterCases repeated.txt]
} -returnCodes error -match glob -result {*: gm given twice}

test parameters-old-leg {a file from before the bleed, with i_leg in place of i_pair and i_bleed, is an error} -body {
    read_parameters [file join $parameterCases old_leg.txt]
} -returnCodes error -match glob -result {*: unknown parameter 'i_leg'}

test parameters-no-file {a corner without its parameter file is an error} -body {
    read_parameters [file join $scratch nocorner parameters.txt]
} -returnCodes error -match glob -result {no parameter file*}

test parameters-write-missing {the block runs' parameters without one name are not written} -body {
    set parameters [read_parameters [file join $parameterCases good.txt]]
    write_parameters [file join $scratch written.txt] [dict remove $parameters r_load]
} -returnCodes error -result {the block runs' parameters has no r_load}

test parameters-write-unknown {an unknown name is not written} -body {
    set parameters [read_parameters [file join $parameterCases good.txt]]
    write_parameters [file join $scratch written.txt] [dict merge $parameters {r_lod 890}]
} -returnCodes error -result {the block runs' parameters: unknown parameter 'r_lod'}

test parameters-round-trip {a written file reads back the same} -body {
    set parameters [read_parameters [file join $parameterCases good.txt]]
    expr {[read_parameters [write_parameters [file join $scratch written.txt] $parameters]] eq $parameters}
} -result 1

# The model's gain at the IF is coupling gm switching r_if: 8.330 dB for the good file.
test model-known {the model runs on a complete file} -body {
    format %.3f [model_gain_db $scratch [file join $parameterCases good.txt]]
} -result 8.330

test model-misspelt {the model stops on a misspelt name} -body {
    model_gain_db $scratch [file join $parameterCases misspelt.txt]
} -returnCodes error -match glob -result {*unknown parameter 'r_dcc'}

test model-missing {the model stops on a missing name} -body {
    model_gain_db $scratch [file join $parameterCases missing.txt]
} -returnCodes error -match glob -result {*missing.txt has no vos}

test model-repeated {the model stops on a name given twice} -body {
    model_gain_db $scratch [file join $parameterCases repeated.txt]
} -returnCodes error -match glob -result {*line 14: gm given twice}

test model-garbled {the model stops on a garbled value} -body {
    model_gain_db $scratch [file join $parameterCases garbled.txt]
} -returnCodes error -match glob -result {*'0.4l0' is not a number}

test model-old-leg {the model stops on a file from before the bleed} -body {
    model_gain_db $scratch [file join $parameterCases old_leg.txt]
} -returnCodes error -match glob -result {*line 11: unknown parameter 'i_leg'}

test model-none {the model stops when given no parameters at all} -body {
    run_model $scratch gain_tb design
    exec vvp -n [file join $scratch gain_tb.vvp]
} -returnCodes error -match glob -result {*Error: model parameters: none given*}

test model-both {a parameter file and the design-value switch together stop the model} -body {
    run_model $scratch gain_tb [file join $parameterCases good.txt] +design_values
} -returnCodes error -match glob -result {*+parameters and +design_values together}

# Design values: 7.5 mS, 0.93, 0.5 and 870 ohm give 9.641 dB.
test model-design {the design-value switch runs the model on its design values} -body {
    format %.3f [model_gain_db $scratch design]
} -result 9.641

# LEG BIAS
test leg-known {the leg bias is the pair's current less the bleed} -body {
    format %.3e [leg_current [read_parameters [file join $parameterCases good.txt]]]
} -result 5.710e-04

test leg-none {a bleed that takes the pair's whole current leaves no leg bias} -body {
    leg_current {i_pair 3.0e-4 i_bleed 3.0e-4}
} -returnCodes error -result {no leg bias from a pair at 3.0e-4 A and a bleed at 3.0e-4 A}

test leg-no-bleed {a bleed read at zero or below is an error} -body {
    leg_current {i_pair 6.0e-4 i_bleed -1.2e-9}
} -returnCodes error -result {no leg bias from a pair at 6.0e-4 A and a bleed at -1.2e-9 A}

# 10 % of 571 uA of leakage on the good file puts the ideal code at 44.38, and calibration ends
# at code 44 with -1.28 mV left.
test leg-model {the model's leakage is a share of the pair's current less the bleed} -body {
    set image [compile_model [file join $scratch residual_tb.vvp] residual_tb]
    set row [lsearch -inline -index 0 [sweep $image [file join $parameterCases good.txt]] 10]
    list [lindex $row 1] [format %.2f [lindex $row 2]]
} -result {44 -1.28}

# DC TRANSRESISTANCE
# 7.2 mV more after a 10 uA step at 43.75 ns reads 720 ohm, under LO ripple and a settling tail
# that is gone before each window.
proc rdc_record {path step} {
    global pi
    synthetic $path 10e-12 87.5e-9 [list vod "{t} {expr {-0.004 + (\$t > 43.75e-9 ? $step : 0) + 0.002*sin(2*$pi*4.8e9*\$t) + 0.01*exp(-\$t/1e-9)}}"]
    return $path
}

test rdc-known {a 7.2 mV step for 10 uA is 720 ohm} -body {
    format %.2f [transresistance [measure::read [rdc_record [file join $scratch rdc.dat] 0.0072]] 10e-6]
} -result 720.00

test rdc-sign {a step the wrong way reads negative} -body {
    format %.2f [transresistance [measure::read [rdc_record [file join $scratch rdc_neg.dat] -0.0072]] 10e-6]
} -result -720.00

test rdc-short {a run that ends before the second window is an error} -body {
    set path [file join $scratch rdc_short.dat]
    synthetic $path 10e-12 60e-9 {vod {{t} {expr {0.0}}}}
    transresistance [measure::read $path] 10e-6
} -returnCodes error -match glob -result {window * lies outside the run*}

test rdc-no-vector {a data file without vod is an error} -body {
    set path [file join $scratch rdc_other.dat]
    synthetic $path 10e-12 87.5e-9 {vd {{t} {expr {0.0}}}}
    transresistance [measure::read $path] 10e-6
} -returnCodes error -match glob -result {no vector vod*}

test rdc-error-both-orders {the error is taken against the transistors, either way round} -body {
    list [format %.2f [rdc_error_pct 880 720]] [format %.2f [rdc_error_pct 720 880]]
} -result {22.22 18.18}

test rdc-error-bad {a transistor reading of zero or below is an error} -body {
    rdc_error_pct 720 -5
} -returnCodes error -result {the transistors' transresistance is -5 ohm}

# IM3 AGAINST LEVEL
# Output at 20 MHz rises 1 dB a dB of input and IM3 at 10 MHz 3 dB a dB: one run a level, in
# folders whose names sort the other way from their levels.
proc level_run {folder amplitude gain im3} {
    global pi
    file mkdir $folder
    write [file join $folder run.sp] ".param fif=20meg fif2=30meg arf=44.7m arf2={arf}\n.param arf=[expr {$amplitude * 1e3}]m\n"
    synthetic [file join $folder iip3.dat] 50e-12 300e-9 [list vod "{t} {expr {$gain*sin(2*$pi*20e6*\$t) + $im3*cos(2*$pi*10e6*\$t)}}"]
}

test levels-slope {IM3 rising 15 dB over 5 dB of input reads 3, the fundamental 1} -body {
    set runs [file join $scratch levels]
    file delete -force $runs
    set low 25.1e-3
    set high [expr {$low * pow(10, 5 / 20.0)}]
    level_run [file join $runs a_high] $high [expr {0.1 * $high / $low}] [expr {1e-4 * pow($high / $low, 3)}]
    level_run [file join $runs b_low] $low 0.1 1e-4
    set rows [levels $runs]
    list [format %.2f [lindex [slopes $rows 1] 0]] [format %.2f [lindex [slopes $rows 2] 0]] \
        [expr {[lindex $rows 0 0] < [lindex $rows 1 0]}]
} -result {1.00 3.00 1}

test levels-amplitude {the last arf of the deck as run is taken, with its suffix} -body {
    set deck [file join $scratch deck.sp]
    write $deck ".param arf=44.7m\n.param code=32 arf=2.5m arf2=0 flo=2.4g\n.param fif=20meg arf=14.1m arf2={arf}\n.param arf=79.5m\n"
    tone_amplitude $deck
} -result 0.0795

test levels-amplitude-deck {without an override, the iip3 deck's arf after the fixture's is taken} -body {
    set deck [file join $scratch deck2.sp]
    write $deck ".param code=32 arf=2.5m arf2=0 flo=2.4g\n.param fif=20meg fif2=30meg arf=14.1m arf2={arf}\n"
    tone_amplitude $deck
} -result 0.0141

test levels-no-amplitude {a deck that sets no arf is an error} -body {
    set deck [file join $scratch bare.sp]
    write $deck ".param fif=20meg\n"
    tone_amplitude $deck
} -returnCodes error -match glob -result {*sets no arf of its own}

test levels-one-run {a single level gives no slope and is an error} -body {
    set runs [file join $scratch single]
    file delete -force $runs
    level_run [file join $runs only] 44.7e-3 0.1 1e-4
    levels $runs
} -returnCodes error -match glob -result {1 runs under*}

# ASSEMBLY WIRING
# The case assembly carries 37 fF on IP and 32 fF on IN against its leaves' 24 and 22, 3 fF on RF
# against 2, and nothing more on OUT.
set wiringCases [file join $here cases wiring]

proc femtofarads {result} {
    lmap {net value} $result {list $net [format %.2f [expr {$value * 1e15}]]}
}

test wiring-values {SPICE numbers with and without a scale} -body {
    lmap text {27000a 0.005p 1.2e-14 12f 1.5MEG 2m} {format %.4g [wiring::value $text]}
} -result {2.7e-14 5e-15 1.2e-14 1.2e-14 1.5e+06 0.002}

test wiring-value-garbled {a value that is no number is an error} -body {
    wiring::capacitance [file join $wiringCases garbled.spice] pair
} -returnCodes error -result {'tenf' is not a number}

test wiring-known {the wiring on each net is the assembly's capacitance less its leaves'} -body {
    femtofarads [wiring::assembly [file join $wiringCases extracted.spice] \
        [file join $wiringCases schematic.spice] top]
} -result {{in 10.00} {ip 13.00} {out 0.00} {rf 1.00}}

test wiring-flattened {inner nets named after a leaf pin behind an instance are found} -body {
    femtofarads [wiring::assembly [file join $wiringCases flattened.spice] \
        [file join $wiringCases schematic.spice] top]
} -result {{in 10.00} {ip 13.00} {out 0.00} {rf 1.00}}

test wiring-ambiguous {two nets carrying the same pin name are an error} -body {
    wiring::assembly [file join $wiringCases ambiguous.spice] [file join $wiringCases schematic.spice] top
} -returnCodes error -result {ip is any of pair_0.ip, switch_0.ip in the extracted netlist}

test wiring-unjoined {a leaf net that the extracted assembly lacks is an error} -body {
    wiring::assembly [file join $wiringCases extracted.spice] [file join $wiringCases unjoined.spice] top
} -returnCodes error -match glob -result {*no net lo in the extracted top}

test wiring-short {an instance with fewer nets than its leaf's ports is an error} -body {
    wiring::assembly [file join $wiringCases extracted.spice] [file join $wiringCases short.spice] top
} -returnCodes error -match glob -result {*xswitch joins 3 nets, but switch has 4 ports}

test wiring-negative {an assembly carrying less than its leaves is an error} -body {
    wiring::assembly [file join $wiringCases extracted.spice] [file join $wiringCases tripled.spice] top
} -returnCodes error -result {the top carries less than its leaves on in (10.00 fF), ip (11.00 fF), rf (3.00 fF)}

test wiring-no-leaf {a leaf missing from the extracted netlist is an error} -body {
    wiring::assembly [file join $wiringCases garbled.spice] [file join $wiringCases schematic.spice] top
} -returnCodes error -match glob -result {no .subckt top in *}

test wiring-lines {a block run's wiring capacitors sit on its own nodes, in fF} -body {
    lrange [wiring_lines {rfp 8.7e-16 rfn 9.9e-16 nb 2.06e-15 vrf 9.2e-16} gm_pair] 1 2
} -result {{cwire_rfp rfp 0 0.87f} {cwire_rfn rfn 0 0.99f}}

test wiring-lines-missing {a block net that the core's wiring lacks is an error} -body {
    wiring_lines {rfp 8.7e-16 nb 2.06e-15 vrf 9.2e-16} gm_pair
} -returnCodes error -result {the core's wiring has no net rfn}

test wiring-no-netlist {a missing netlist is an error} -body {
    wiring::capacitance [file join $wiringCases none.spice] top
} -returnCodes error -match glob -result {no netlist *}

# TRACKING RECORDS
# settle.log: a step at 1000 ns, a gear shift at 1188.5 ns, inside one LSB of the threshold
# (0.5 mV) from 1313.5 ns but for an excursion to 5.18 mV from 1813.5 to 1938.5 ns.
set trackingCases [file join $here cases tracking]

proc tracking_case {name} {
    global trackingCases
    set handle [open [file join $trackingCases $name.txt] r]
    set text [read $handle]
    close $handle
    return [tracking::parse $text]
}

test tracking-settle {the last return into one LSB of the threshold is the settling time} -body {
    format %.1f [tracking::settle_time [tracking_case settle] 3.3]
} -result 938.5

test tracking-settle-band {a band of 5 mV around the threshold, not around zero, takes in the excursion} -body {
    format %.1f [tracking::settle_time [tracking_case settle] 5.0]
} -result 313.5

test tracking-under {the output offset stays under 20 mV from the second slow step} -body {
    format %.1f [tracking::time_under [tracking_case settle] 20.0]
} -result 126.0

test tracking-unsettled {a record that ends outside the band never settled} -body {
    tracking::settle_time [tracking_case unsettled] 3.3
} -result Inf

test tracking-one-move {a gear shift that moves the code once counts one move} -body {
    tracking::moves_per_shift [tracking_case settle]
} -result 1

test tracking-double-first {a second move on the decision after the first shift counts, one two periods after the second does not} -body {
    set counts [tracking::moves_per_shift [tracking_case double]]
    list $counts [tracking::worst $counts]
} -result {{2 1} 2}

test tracking-double-second {the double move on the second shift is the worst too} -body {
    set counts [tracking::moves_per_shift [tracking_case double_late]]
    list $counts [tracking::worst $counts]
} -result {{1 2} 2}

test tracking-activity {moves and gear shifts over the record} -body {
    set record [tracking_case double]
    list [llength [tracking::move_times $record]] [llength [tracking::shift_times $record]] \
        [tracking::count_from [tracking::shift_times $record] 1500]
} -result {8 2 1}

test tracking-span {the span counts the code in force at its start} -body {
    set record [tracking_case double]
    list [tracking::span $record 1000] [tracking::span $record 2000]
} -result {14 3}

test tracking-worst-abs {the worst residual is the largest magnitude, in either order} -body {
    list [tracking::worst_abs {-9.5 3.2}] [tracking::worst_abs {3.2 -9.5}]
} -result {9.5 9.5}

test tracking-worst-empty {no values have no worst} -body {
    tracking::worst {}
} -returnCodes error -result {no values to take the worst of}

test tracking-garbled {a garbled residual is an error} -body {
    tracking_case garbled
} -returnCodes error -match glob -result {line 14: '-1.42O0' is not a number}

test tracking-no-header {a record without its LSB is an error} -body {
    tracking_case no_lsb
} -returnCodes error -result {the record has no lsb_mv}

test tracking-backwards {events out of time order are an error} -body {
    tracking_case backwards
} -returnCodes error -result {line 13: time runs backwards}

test tracking-code-range {a code beyond 63 is an error} -body {
    tracking_case code_range
} -returnCodes error -result {line 14: code '64' or shift '0' out of range}

test tracking-stopped {a bench that stopped is an error} -body {
    tracking_case stopped
} -returnCodes error -result {the bench stopped: Error: DONE did not rise}

test tracking-bench-known {the bench on the design values: an 8-unit step at RATE 0 settles with gear shifts of one move} -body {
    set image [compile_model [file join $scratch tracking_tb.vvp] tracking_tb]
    set record [tracking::parse [exec vvp -n $image +design_values +rate=0 +step_lsb=8 +step_us=3 +record_us=5 +leak_pct=3.3]]
    list [dict get $record lsb_mv] [format %.3f [expr {[dict get $record ideal_after] - [dict get $record ideal_before]}]] \
        [expr {[tracking::settle_time $record 3.24] < 1500}] [tracking::worst [tracking::moves_per_shift $record]]
} -result {3.240000 8.000 1 1}

cleanupTests
