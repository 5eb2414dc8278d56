namespace eval supply {
    variable paths {tail_vss load_vdd dac_vdd bleed_vdd}
}

# The `name ohm` lines of supply_res.tcl as SPICE parameters, one `.param r_NAME=VALUE` a path.
proc supply::params {text} {
    variable paths
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} {
            error "line $number: '$line' is not a name and a resistance"
        }
        if {$name ni $paths} {
            error "line $number: unknown path $name"
        }
        if {[dict exists $found $name]} {
            error "line $number: $name given twice"
        }
        if {![string is double -strict $value] || !($value > 0) || $value > 1e6} {
            error "line $number: $name has no finite positive resistance: $value"
        }
        dict set found $name $value
    }

    set result {}
    foreach name $paths {
        if {![dict exists $found $name]} {
            error "no resistance for $name"
        }
        lappend result ".param r_$name=[dict get $found $name]"
    }
    return [join $result \n]\n
}

if {[info exists ::argv0] && [file tail $::argv0] eq "supply_params.tcl"} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh layout/supply_params.tcl RESISTANCES PARAMS"
        exit 2
    }
    lassign $::argv source target
    if {[catch {
        set handle [open $source]
        set text [read $handle]
        close $handle
        set params [supply::params $text]
    } message]} {
        puts stderr "Error: $source: $message"
        exit 1
    }

    # The file is written only once every path has been read, so a failed run leaves none.
    set handle [open $target w]
    puts -nonewline $handle $params
    close $handle
}
