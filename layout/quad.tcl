load quad -silent
source [file join [file dirname [info script]] draw.tcl]

# single-cut via with square pads
proc via {type x y {pad 0.3}} {
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $type]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gencell puts a device's corner at the box, so move it to be centred on x, y
proc place {generator name x y args} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2
}

# FLOORPLAN
set pitch 2.0
set row {dummy M5 M6 M7 M8 M8 M7 M6 M5 dummy}
set source {M5 IP M6 IP M7 IN M8 IN}
set drain {M5 OUTP M6 OUTN M7 OUTP M8 OUTN}
set gate {M5 LP M6 LN M7 LN M8 LP}

# bus centres, 0.6 um wide
set bus_y {OUTP -4.6 OUTN -5.6 VSS -6.6 IP -7.6 IN -8.6 LP 4.6 LN 5.6}
set stripe_bottom -8.9
set stub_top 5.9
set feed_bottom 4.3

set ring_x 10.4
set ring_y 3.4
set ring_width 0.4

# SWITCH ROW
# Each switch is two halves of w 5 x nf 2 (10 um), outer stripes source and
# middle stripe drain, so the four switches form one common-centroid row.
set index 0
foreach name $row {
    set x [expr {($index - 4.5) * $pitch}]
    if {$name eq "dummy"} {
        place sg13g2::sg13_lv_nmos dummy$index $x 0 w 5 l 0.13 nf 2 \
            viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1
        rect metal1 [expr {$x - 0.64}] -$ring_y [expr {$x + 0.64}] $ring_y
    } else {
        place sg13g2::sg13_lv_nmos ${name}_$index $x 0 w 5 l 0.13 nf 2 \
            botc 0 conn_gates 1

        foreach offset {-0.51 0 0.51} {
            set xs [expr {$x + $offset}]
            rect metal2 [expr {$xs - 0.1}] $stripe_bottom [expr {$xs + 0.1}] -2.3
            if {$offset == 0} {
                set net [dict get $drain $name]
            } else {
                set net [dict get $source $name]
            }
            via via2 $xs [dict get $bus_y $net] 0.1
        }

        # Fill around the kit's gate via pads, whose notch against the stub fails M2.b.
        rect metal2 [expr {$x - 0.355}] 2.525 [expr {$x + 0.355}] 2.77
        rect metal2 [expr {$x - 0.1}] 2.6 [expr {$x + 0.1}] $stub_top
        via via2 $x [dict get $bus_y [dict get $gate $name]] 0.1
    }
    incr index
}

# BUSES
set row_end [expr {4.5 * $pitch + 0.8}]
foreach net {OUTP OUTN IP IN} {
    set y [dict get $bus_y $net]
    rect metal3 -$row_end [expr {$y - 0.3}] $row_end [expr {$y + 0.3}]
}
set gate_end [expr {3.5 * $pitch + 0.5}]
foreach net {LP LN} {
    set y [dict get $bus_y $net]
    rect metal3 -$gate_end [expr {$y - 0.3}] $gate_end [expr {$y + 0.3}]
}

# A grounded metal3 line between the output and input buses keeps each
# output's coupling to IP and IN equal.
set shield_y [dict get $bus_y VSS]
set shield_end [expr {$ring_x + $ring_width / 2}]
rect metal3 -$shield_end [expr {$shield_y - 0.3}] $shield_end [expr {$shield_y + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * $shield_end}]
    rect metal1 [expr {$x - 0.2}] [expr {$shield_y - 0.3}] [expr {$x + 0.2}] -$ring_y
    via via1 $x $shield_y 0.2
    via via2 $x $shield_y 0.2
}

# SUBSTRATE RING
set outer_x [expr {$ring_x + $ring_width}]
set outer_y [expr {$ring_y + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        -$outer_x -$outer_y $outer_x -$ring_y \
        -$outer_x $ring_y $outer_x $outer_y \
        -$outer_x -$outer_y -$ring_x $outer_y \
        $ring_x -$outer_y $outer_x $outer_y] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

# COUPLING CAPACITORS
# Top plate (metal6) is the LO input and the metal5 bottom plate the gate
# node. The caps, their metal5 feeds and the resistor drops mirror about
# x = 0 and all run down to the lower gate bus, so LP and LN see the same
# wire whichever bus they land on.
set cap_x 16.8
set cap_bottom 7.0
set cap_half 13.6
foreach {side name top net} {-1 C1 LOP LP 1 C2 LON LN} {
    set xc [expr {$side * $cap_x}]
    place sg13g2::cap_cmim $name $xc [expr {$cap_bottom + $cap_half}] w 26 l 26

    set inner [expr {$side * ($cap_x - $cap_half)}]
    set feed [expr {$side * 0.45}]
    set y [dict get $bus_y $net]
    rect metal5 [expr {min($inner + $side * 0.4, $feed)}] $cap_bottom \
        [expr {max($inner + $side * 0.4, $feed)}] [expr {$cap_bottom + 0.6}]
    rect metal5 [expr {$feed - 0.3}] $feed_bottom [expr {$feed + 0.3}] [expr {$cap_bottom + 0.6}]
    via via4 $feed $y
    via via3 $feed $y

    label_port $top metal6 [expr {$xc - 1}] [expr {$cap_bottom + $cap_half - 1}] \
        [expr {$xc + 1}] [expr {$cap_bottom + $cap_half + 1}]
}

# BIAS RESISTORS
set res_x 2.2
set res_half 10.11
set res_pad 9.78
foreach {side name bias net} {-1 R1 VLOP LP 1 R2 VLON LN} {
    set xr [expr {$side * $res_x}]
    set yr [expr {$cap_bottom + $res_half}]
    place sg13g2::rppd $name $xr $yr w 0.5 l 19 bar 0 vias 0 guard 0

    set y [dict get $bus_y $net]
    rect metal1 [expr {$xr - 0.23}] $feed_bottom [expr {$xr + 0.23}] [expr {$yr - $res_pad + 0.08}]
    via via1 $xr $y 0.2
    via via2 $xr $y 0.2

    set top [expr {$yr + $res_pad}]
    rect metal1 [expr {$xr - 0.23}] [expr {$top - 0.08}] [expr {$xr + 0.23}] [expr {$top + 0.6}]
    via via1 $xr [expr {$top + 0.4}] 0.2
    label_port $bias metal2 [expr {$xr - 0.2}] [expr {$top + 0.2}] [expr {$xr + 0.2}] [expr {$top + 0.6}]

    # Magic writes rppd without EXTBlock (111/0), so it is added over the
    # resistor's pSD as a mask hint.
    set lower [expr {$yr - $res_half}]
    set upper [expr {$yr + $res_half}]
    foreach value [list [expr {$xr - 0.43}] $lower [expr {$xr + 0.43}] $upper] {
        lappend extblock ${value}um
    }
}
property MASKHINTS_EXTBLOCK [join $extblock]

# PORTS
set label_x [expr {-$row_end + 0.3}]
foreach net {OUTP OUTN IP IN} {
    set y [dict get $bus_y $net]
    label_port $net metal3 [expr {$label_x - 0.3}] [expr {$y - 0.3}] [expr {$label_x + 0.3}] [expr {$y + 0.3}]
}
label_port VSS metal1 -$outer_x -$outer_y [expr {-$outer_x + 0.4}] [expr {-$outer_y + 0.4}]

gds write quad
quit -noprompt
