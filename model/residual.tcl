# Residual offset after calibration against leakage, from the model with each corner's block runs
# Usage: tclsh model/residual.tcl RUNS OUTPUT.csv, where RUNS holds one folder a corner, each with
# the parameters.txt that the model bench wrote there.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

# Rows of the bench's table, each "leak_pct,code,residual_mv,saturated".
proc sweep {image path} {
    read_parameters $path
    set rows {}
    if {[catch {exec vvp -n $image +parameters=$path} log]} {
        error "the model failed on $path: $log"
    }
    foreach line [split $log "\n"] {
        if {[string match Error* $line]} {
            error $line
        }
        if {[regexp {^(-?[0-9]+),([0-9]+),(-?[0-9.]+),([01])$} $line -> leak code residual saturated]} {
            lappend rows [list $leak $code $residual $saturated]
        }
    }
    if {[llength $rows] != 49} {
        error "[llength $rows] leakage steps, not 49"
    }
    return $rows
}

if {[info exists ::argv0] && [file tail $::argv0] eq "residual.tcl"} {
    lassign $argv runs output
    if {$output eq ""} {
        puts stderr "Usage: tclsh model/residual.tcl RUNS OUTPUT.csv"
        exit 2
    }
    file mkdir [file dirname $output]
    set image [compile_model [file join [file dirname $output] residual_tb.vvp] residual_tb]

    set handle [open $output w]
    puts $handle "corner,leak_pct,code,residual_mv,saturated"
    foreach corner {tt ss_cold ss_hot ff_cold} {
        set rows [sweep $image [file join $runs $corner parameters.txt]]
        set worst 0.0
        set worst_inside 0.0
        set saturated {}
        foreach row $rows {
            lassign $row leak code residual flag
            puts $handle "$corner,$leak,$code,$residual,$flag"
            set worst [expr {max($worst, abs($residual))}]
            if {abs($leak) <= 17} {
                set worst_inside [expr {max($worst_inside, abs($residual))}]
            }
            if {$flag} {
                lappend saturated $leak
            }
        }
        puts [format "%-8s worst %.2f mV over -24..24 %%, %.2f mV over -17..17 %%, saturated at %s" \
            $corner $worst $worst_inside [expr {$saturated eq "" ? "none" : [join $saturated " "]}]]
    }
    close $handle
}
