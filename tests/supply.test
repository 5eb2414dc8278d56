package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases supply]
set scratch [makeDirectory supply_scratch]
source [file join $root layout supply_params.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs the script as make does; returns its exit code, whether it wrote the file, and its first line.
proc convert {name} {
    set target [file join $::scratch $name.spice]
    file delete $target
    set code [catch {exec tclsh [file join $::root layout supply_params.tcl] [file join $::cases $name.txt] $target} output]
    list $code [file exists $target] [lindex [split $output \n] 0]
}

# PARAMETERS
test params-known {four paths give four parameters in the bench's order} -body {
    supply::params [read_text [file join $cases known.txt]]
} -result {.param r_tail_vss=0.141
.param r_load_vdd=0.208
.param r_dac_vdd=1.192
.param r_bleed_vdd=1.287
}

test params-garbled {a garbled resistance is an error} -body {
    supply::params [read_text [file join $cases garbled.txt]]
} -returnCodes error -result {line 2: load_vdd has no finite positive resistance: 0.2O8}

test params-extra-field {a line with a third field is an error} -body {
    supply::params [read_text [file join $cases extra_field.txt]]
} -returnCodes error -result {line 2: 'load_vdd 0.208 ohm' is not a name and a resistance}

test params-zero {a zero resistance is an error, not an ideal wire} -body {
    supply::params [read_text [file join $cases zero.txt]]
} -returnCodes error -result {line 2: load_vdd has no finite positive resistance: 0.000}

test params-missing {a path left out is an error} -body {
    supply::params [read_text [file join $cases missing.txt]]
} -returnCodes error -result {no resistance for dac_vdd}

test params-empty {an empty file is an error} -body {
    supply::params [read_text [file join $cases empty.txt]]
} -returnCodes error -result {no resistance for tail_vss}

test params-twice {a path given twice is an error} -body {
    supply::params "[read_text [file join $cases known.txt]]tail_vss 0.2\n"
} -returnCodes error -result {line 5: tail_vss given twice}

# SCRIPT
test script-known {the script writes the parameters} -body {
    lassign [convert known] code written
    list $code $written [lindex [split [read_text [file join $scratch known.spice]] \n] 0]
} -result {0 1 {.param r_tail_vss=0.141}}

test script-fails {a garbled, short or empty file exits 1 with an Error line and writes nothing} -body {
    lmap name {garbled missing empty} {
        lassign [convert $name] code written first
        list $code $written [string match "Error: *" $first]
    }
} -result {{1 0 1} {1 0 1} {1 0 1}}

# DRAWN RESISTANCES
# supply_res.tcl reads the bleed's finger count from gm_pair.tcl, so a copy of both is run.
proc drawn {fingers} {
    set folder [file join $::scratch drawn_$fingers]
    file mkdir $folder
    foreach script {supply_res.tcl dac.tcl} {
        file copy -force [file join $::root layout $script] $folder
    }
    set text [read_text [file join $::root layout gm_pair.tcl]]
    if {$fingers eq "none"} {
        regsub -line {^set bleedFingers .*$} $text {} text
    } else {
        regsub -line {^set bleedFingers .*$} $text "set bleedFingers $fingers" text
    }
    set handle [open [file join $folder gm_pair.tcl] w]
    puts -nonewline $handle $text
    close $handle
    exec tclsh [file join $folder supply_res.tcl]
}

test drawn-parses {the drawn layout's resistances convert} -body {
    llength [split [string trim [supply::params [exec tclsh [file join $root layout supply_res.tcl]]]] \n]
} -result 4

test drawn-fingers {twice the bleed fingers lower the bleed path only} -body {
    set base [supply::params [drawn 10]]
    set wide [supply::params [drawn 20]]
    lmap a [split [string trim $base] \n] b [split [string trim $wide] \n] {
        regexp {r_(\w+)=(\S+)} $a -> name low
        regexp {=(\S+)} $b -> high
        list $name [expr {$high < $low ? "lower" : $high == $low ? "same" : "higher"}]
    }
} -result {{tail_vss same} {load_vdd same} {dac_vdd same} {bleed_vdd lower}}

test drawn-no-fingers {a gm_pair.tcl without bleedFingers is an error} -body {
    drawn none
} -returnCodes error -match glob -result {no bleedFingers in layout/gm_pair.tcl*}

test drawn-no-columns {a dac.tcl without vddColumns is an error} -body {
    set folder [file join $::scratch drawn_no_columns]
    file mkdir $folder
    foreach script {supply_res.tcl gm_pair.tcl} {
        file copy -force [file join $::root layout $script] $folder
    }
    regsub -line {^set vddColumns .*$} [read_text [file join $::root layout dac.tcl]] {} text
    set handle [open [file join $folder dac.tcl] w]
    puts -nonewline $handle $text
    close $handle
    exec tclsh [file join $folder supply_res.tcl]
} -returnCodes error -match glob -result {no vddColumns in layout/dac.tcl*}

cleanupTests
