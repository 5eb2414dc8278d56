# The assembly's wiring capacitance on each net between the core's leaves: what the extracted
# core carries on a net less what the leaves' own extractions carry on the ports joined there.

namespace eval wiring {
    namespace export value lines ports capacitance assembly
}

proc wiring::Add {dictionary key amount} {
    if {[dict exists $dictionary $key]} {
        set amount [expr {[dict get $dictionary $key] + $amount}]
    }
    dict set dictionary $key $amount
    return $dictionary
}

# SPICE NUMBERS
proc wiring::value {text} {
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    error "'$text' has an unknown scale"
}

# NETLIST LINES
# A netlist's lines with continuation lines joined; layout/extract.tcl reads them too.
proc wiring::lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set joined {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "+*" $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    close $handle
    return $joined
}

# SUBCIRCUITS
# Every .subckt of a netlist as name {ports {...} lines {...}}, inline comments ($ or ;) cut off.
proc wiring::Subcircuits {path} {
    set result [dict create]
    set name ""
    foreach line [lines $path] {
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set result $name ports [lrange $words 2 end]
            dict set result $name lines {}
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [llength $words] > 0 && ![string match "\\**" $first]} {
            dict with result $name {
                lappend lines $words
            }
        }
    }
    return $result
}

proc wiring::Cell {subcircuits name path} {
    if {![dict exists $subcircuits $name]} {
        error "no .subckt $name in $path"
    }
    return [dict get $subcircuits $name]
}

proc wiring::ports {path cell} {
    return [dict get [Cell [Subcircuits $path] $cell $path] ports]
}

# Total capacitance on each net of one subcircuit, by lower-case net name; a capacitor between two
# nets counts on both, and one to ground only on its net.
proc wiring::capacitance {path cell} {
    return [Capacitance [Subcircuits $path] $cell $path]
}

proc wiring::Capacitance {subcircuits cell path} {
    set subcircuit [Cell $subcircuits $cell $path]
    set result [dict create]
    foreach net [dict get $subcircuit ports] {
        dict set result [string tolower $net] 0.0
    }
    foreach words [dict get $subcircuit lines] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "$path: capacitor line '[join $words]' is not C NODE NODE VALUE"
        }
        lassign $words name first second text
        set farads [value $text]
        foreach net [string tolower [list $first $second]] {
            if {$net ni {0 gnd}} {
                set result [Add $result $net $farads]
            }
        }
    }
    return $result
}

# A net inside the core keeps the name of a leaf's pin behind the leaf's instance in the layout
# (gm_pair_0.in, or quad_0/ip from a hierarchical extraction), so it is found by its own name or
# by the one pin name that it carries.
proc wiring::Extracted {capacitance net ports} {
    if {[dict exists $capacitance $net]} {
        return $net
    }
    set found {}
    foreach name [dict keys $capacitance] {
        foreach port $ports {
            if {[string match */$port $name] || [string match *.$port $name]} {
                lappend found $name
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] > 1} {
        error "$net is any of [join $found {, }] in the extracted netlist"
    }
    return [lindex $found 0]
}

# ASSEMBLY
# The schematic of the core names its leaves' instances; each leaf port adds its own extracted
# capacitance to the core net that it joins. Returns net {wiring farads} for every net that a
# leaf joins, the supplies left out.
proc wiring::assembly {netlist schematic core} {
    set extracted [Subcircuits $netlist]
    set coreCapacitance [Capacitance $extracted $core $netlist]
    set instances [dict get [Cell [Subcircuits $schematic] $core $schematic] lines]

    set leafCapacitance [dict create]
    set joinedPorts [dict create]
    foreach words $instances {
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set leaf [lindex $words end]
        set nets [string tolower [lrange $words 1 end-1]]
        set ports [string tolower [dict get [Cell $extracted $leaf $netlist] ports]]
        if {[llength $ports] != [llength $nets]} {
            error "$schematic: [lindex $words 0] joins [llength $nets] nets, but $leaf has [llength $ports] ports"
        }
        set own [Capacitance $extracted $leaf $netlist]
        foreach port $ports net $nets {
            set leafCapacitance [Add $leafCapacitance $net [dict get $own $port]]
            dict lappend joinedPorts $net $port
        }
    }

    # Shielding by the assembly's metal can take a little from a net, up to 1 fF; more means
    # that the netlists do not belong together.
    set result [dict create]
    set short {}
    foreach net [lsort [dict keys $leafCapacitance]] {
        if {$net in {vdd vss}} {
            continue
        }
        set name [Extracted $coreCapacitance $net [dict get $joinedPorts $net]]
        if {$name eq ""} {
            error "$netlist: no net $net in the extracted $core"
        }
        set added [expr {[dict get $coreCapacitance $name] - [dict get $leafCapacitance $net]}]
        if {$added < -1e-15} {
            lappend short "$net ([format %.2f [expr {-$added * 1e15}]] fF)"
        }
        dict set result $net [expr {max($added, 0.0)}]
    }
    if {[llength $short] > 0} {
        error "the $core carries less than its leaves on [join $short {, }]"
    }
    return $result
}
