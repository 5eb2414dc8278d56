# Kit cells are read as they are, so the inverters keep the library's own layers.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load dac -silent
source [file join [file dirname [info script]] draw.tcl]
box 0 0 0 0

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# FLOORPLAN
# Rows are 5.0 apart: at 4.9 Magic bridged the pSD between rows and left holes under
# 0.25 um2 at the unit corners (pSD.l).
set pitchX 2.0
set pitchY 5.0
set colX0 3.0               ;# centre of array column 0
set rowY0 14.0              ;# centre of array row 0
set columns 21              ;# 19 active columns and the dummy ring
set rows 7                  ;# 5 active rows and the dummy ring
set ringX0 1.08
set ringX1 44.92
set ringY0 10.6
set ringY1 [expr {$rowY0 + ($rows - 1) * $pitchY + 3.2}]
set ringW 0.5
set edgeX0 0.5
set edgeX1 45.5
set invY -3.0               ;# inverter row origin
set gateY 1.6               ;# bottom of the switch gate contacts
set stripY0 1.97
set stripY1 5.83            ;# strip top for fingers up to 4 um
set lineS 2.5               ;# bit source lines
set lineP 3.6               ;# OUTP and OUTN
set lineC 4.7               ;# CT

# Unit cell pattern, the output of layout/dac_pattern.py, top active row first. Every row reads
# the same backwards as
# the row mirrored through the centre, so each bit is common-centroid about the
# single bit 0 unit.
set pattern {
    5M53M45M52M4M5M53M4
    4M541M545M5M5455M55
    M2M3M5M43034M5M3M2M
    55M5545M5M545M145M4
    4M35M5M4M25M54M35M5
}

# track offsets from the unit centre
array set track {VDD -1.8 S5 -1.34 SM -0.88 S4 -0.42 S3 0.04 S2 0.5 S1 0.96 S0 1.42}

proc unitX {column} {
    return [expr {$::colX0 + $column * $::pitchX}]
}

proc unitY {row} {
    return [expr {$::rowY0 + $row * $::pitchY}]
}

# UNIT ARRAY
# The generator puts the lower left corner of the bounding box at the box, and
# getcell copies that first unit.
box [um [expr {[unitX 0] - 1.15}]] [um [expr {[unitY 0] - 2.405}]] \
    [um [expr {[unitX 0] - 1.15}]] [um [expr {[unitY 0] - 2.405}]]
magic::gencell sg13g2::sg13_lv_pmos unit_0_0 w 4.0 l 1.0 nf 1 \
    viasrc 0 viadrn 0 viagate 0 botc 0
set unitCell [lindex [cellname list children dac] 0]

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row == 0 && $column == 0} {
            continue
        }
        set x [expr {[unitX $column] - 1.15}]
        set y [expr {[unitY $row] - 2.405}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $unitCell
    }
}

# dummy units, gate, drain and source joined
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} {
            continue
        }
        set x [unitX $column]
        set y [unitY $row]
        rect metal1 [expr {$x - 0.82}] [expr {$y + 1.6}] [expr {$x + 0.82}] [expr {$y + 2.305}]
    }
}

# dummy ties to the ring
foreach row [list 0 [expr {$rows - 1}]] {
    set y [unitY $row]
    rect metal1 $ringX0 [expr {$y + 2.045}] $ringX1 [expr {$y + 2.305}]
}
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [unitY $row]
    rect metal1 $ringX0 [expr {$y + 2.045}] [expr {[unitX 0] + 0.82}] [expr {$y + 2.305}]
    rect metal1 [expr {[unitX [expr {$columns - 1}]] - 0.82}] [expr {$y + 2.045}] $ringX1 [expr {$y + 2.305}]
}

# NWELL TIE RING
rect nsd $ringX0 $ringY0 $ringX1 [expr {$ringY0 + $ringW}]
rect nsd $ringX0 [expr {$ringY1 - $ringW}] $ringX1 $ringY1
rect nsd $ringX0 $ringY0 [expr {$ringX0 + $ringW}] $ringY1
rect nsd [expr {$ringX1 - $ringW}] $ringY0 $ringX1 $ringY1
set inset 0.17
rect nsc [expr {$ringX0 + $inset}] [expr {$ringY0 + $inset}] [expr {$ringX1 - $inset}] [expr {$ringY0 + $ringW - $inset}]
rect nsc [expr {$ringX0 + $inset}] [expr {$ringY1 - $ringW + $inset}] [expr {$ringX1 - $inset}] [expr {$ringY1 - $inset}]
rect nsc [expr {$ringX0 + $inset}] [expr {$ringY0 + $ringW + 0.3}] [expr {$ringX0 + $ringW - $inset}] [expr {$ringY1 - $ringW - 0.3}]
rect nsc [expr {$ringX1 - $ringW + $inset}] [expr {$ringY0 + $ringW + 0.3}] [expr {$ringX1 - $inset}] [expr {$ringY1 - $ringW - 0.3}]
rect metal1 $ringX0 $ringY0 $ringX1 [expr {$ringY0 + $ringW}]
rect metal1 $ringX0 [expr {$ringY1 - $ringW}] $ringX1 $ringY1
rect metal1 $ringX0 $ringY0 [expr {$ringX0 + $ringW}] $ringY1
rect metal1 [expr {$ringX1 - $ringW}] $ringY0 $ringX1 $ringY1

# SWITCH ROW
# Each bit's inverters sit under its switch pair, placed so that both inverter
# outputs rise straight into the gate contacts.
proc steer {name w nf cx} {
    set halfX [expr {0.255 * $nf + 0.46}]
    set lowY [expr {$::gateY - 0.07}]
    box [um [expr {$cx - $halfX}]] [um $lowY] [um [expr {$cx - $halfX}]] [um $lowY]
    if {$nf > 1} {
        set connect 1
    } else {
        set connect 0
    }
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf $nf \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates $connect
    # strips over the whole finger and the common line field
    set topY [expr {$::stripY1 + max($w - 4.0, 0.0)}]
    for {set f 0} {$f <= $nf} {incr f} {
        set sx [expr {$cx - 0.255 * $nf + 0.51 * $f}]
        rect metal1 [expr {$sx - 0.13}] $::stripY0 [expr {$sx + 0.13}] $topY
    }
}

proc strips {nf cx parity} {
    set result {}
    for {set f $parity} {$f <= $nf} {incr f 2} {
        lappend result [expr {$cx - 0.255 * $nf + 0.51 * $f}]
    }
    return $result
}

# gate contact pad with the via from the inverter output
proc gateTap {x} {
    rect metal1 [expr {$x - 0.15}] [expr {$::gateY - 0.15}] [expr {$x + 0.15}] [expr {$::gateY + 0.16}]
    rect metal2 [expr {$x - 0.15}] [expr {$::invY + 2.75}] [expr {$x + 0.15}] [expr {$::gateY + 0.15}]
    via via1 $x [expr {$::gateY + 0.005}]
}

# Fingers are up to 8 um wide because the extracted netlist keeps one transistor
# per finger, and every one of them costs simulation time. The inverter origins
# are fixed, which keeps the D ports in place and each pair under its trunk.
set bits {
    5 4 8.0 5.51
    4 2 8.0 13.43
    3 1 8.0 18.29
    2 1 4.0 22.08
    1 1 2.0 25.56
    0 1 1.0 29.04
}   ;# bit, fingers, finger width, inverter origin
set edgeY0 [expr {$invY - 1.0}]
set outpStrips {}
set ctStrips {}
foreach {bit nf w invX} $bits {
    set outB [expr {$invX + 0.97}]
    if {$nf == 1} {
        set xp $outB
        set spread 1.44
    } else {
        set halfA [expr {0.255 * $nf + 0.15}]
        set xp [expr {$outB - 0.255 * $nf + 0.15}]
        set spread [expr {2 * $halfA + 0.6}]
    }
    set xc [expr {$xp + $spread}]
    steer XMP$bit $w $nf $xp
    steer XMC$bit $w $nf $xc

    # inverters
    box [um $invX] [um $invY] [um $invX] [um $invY]
    getcell sg13g2_inv_1
    box [um [expr {$invX + 1.44}]] [um $invY] [um [expr {$invX + 1.44}]] [um $invY]
    getcell sg13g2_inv_1
    rect metal1 [expr {$invX + 0.86}] [expr {$invY + 1.55}] [expr {$invX + 2.04}] [expr {$invY + 1.82}]
    foreach out [list $outB [expr {$outB + 1.44}]] {
        via via1 $out [expr {$invY + 2.9}]
        gateTap $out
    }

    # data input down to the cell edge
    set inX [expr {$invX + 0.47}]
    via via1 $inX [expr {$invY + 1.685}]
    rect metal2 [expr {$inX - 0.15}] $edgeY0 [expr {$inX + 0.15}] [expr {$invY + 1.83}]
    pin D$bit metal2 [expr {$inX - 0.15}] $edgeY0 [expr {$inX + 0.15}] [expr {$edgeY0 + 0.3}]

    # bit source line and trunk foot
    set sources [concat [strips $nf $xp 1] [strips $nf $xc 1]]
    rect metal2 [expr {[lindex $sources 0] - 0.2}] [expr {$lineS - 0.15}] \
        [expr {[lindex $sources end] + 0.2}] [expr {$lineS + 0.15}]
    foreach sx $sources {
        via via1 $sx $lineS
    }
    set trunkX(S$bit) [expr {($xp + $xc) / 2.0}]

    foreach sx [strips $nf $xp 0] {
        via via1 $sx $lineP
        lappend outpStrips $sx
    }
    foreach sx [strips $nf $xc 0] {
        via via1 $sx $lineC
        lappend ctStrips $sx
    }
}

# mid-scale switch, gate held at VSS
set msFingers 4
set xm 34.71
steer XMMS 8.0 $msFingers $xm
set sources [strips $msFingers $xm 1]
rect metal2 [expr {[lindex $sources 0] - 0.2}] [expr {$lineS - 0.15}] \
    [expr {[lindex $sources end] + 0.2}] [expr {$lineS + 0.15}]
foreach sx $sources {
    via via1 $sx $lineS
}
set trunkX(SM) $xm
set drains [strips $msFingers $xm 0]
foreach sx $drains {
    via via1 $sx $lineP
}
rect metal2 [expr {[lindex $drains 0] - 0.2}] [expr {$lineP - 0.15}] $edgeX1 [expr {$lineP + 0.15}]
pin OUTN metal2 [expr {$edgeX1 - 0.4}] [expr {$lineP - 0.15}] $edgeX1 [expr {$lineP + 0.15}]
rect metal1 [expr {$xm - 0.15}] [expr {$gateY - 0.15}] [expr {$xm + 0.15}] [expr {$gateY + 0.16}]
rect metal2 [expr {$xm - 0.15}] [expr {$invY - 0.15}] [expr {$xm + 0.15}] [expr {$gateY + 0.15}]
via via1 $xm [expr {$gateY + 0.005}]
via via1 $xm $invY

# output lines
rect metal2 $edgeX0 [expr {$lineP - 0.15}] [expr {[lindex $outpStrips end] + 0.2}] [expr {$lineP + 0.15}]
pin OUTP metal2 $edgeX0 [expr {$lineP - 0.15}] [expr {$edgeX0 + 0.4}] [expr {$lineP + 0.15}]
rect metal2 [expr {[lindex $ctStrips 0] - 0.2}] [expr {$lineC - 0.15}] $edgeX1 [expr {$lineC + 0.15}]
pin CT metal2 [expr {$edgeX1 - 0.4}] [expr {$lineC - 0.15}] $edgeX1 [expr {$lineC + 0.15}]

# INVERTER ROW SUPPLIES
set rowEnd [expr {$xm + 2.6}]
rect metal1 $ringX0 [expr {$invY + 3.56}] $rowEnd [expr {$invY + 4.0}]
rect metal1 $ringX0 [expr {$invY - 0.22}] $rowEnd [expr {$invY + 0.22}]
rect metal1 $ringX0 [expr {$invY + 3.56}] [expr {$ringX0 + $ringW}] $ringY0
pin VSS metal1 $ringX0 [expr {$invY - 0.22}] [expr {$ringX0 + 0.4}] [expr {$invY + 0.22}]

# substrate tie beside the mid-scale switch
rect psd [expr {$xm - 1.8}] [expr {$invY - 0.15}] [expr {$xm + 1.8}] [expr {$invY + 0.15}]
rect psc [expr {$xm - 1.73}] [expr {$invY - 0.08}] [expr {$xm + 1.73}] [expr {$invY + 0.08}]

# one well over the array, the switches and the inverter p-devices
rect nwell [expr {$ringX0 - 0.4}] [expr {$invY + 1.75}] [expr {$ringX1 + 0.4}] [expr {$ringY1 + 0.4}]

# ARRAY ROUTING
set trunkX(PB) 40.0
set trunkTop(PB) [expr {$ringY1 + 0.4}]
foreach net {S5 S4 S3 S2 S1 S0 SM} {
    set trunkTop($net) $lineS
}

for {set row 1} {$row < $rows - 1} {incr row} {
    set line [string trim [lindex $pattern [expr {$rows - 2 - $row}]]]
    set y [unitY $row]
    array unset drainVias
    set sourceVias {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [unitX $column]
        set net S[string index $line [expr {$column - 1}]]
        lappend drainVias($net) [expr {$x - 0.69}]
        lappend sourceVias [expr {$x + 0.69}]
    }

    # gate bus and bias tap
    rect metal1 [expr {[unitX 1] - 0.48}] [expr {$y + 2.045}] [expr {[unitX [expr {$columns - 2}]] + 0.48}] [expr {$y + 2.305}]
    set pbY [expr {$y + 2.175}]
    rect metal2 [expr {$trunkX(PB) - 0.5}] [expr {$pbY - 0.12}] [expr {$trunkX(PB) + 0.15}] [expr {$pbY + 0.12}]
    via via1 [expr {$trunkX(PB) - 0.35}] $pbY
    via via2 $trunkX(PB) $pbY
    if {$row == 1} {
        set trunkBottom(PB) [expr {$pbY - 0.12}]
    }

    # supply track
    set ty [expr {$y + $track(VDD)}]
    rect metal2 [expr {$ringX0 + 0.05}] [expr {$ty - 0.12}] [expr {$ringX1 - 0.05}] [expr {$ty + 0.12}]
    foreach sx [concat $sourceVias [expr {$ringX0 + 0.25}] [expr {$ringX1 - 0.25}]] {
        via via1 $sx $ty
    }

    # drain tracks to their trunks
    foreach net [array names drainVias] {
        set ty [expr {$y + $track($net)}]
        set xs [lsort -real [concat $drainVias($net) $trunkX($net)]]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.12}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.12}]
        foreach sx $drainVias($net) {
            via via1 $sx $ty
        }
        via via2 $trunkX($net) $ty
        set trunkTop($net) [expr {max($trunkTop($net), $ty + 0.12)}]
    }
}

# trunks
foreach net {S5 S4 S3 S2 S1 S0 SM} {
    rect metal3 [expr {$trunkX($net) - 0.15}] [expr {$lineS - 0.15}] [expr {$trunkX($net) + 0.15}] $trunkTop($net)
    via via2 $trunkX($net) $lineS
}
rect metal3 [expr {$trunkX(PB) - 0.15}] $trunkBottom(PB) [expr {$trunkX(PB) + 0.15}] $trunkTop(PB)

# VDD COLUMNS
# Metal4 columns, clear of the trunks, tie every row's supply track to the top edge, where the
# core's VDD plate lands on them, so the units draw no current around the metal1 ring.
set vddColumns {2.5 11.0 17.5 25.5 32.7 37.4}
foreach x $vddColumns {
    for {set row 1} {$row < $rows - 1} {incr row} {
        set ty [expr {[unitY $row] + $track(VDD)}]
        rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        via via2 $x $ty
        via via3 $x $ty
    }
    rect metal4 [expr {$x - 0.3}] [expr {[unitY 1] + $track(VDD) - 0.3}] [expr {$x + 0.3}] $ringY1
}

pin PB metal3 [expr {$trunkX(PB) - 0.15}] [expr {$trunkTop(PB) - 0.4}] [expr {$trunkX(PB) + 0.15}] $trunkTop(PB)
pin VDD metal1 [expr {$ringX0 + 2.0}] [expr {$ringY1 - $ringW}] [expr {$ringX0 + 2.6}] $ringY1

gds write dac
quit -noprompt
