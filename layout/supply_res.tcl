# Wiring resistance from each supply current's sources to its pin in the drawn core, one line per
# path (name, ohm). Run with tclsh. The lengths follow the coordinates of layout/core.tcl and the
# leaf scripts; each path is an effective resistance, the mean drop over its sources divided by
# its current, with that group's current alone on the wires.

# SHEETS AND CUTS
# Typical values of the kit's Magic extraction deck (ihp-sg13g2-extract.tech in
# libs.tech/magic, style ngspice, resist and contact lines): ohm per square, and ohm per cut.
array set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018 metal7 0.011}
array set cutOhm {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}

# Cut arrays as the kit's GDS output draws them (ihp-sg13g2-cifout.tech, squares-grid border,
# size, space in um). via1 to via4 space their cuts wider once an area is 1.42 um on both sides.
array set grid {
    via1 {0.005 0.19 0.22 0.29} via2 {0.005 0.19 0.22 0.29} via3 {0.005 0.19 0.22 0.29}
    via4 {0.005 0.19 0.22 0.29} via5 {0.1 0.42 0.42 0.42} via6 {0.5 0.9 1.06 1.06}
}

proc cuts {via width height} {
    lassign $::grid($via) border size space large
    if {$width >= 1.42 && $height >= 1.42} {
        set space $large
    }
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * max(1, int(floor(($side - 2 * $border + $space) / ($size + $space))))}]
    }
    return $count
}

proc via {via width height {sites 1}} {
    return [expr {$::cutOhm($via) / ([cuts $via $width $height] * $sites)}]
}

proc wire {layers length width} {
    return [expr {[combined $layers] * $length / $width}]
}

# current drawn evenly along the length and taken out at one end
proc spread {layers length width} {
    return [expr {[wire $layers $length $width] / 3.0}]
}

# the same along pieces of other layers, each {layers length}, taken out at the first one's start
proc spreadPieces {width pieces} {
    set total [sum {*}[lmap piece $pieces {lindex $piece 1}]]
    set start 0.0
    set result 0.0
    foreach piece $pieces {
        lassign $piece layers length
        set near [expr {1 - $start / $total}]
        set far [expr {1 - ($start + $length) / $total}]
        set result [expr {$result + [wire $layers $total $width] / 3.0 * ($near ** 3 - $far ** 3)}]
        set start [expr {$start + $length}]
    }
    return $result
}

proc combined {layers} {
    return [parallel {*}[lmap layer $layers {set ::sheet($layer)}]]
}

proc parallel {args} {
    set conductance 0.0
    foreach value $args {
        set conductance [expr {$conductance + 1.0 / $value}]
    }
    return [expr {1.0 / $conductance}]
}

proc sum {args} {
    return [tcl::mathop::+ {*}$args]
}

# A value that a layout script sets on a line of its own, `set NAME VALUE` or `set NAME {LIST}`,
# read from the script so that the two can't drift apart.
proc layout_setting {script name} {
    set handle [open [file join [file dirname [info script]] $script]]
    set text [read $handle]
    close $handle
    set pattern [string map [list NAME $name] {^set NAME (\{[^\}]*\}|\S+)\s*(;#.*)?$}]
    if {![regexp -line $pattern $text -> value]} {
        error "no $name in layout/$script"
    }
    return [string trim $value "{}"]
}

# TAIL TO VSS
# 8 devices of 10 fingers in two rows, 6 source strips each; via1 on the lower 1.8 um of each
# strip, the rows' metal2 plates stacked to metal5 on either side of the 10 um slot on the axis
# (x -19.2 to -5 and 5 to 19.2), then metal5 and TopMetal1 over the tail rows (11 um wide) and on
# to the pin at the left edge (x -42.5). Over the slot only TopMetal1 carries the current, and the
# core's via5 stops at x -5.45 and 5.45.
set strips 48
set tail [sum \
    [expr {[wire metal1 1.5 0.26] / $strips}] \
    [via via1 0.2 1.8 $strips] \
    [parallel [via via2 14.0 4.4 2] [via via2 14.0 3.3 2]] \
    [parallel [via via3 14.0 4.4 2] [via via3 14.0 3.3 2]] \
    [parallel [via via4 14.0 4.4 2] [via via4 14.0 3.3 2]] \
    [parallel [via via5 37.6 10.1] [via via5 32.3 10.1]] \
    [spreadPieces 11.0 {{{metal5 metal6} 14.2} {metal6 10.0} {{metal5 metal6} 14.2}}] \
    [wire {metal5 metal6} 23.3 11.0]]

# VDD PLATE
# From the plate's right end (x 16) to the pin (x 42.5) over metal5 and TopMetal1, 5.7 um wide.
# Inside the plate metal1 to TopMetal1 run in parallel.
set plateLayers {metal1 metal2 metal3 metal4 metal5 metal6}
set plateRun [wire {metal5 metal6} 26.5 5.7]
set plateStack [sum [via via2 37.2 5.5] [via via3 37.2 5.5] [via via4 37.2 5.5] [via via5 36.5 4.8]]

# LOAD TO VDD
# 8 devices, 3 source strips each, about 3 um of strip and stub down to the rail, which the
# plate covers from x -21.4 to 16 with via1 over its 1.9 um.
set strips 24
set load [sum \
    [expr {[wire metal1 3.0 0.26] / $strips}] \
    [via via1 37.2 1.9] \
    $plateStack \
    [spread $plateLayers 34.0 5.7] \
    $plateRun]

# DAC TO VDD
# 5 rows of 19 units, each source on one via1 cut to its row's 0.24 um metal2 track. The tracks
# are tapped by 6 metal4 columns (one via2 and one via3 cut each), which rise to the plate at the
# dac's top edge (y 46.7 in the dac).
set columns [layout_setting dac.tcl vddColumns]
set rowY {17.2 22.2 27.2 32.2 37.2}
set top 46.7
set units 95
set sources {}
for {set column 1} {$column <= 19} {incr column} {
    lappend sources [expr {3.0 + 2.0 * $column + 0.69}]
}

# track sections: fed at both columns, or at one column past the last one
set edges [concat $columns 1e9]
set track 0.0
for {set i 0} {$i < [llength $columns]} {incr i} {
    set x0 [lindex $edges $i]
    set x1 [lindex $edges [expr {$i + 1}]]
    set inside [lmap x $sources {expr {$x > $x0 && $x <= $x1 ? $x : [continue]}}]
    if {[llength $inside] == 0} {
        continue
    }
    set share [expr {double([llength $inside]) / [llength $sources]}]
    if {$x1 > 1e8} {
        set length [expr {[lindex $inside end] - $x0}]
        set factor [expr {1.0 / 3}]
    } else {
        set length [expr {$x1 - $x0}]
        set factor [expr {1.0 / 12}]
    }
    set track [expr {$track + $share * $share * $factor * [wire metal2 $length 0.24]}]
}
set track [expr {$track / [llength $rowY]}]

# a column collects the rows below each of its segments
set drops {}
foreach y $rowY {
    set drop 0.0
    set levels [lsort -real [concat $rowY $top]]
    for {set i 0} {$i < [llength $levels] - 1} {incr i} {
        set y0 [lindex $levels $i]
        set y1 [lindex $levels [expr {$i + 1}]]
        if {$y0 < $y} {
            continue
        }
        set below [llength [lmap row $rowY {expr {$row <= $y0 ? 1 : [continue]}}]]
        set drop [expr {$drop + [wire metal4 [expr {$y1 - $y0}] 0.6] * $below / double([llength $rowY])}]
    }
    lappend drops $drop
}
set column [expr {[sum {*}$drops] / [llength $drops] / [llength $columns]}]
set sites [expr {[llength $columns] * [llength $rowY]}]

set dac [sum \
    [via via1 0.2 0.2 $units] \
    $track \
    [via via2 0.2 0.2 $sites] \
    [via via3 0.2 0.2 $sites] \
    $column \
    [via via4 37.2 5.5] \
    [via via5 36.5 4.8] \
    [spread $plateLayers 36.5 5.7] \
    $plateRun]

# BLEED TO VDD
# MBP and MBM with a source strip on every even finger edge and MBD with one, via1 on the upper
# 0.25 um of each 1.25 um strip, the row's plates stacked to the TopMetal1 bar (3.45 um wide),
# which runs 26.6 um from the row's end to the strap. The strap is metal5 with TopMetal2 over it,
# 2.7 um wide and 81.8 um between the 12 um landings; the lower landing holds the VDD pin.
set bleedFingers [layout_setting gm_pair.tcl bleedFingers]
if {![string is integer -strict $bleedFingers]} {
    error "bleedFingers in layout/gm_pair.tcl is not a count: $bleedFingers"
}
set strips [expr {2 * ($bleedFingers / 2 + 1) + 1}]
set bar [sum \
    [expr {[wire metal1 0.5 0.26] / $strips}] \
    [via via1 0.2 0.25 $strips] \
    [via via2 28.2 3.25] \
    [via via3 28.2 3.25] \
    [via via4 28.2 3.25] \
    [via via5 28.0 3.05] \
    [spread metal6 28.4 3.45] \
    [wire metal6 26.6 3.45]]
set overTop [sum [via via6 2.3 11.65] [wire metal7 81.8 2.7] [via via6 2.3 11.7] [via via5 1.8 11.2]]
set underTop [sum [via via5 1.8 11.15] [wire metal5 81.8 2.7]]
set bleed [expr {$bar + [parallel $overTop $underTop]}]

# RESULTS
foreach {name value} [list tail_vss $tail load_vdd $load dac_vdd $dac bleed_vdd $bleed] {
    puts [format "%s %.3f" $name $value]
}
