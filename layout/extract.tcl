crashbackups stop
drc off

# CELL, its GDS, the schematic that gives the port order, and the netlist to write
foreach name {CELL GDS SCHEMATIC NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set"
        exit 1
    }
}
set cell $env(CELL)

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# A failed step of the netlist reader stops the script with an error code, as fail does.
source [file join [file dirname [info script]] .. model wiring.tcl]

proc must {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}

set order [must {wiring::ports $env(SCHEMATIC) $cell}]

# FLATTEN
# The kit's rppd is recognised only where its EXTBlock mask (111/0, drawn in the cell that places
# the resistor) and the resistor's own layers are in one cell, so the device generators' subcells
# are flattened as the GDS is read. The core's leaves stay subcells there, so the cell is then
# flattened whole, with every label, which names the nets inside the core after the leaves'
# pins. A hierarchical extraction would put each net's whole junction area on one device, which
# a merged instance's M then multiplies again.
gds flatten 100000000
gds read $env(GDS)
if {[lsearch [cellname list allcells] $cell] < 0} {
    fail "no cell $cell in $env(GDS)"
}
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# EXTRACT
# Capacitance only, and parallel devices of equal W and L on the same nets merged into one
# instance with M.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ${cell}_magic.spice

# PORT ORDER AND DEVICES
# The .subckt line takes the schematic's ports in its order. Magic marks only some labels of a
# flattened cell as ports, so a port needs only a net of its name. The layout is extracted, so
# the kit's MOS takes pre_layout=0 and adds no estimated fringe.
set lines [must {wiring::lines ${cell}_magic.spice}]
set joined [must {wiring::ports ${cell}_magic.spice ${cell}_flat}]
set coupled {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match X* $line]} {
        set end [lsearch -glob $words *=*]
        if {$end < 0} {
            set end [llength $words]
        }
        lappend joined {*}[lrange $words 1 [expr {$end - 2}]]
    } elseif {[string match C* $line]} {
        lappend coupled {*}[lrange $words 1 2]
    }
}
foreach port $order {
    if {$port ni $joined} {
        fail "$cell: schematic port $port is no net of the layout"
    }
}

# FLOATING NETS
# A net that only capacitors touch (an unconnected piece of metal or poly) has no DC path, so
# it is tied to VSS through 1e15 ohm to keep the operating point solvable.
set floating {}
foreach net [lsort -unique $coupled] {
    if {$net ni $joined && $net ne "0"} {
        lappend floating $net
    }
}

if {[llength $floating] > 0 && "VSS" ni $order} {
    fail "$cell has floating nets ($floating) but no VSS port to tie them to"
}

# CAPACITOR ORDER
# Magic writes the coupling capacitors in a different order from one run to the next, and the
# order of a netlist's elements can tip a marginal transient, so they are sorted by their nets
# and numbered again.
set capacitors {}
foreach line $lines {
    if {[string match C* $line]} {
        lappend capacitors [lrange [regexp -all -inline {\S+} $line] 1 end]
    }
}
set capacitors [lsort -dictionary $capacitors]

set out [open $env(NETLIST) w]
puts $out "* $cell, extracted by Magic with parallel devices merged (layout/extract.tcl)"
foreach line $lines {
    if {[string match C* $line]} {
        continue
    }
    if {[regexp -nocase {^\.subckt\s} $line]} {
        puts $out ".subckt $cell $order"
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set index 0
        foreach capacitor $capacitors {
            puts $out "C$index [join $capacitor]"
            incr index
        }
        set index 0
        foreach net $floating {
            puts $out "Rfloat$index $net VSS 1e15"
            incr index
        }
        puts $out $line
    } elseif {[regexp {^X\S*\s.*\ssg13_(lv|hv)_(nmos|pmos)\s} $line]} {
        puts $out "$line pre_layout=0"
    } elseif {![string match "\\**" $line]} {
        puts $out $line
    }
}
close $out
quit -noprompt
