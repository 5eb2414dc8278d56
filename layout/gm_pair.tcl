load gm_pair -silent
source [file join [file dirname [info script]] draw.tcl]
box 0 0 0 0

# Device origins are at their centres, so place by the centre of the bounding box.
proc place {kind name cx cy rotation args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    if {$rotation != 0} {
        rotate $rotation
    }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$cx - ($x1 - $x0) / 2.0}]] [um [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# FLOORPLAN
# From the bottom: substrate tie, two tail rows with the slave diode beside them, the
# degeneration resistor, the pair row with its gate buses, the bleed row and the caps.
set xc 38.2                 ;# symmetry axis
set tailRows {5.0 11.4}     ;# tail row centres
set tailPitch 9.6
set tailPatterns {{A B B A} {B A A B}}
set strip 0.88              ;# finger pitch at l 0.5
set resY 16.9               ;# degeneration resistor centre
set yPair 24.6              ;# pair row centre
set pitch 1.8               ;# pair unit pitch
set pattern {D A B B A A B B A A B B A A B B A D}
set tieX 16.86              ;# pair row tie offset from the axis
set resCentre 28.0          ;# bias resistor centre offset from the axis
set contact 9.78            ;# bias resistor contact offset from its centre
set yBleed 32.9             ;# bleed row device origin
set bleedX 6.6              ;# MBP and MBM centre offset from the axis
set capBottom 38.0
set capHalf 18.85           ;# half the bottom plate side
set rowHalf 19.2            ;# tail rows and their supply plates
set spX 20.0                ;# SP riser offset from the axis
set snX 20.8                ;# SN riser offset from the axis

# TAIL ROWS
# Each row carries its own VSS plate under the lower half of the fingers and the SP and SN
# straps over the upper half; sources drop on via1 to the plate, drains to their strap.
set tailFet {w 5.0 l 0.5 nf 10 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1}
set strapSP {0.05 1.05}
set strapSN {1.35 2.35}
foreach y $tailRows kinds $tailPatterns row {0 1} {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$xc + ($k - 1.5) * $tailPitch}]
        set kind [lindex $kinds $k]
        place sg13_lv_nmos m0_${row}_$k $x $y 0 {*}$tailFet
        set strap [expr {$kind eq "A" ? $strapSP : $strapSN}]

        for {set f 0} {$f <= 10} {incr f} {
            set sx [expr {$x + ($f - 5) * $strip}]
            if {$f % 2 == 0} {
                rect via1 [expr {$sx - 0.1}] [expr {$y - 2.2}] [expr {$sx + 0.1}] [expr {$y - 0.4}]
            } else {
                rect via1 [expr {$sx - 0.1}] [expr {$y + [lindex $strap 0] + 0.1}] [expr {$sx + 0.1}] [expr {$y + [lindex $strap 1] - 0.1}]
            }
        }
    }

    # NB bus under the gate contacts
    rect metal1 [expr {$xc - $rowHalf - 0.5}] [expr {$y - 3.6}] [expr {$xc + $rowHalf + 0.5}] [expr {$y - 2.545}]

    foreach strap [list $strapSP $strapSN] {
        rect metal2 [expr {$xc - $snX - 0.3}] [expr {$y + [lindex $strap 0]}] [expr {$xc + $snX + 0.3}] [expr {$y + [lindex $strap 1]}]
    }
}

# NB risers joining the two rows' buses
foreach sign {-1 1} {
    set x [expr {$xc + $sign * ($rowHalf + 0.3)}]
    rect metal1 [expr {$x - 0.2}] [expr {[lindex $tailRows 0] - 3.6}] [expr {$x + 0.2}] [expr {[lindex $tailRows 1] - 2.545}]
}

# substrate tie row
set tieHalf 26.6
rect psd [expr {$xc - $tieHalf}] 0.2 [expr {$xc + $tieHalf}] 1.0
rect psc [expr {$xc - $tieHalf + 0.2}] 0.45 [expr {$xc + $tieHalf - 0.2}] 0.75
rect metal1 [expr {$xc - $tieHalf}] 0.2 [expr {$xc + $tieHalf}] 1.0
rect via1 [expr {$xc - $tieHalf + 0.5}] 0.5 [expr {$xc + $tieHalf - 0.5}] 0.7

# SLAVE DIODE AND BLEED MIRROR INPUT
# D MD MBN D beside the lower tail row, on its NB bus. The dummies take their gate contact on top,
# so the bus passes under them narrowed.
set yDiode [lindex $tailRows 0]
set diodeFet {w 5.0 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1}
set dummyFet {w 5.0 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 1}
set mdX [expr {$xc - 22.2}]
set mbnX [expr {$xc - 23.8}]
foreach {name x} [list md $mdX mbn $mbnX] {
    place sg13_lv_nmos $name $x $yDiode 0 {*}$diodeFet
    rect via1 [expr {$x - 0.54}] [expr {$yDiode - 2.2}] [expr {$x - 0.34}] [expr {$yDiode - 0.4}]
    rect metal1 [expr {$x - 0.44}] [expr {$yDiode - 3.6}] [expr {$x + 0.44}] [expr {$yDiode - 2.545}]
}
foreach {name x} [list dummy_md_0 [expr {$xc - 20.6}] dummy_md_1 [expr {$xc - 25.4}]] {
    place sg13_lv_nmos $name $x $yDiode 0 {*}$dummyFet
    rect metal1 [expr {$x - 0.57}] [expr {$yDiode - 2.525}] [expr {$x + 0.57}] [expr {$yDiode + 2.705}]
    rect via1 [expr {$x - 0.3}] [expr {$yDiode - 2.2}] [expr {$x + 0.3}] [expr {$yDiode - 0.4}]
}
rect metal1 [expr {$xc - 27.6}] [expr {$yDiode - 3.6}] [expr {$xc - $rowHalf - 0.5}] [expr {$yDiode - 2.75}]

# MD drain onto its own gate bus
rect metal1 [expr {$mdX + 0.31}] [expr {$yDiode - 3.6}] [expr {$mdX + 0.57}] [expr {$yDiode - 2.3}]

# MBN drain up to PBL
set pblX [expr {$mbnX + 0.44}]
rect via1 [expr {$pblX - 0.1}] [expr {$yDiode + 0.3}] [expr {$pblX + 0.1}] [expr {$yDiode + 2.2}]
rect metal2 [expr {$pblX - 0.2}] [expr {$yDiode + 0.2}] [expr {$pblX + 0.2}] [expr {$yDiode + 2.3}]
rect via2 [expr {$pblX - 0.1}] [expr {$yDiode + 0.3}] [expr {$pblX + 0.1}] [expr {$yDiode + 2.2}]

# VSS PLATES
# metal2 under each row, stacked to a metal5 plate on each side. Metal3 to metal5 leave a slot
# 10 um wide on the axis for the core's IP and IN wires, which otherwise lay between two plates
# and took 15 fF each; the two halves meet on metal2 and on the core's TopMetal1.
set slot 5.0
set plates [list [list 0.2 [expr {[lindex $tailRows 0] - 0.2}]] \
    [list [expr {[lindex $tailRows 1] - 3.7}] [expr {[lindex $tailRows 1] - 0.2}]]]
set vssTop [expr {[lindex $tailRows 1] - 0.2}]
rect metal2 [expr {$xc - 26.2}] 0.2 [expr {$xc + $rowHalf}] [expr {[lindex $tailRows 0] - 0.2}]
foreach band $plates {
    lassign $band y0 y1
    rect metal2 [expr {$xc - $rowHalf}] $y0 [expr {$xc + $rowHalf}] $y1
    foreach {x0 x1} [list [expr {$xc - $rowHalf}] [expr {$xc - $slot}] [expr {$xc + $slot}] [expr {$xc + $rowHalf}]] {
        rect metal3 $x0 $y0 $x1 $y1
        rect metal4 $x0 $y0 $x1 $y1
        foreach via {via2 via3 via4} {
            rect $via [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
        }
    }
}
rect metal5 0.0 0.2 [expr {$xc - $slot}] $vssTop
rect metal5 [expr {$xc + $slot}] 0.2 [expr {2 * $xc}] $vssTop

# DEGENERATION RESISTOR
# One body on the axis, SP on the left contact and SN on the right, each dropped on metal3 to the
# upper tail row's strap.
set rdLength 1.3
place rppd rd $xc $resY 90 w 4.0 l $rdLength bar 0 vias 0 guard 0
set rdContact [expr {$rdLength / 2 + 0.28}]
foreach {sign strap} [list -1 $strapSP 1 $strapSN] {
    set px [expr {$xc + $sign * $rdContact}]
    rect metal1 [expr {$px - 0.2}] [expr {$resY - 1.9}] [expr {$px + 0.2}] [expr {$resY + 1.9}]
    rect via1 [expr {$px - 0.1}] [expr {$resY - 1.7}] [expr {$px + 0.1}] [expr {$resY + 1.7}]
    rect metal2 [expr {$px - 0.2}] [expr {$resY - 1.9}] [expr {$px + 0.2}] [expr {$resY + 1.9}]
    rect via2 [expr {$px - 0.1}] [expr {$resY - 1.7}] [expr {$px + 0.1}] [expr {$resY + 1.7}]
    set s0 [expr {[lindex $tailRows 1] + [lindex $strap 0]}]
    set s1 [expr {[lindex $tailRows 1] + [lindex $strap 1]}]
    rect metal3 [expr {$px - 0.2}] $s0 [expr {$px + 0.2}] [expr {$resY + 1.9}]
    rect via2 [expr {$px - 0.1}] [expr {$s0 + 0.1}] [expr {$px + 0.1}] [expr {$s1 - 0.1}]
}

# PAIR ROW
set pairFet {w 5.0 l 0.13 nf 2 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
set gpBus [list [expr {$yPair + 3.2}] [expr {$yPair + 4.0}]]
set gnBus [list [expr {$yPair + 4.5}] [expr {$yPair + 5.3}]]
set ipStrap [list [expr {$yPair - 2.35}] [expr {$yPair - 0.35}]]
set inStrap [list [expr {$yPair + 0.05}] [expr {$yPair + 2.05}]]
set pairSP [list [expr {$yPair - 4.1}] [expr {$yPair - 3.45}]]
set pairSN [list [expr {$yPair - 5.1}] [expr {$yPair - 4.35}]]
set riserTop [lindex $gnBus 1]
set shields [list [list [expr {$yPair - 3.2}] [expr {$yPair - 2.6}]] \
    [list [expr {$yPair + 2.3}] [expr {$yPair + 2.9}]] \
    [list [expr {$yPair + 5.6}] [expr {$yPair + 6.2}]]]
set centre [expr {([llength $pattern] - 1) / 2.0}]

for {set i 0} {$i < [llength $pattern]} {incr i} {
    set kind [lindex $pattern $i]
    set x [expr {$xc + ($i - $centre) * $pitch}]
    place sg13_lv_nmos m12_$i $x $yPair 0 {*}$pairFet

    if {$kind eq "D"} {
        # dummy: strips and gate shorted on metal1
        rect metal1 [expr {$x - 0.64}] [expr {$yPair - 2.525}] [expr {$x + 0.64}] [expr {$yPair + 2.705}]
        continue
    }

    if {$kind eq "A"} {
        lassign $ipStrap d0 d1
        lassign $gpBus g0 g1
        lassign $pairSP s0 s1
    } else {
        lassign $inStrap d0 d1
        lassign $gnBus g0 g1
        lassign $pairSN s0 s1
    }

    # sources down to their strap
    foreach side {-0.51 0.51} {
        set sx [expr {$x + $side}]
        rect metal1 [expr {$sx - 0.13}] $s0 [expr {$sx + 0.13}] [expr {$yPair - 2.4}]
        rect via1 [expr {$sx - 0.1}] [expr {$s0 + 0.1}] [expr {$sx + 0.1}] [expr {$s1 - 0.1}]
    }

    # gate riser crossing both gate buses
    rect metal1 [expr {$x - 0.15}] [expr {$yPair + 2.545}] [expr {$x + 0.15}] $riserTop

    rect via1 [expr {$x - 0.1}] [expr {$d0 + 0.1}] [expr {$x + 0.1}] [expr {$d1 - 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {($g0 + $g1) / 2 - 0.1}] [expr {$x + 0.1}] [expr {($g0 + $g1) / 2 + 0.1}]
}

# drain and source straps
set strapHalf [expr {($centre - 1) * $pitch + 0.3}]
rect metal2 [expr {$xc - $strapHalf}] [lindex $ipStrap 0] [expr {$xc + $strapHalf}] [lindex $ipStrap 1]
rect metal2 [expr {$xc - $strapHalf}] [lindex $inStrap 0] [expr {$xc + $strapHalf}] [lindex $inStrap 1]
foreach strap [list $pairSP $pairSN] {
    rect metal2 [expr {$xc - $snX - 0.3}] [lindex $strap 0] [expr {$xc + $snX + 0.3}] [lindex $strap 1]
}

# SP and SN risers at both row ends, from the lower tail row to the pair
foreach sign {-1 1} {
    foreach {offset net pairStrap tailStrap} [list $spX SP $pairSP $strapSP $snX SN $pairSN $strapSN] {
        set x [expr {$xc + $sign * $offset}]
        set bottom [expr {[lindex $tailRows 0] + [lindex $tailStrap 0]}]
        rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [lindex $pairStrap 1]
        set landings [list [expr {([lindex $pairStrap 0] + [lindex $pairStrap 1]) / 2}]]
        foreach y $tailRows {
            lappend landings [expr {$y + ([lindex $tailStrap 0] + [lindex $tailStrap 1]) / 2}]
        }
        foreach y $landings {
            via via2 $x $y
        }
    }
}

# row end ties, joined to the dummies
foreach sign {-1 1} {
    set tx [expr {$xc + $sign * $tieX}]
    rect psd [expr {$tx - 0.3}] [expr {$yPair - 2.5}] [expr {$tx + 0.3}] [expr {$yPair + 2.4}]
    rect psc [expr {$tx - 0.15}] [expr {$yPair - 2.3}] [expr {$tx + 0.15}] [expr {$yPair + 2.2}]
    rect metal1 [expr {$tx - 0.3}] [expr {$yPair - 2.5}] [expr {$tx + 0.3}] [expr {$yPair + 2.4}]
    set dx [expr {$xc + $sign * $centre * $pitch}]
    rect metal1 [expr {min($tx, $dx)}] [expr {$yPair - 0.5}] [expr {max($tx, $dx)}] [expr {$yPair + 0.5}]
    rect via1 [expr {$tx - 0.1}] [expr {$yPair - 2.2}] [expr {$tx + 0.1}] [expr {$yPair + 2.1}]
    rect metal2 [expr {$tx - 0.2}] [lindex $shields 0 0] [expr {$tx + 0.2}] [lindex $shields 1 1]
}

# VSS shields on metal2 between and around the drain straps and gate buses, so that IP and IN, and
# GP and GN, each see one shield and one partner. The ties reach the shields and, over metal3,
# the upper tail row's plate.
foreach band $shields {
    rect metal2 [expr {$xc - $tieX - 0.2}] [lindex $band 0] [expr {$xc + $tieX + 0.2}] [lindex $band 1]
}
foreach sign {-1 1} {
    set tx [expr {$xc + $sign * $tieX}]
    rect metal3 [expr {$tx - 0.2}] [lindex $plates 1 0] [expr {$tx + 0.2}] [lindex $shields 0 1]
    rect metal3 [expr {$tx - 0.2}] [lindex $shields 1 0] [expr {$tx + 0.2}] [lindex $shields 2 1]
    foreach band $shields {
        via via2 $tx [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
    }
}

# BIAS RESISTORS
set resistor {w 0.5 l 19 bar 0 vias 0 guard 0}
place rppd r1 [expr {$xc - $resCentre}] $yPair 90 {*}$resistor
place rppd r2 [expr {$xc + $resCentre}] $yPair 90 {*}$resistor

# Magic writes rppd without EXTBlock, so the block is given as mask hints over each body.
set hints {}
foreach {rx ry halfX halfY} [list [expr {$xc - $resCentre}] $yPair 10.11 0.43 \
    [expr {$xc + $resCentre}] $yPair 10.11 0.43 $xc $resY [expr {$rdLength / 2 + 0.61}] 2.2] {
    foreach value [list [expr {$rx - $halfX}] [expr {$ry - $halfY}] [expr {$rx + $halfX}] [expr {$ry + $halfY}]] {
        lappend hints [format %.3f $value]
    }
}
property MASKHINTS_EXTBLOCK $hints

# resistor end pads
foreach sign {-1 1} {
    foreach end {-1 1} {
        set px [expr {$xc + $sign * ($resCentre + $end * $contact)}]
        rect metal1 [expr {$px - 0.2}] [expr {$yPair - 0.3}] [expr {$px + 0.2}] [expr {$yPair + 0.3}]
        rect via1 [expr {$px - 0.1}] [expr {$yPair - 0.1}] [expr {$px + 0.1}] [expr {$yPair + 0.1}]
    }
}

# VRF from the outer ends, on a metal4 line over the gate buses
set vrfLine [list [expr {$yPair + 6.4}] [expr {$yPair + 7.0}]]
set vrfY [expr {([lindex $vrfLine 0] + [lindex $vrfLine 1]) / 2}]
foreach sign {-1 1} {
    set px [expr {$xc + $sign * ($resCentre + $contact)}]
    rect metal2 [expr {$px - 0.2}] [expr {$yPair - 0.3}] [expr {$px + 0.2}] [expr {$vrfY + 0.3}]
    rect metal3 [expr {$px - 0.3}] [expr {$vrfY - 0.3}] [expr {$px + 0.3}] [expr {$vrfY + 0.3}]
    via via2 $px $vrfY
    via via3 $px $vrfY
}
set outer [expr {$resCentre + $contact + 0.3}]
rect metal4 [expr {$xc - $outer}] [lindex $vrfLine 0] [expr {$xc + $outer}] [lindex $vrfLine 1]

# GATE BUSES
set inner [expr {$resCentre - $contact}]
lassign $gpBus g0 g1
rect metal2 [expr {$xc - $inner - 0.4}] $g0 [expr {$xc + $strapHalf}] $g1
rect metal2 [expr {$xc - $inner - 0.2}] [expr {$yPair - 0.3}] [expr {$xc - $inner + 0.2}] $g1
lassign $gnBus g0 g1
rect metal2 [expr {$xc - $strapHalf}] $g0 [expr {$xc + $inner + 0.4}] $g1
rect metal2 [expr {$xc + $inner - 0.2}] [expr {$yPair - 0.3}] [expr {$xc + $inner + 0.2}] $g1

# The gate nets are labelled, not made ports, so that the extracted netlist keeps their names
# for the model's probe of the RF coupling.
foreach {name bus sign} [list GP $gpBus -1 GN $gnBus 1] {
    lassign $bus g0 g1
    set gx [expr {$xc + $sign * ($inner - 0.2)}]
    box [um [expr {$gx - 0.2}]] [um $g0] [um [expr {$gx + 0.2}]] [um $g1]
    label $name center metal2
}

# BLEED ROW
# D MBP MBD MBM D in one well, MBP and MBM mirror images about MBD on the axis. Gate contacts
# below on the PBL bus, drains to the IP and IN straps over the lower half of the fingers,
# sources and the well tie to the VDD plates over the upper half.
set bleedFet {w 1.25 l 0.5 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1}
set bleedFingers 10
set bleedHalf 14.2
set low [expr {$yBleed - 0.625}]        ;# bottom edge of the 1.25 um fingers
set wellTop [expr {$yBleed + 2.9}]
set vddPlate [list [expr {$yBleed + 0.15}] [expr {$yBleed + 3.6}]]
set drainStrap [list [expr {$yBleed - 0.6}] [expr {$yBleed - 0.09}]]   ;# 0.24 below the VDD plate, the wide-line space (M2.e)
set sourceVia [list [expr {$yBleed + 0.25}] [expr {$yBleed + 0.5}]]
set drainVia [list [expr {$yBleed - 0.42}] [expr {$yBleed - 0.18}]]   ;# clear of the PBL bus
set pblBus [list [expr {$low - 0.5}] [expr {$low - 0.045}]]
set pblEnd 12.2                         ;# PBL bus half length, clear of the dummies

# the generator's box sits 0.065 above the device origin
place sg13_lv_pmos mbd $xc [expr {$yBleed + 0.065}] 0 {*}$bleedFet nf 1
foreach sign {-1 1} {
    place sg13_lv_pmos [expr {$sign < 0 ? "mbp" : "mbm"}] [expr {$xc + $sign * $bleedX}] [expr {$yBleed + 0.065}] 0 {*}$bleedFet nf $bleedFingers
    set dx [expr {$xc + $sign * 13.2}]
    place sg13_lv_pmos dummy_bleed_$sign $dx [expr {$yBleed + 0.065}] 0 {*}$bleedFet nf 1
    rect metal1 [expr {$dx - 0.57}] [expr {$low - 0.205}] [expr {$dx + 0.57}] [expr {$yBleed + 0.65}]
    rect via1 [expr {$dx - 0.3}] [lindex $sourceVia 0] [expr {$dx + 0.3}] [lindex $sourceVia 1]

    # strips counted from the outer end, so the two devices are mirror images
    for {set k 0} {$k <= $bleedFingers} {incr k} {
        set sx [expr {$xc + $sign * ($bleedX + 0.44 * $bleedFingers - 0.88 * $k)}]
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 0.1}] [lindex $sourceVia 0] [expr {$sx + 0.1}] [lindex $sourceVia 1]
        } else {
            rect via1 [expr {$sx - 0.1}] [lindex $drainVia 0] [expr {$sx + 0.1}] [lindex $drainVia 1]
        }
    }
    set x0 [expr {$xc + $sign * ($bleedX - 0.44 * $bleedFingers - 0.2)}]
    set x1 [expr {$xc + $sign * ($bleedX + 0.44 * $bleedFingers + 0.2)}]
    rect metal2 [expr {min($x0, $x1)}] [lindex $drainStrap 0] [expr {max($x0, $x1)}] [lindex $drainStrap 1]
}

# MBD: source up to the plate, drain onto its own gate
rect via1 [expr {$xc - 0.54}] [lindex $sourceVia 0] [expr {$xc - 0.34}] [lindex $sourceVia 1]
rect metal1 [expr {$xc + 0.31}] [expr {$low - 0.1}] [expr {$xc + 0.57}] [expr {$low + 0.25}]
rect metal1 [expr {$xc - $pblEnd}] [lindex $pblBus 0] [expr {$xc + $pblEnd}] [lindex $pblBus 1]

# n-well and its tie
rect nwell [expr {$xc - $bleedHalf - 0.3}] [expr {$low - 0.215}] [expr {$xc + $bleedHalf + 0.3}] $wellTop
rect nsd [expr {$xc - $bleedHalf}] [expr {$yBleed + 1.9}] [expr {$xc + $bleedHalf}] [expr {$yBleed + 2.5}]
rect nsc [expr {$xc - $bleedHalf + 0.2}] [expr {$yBleed + 2.05}] [expr {$xc + $bleedHalf - 0.2}] [expr {$yBleed + 2.35}]
rect metal1 [expr {$xc - $bleedHalf}] [expr {$yBleed + 1.9}] [expr {$xc + $bleedHalf}] [expr {$yBleed + 2.5}]
rect via1 [expr {$xc - $bleedHalf + 0.2}] [expr {$yBleed + 2.1}] [expr {$xc + $bleedHalf - 0.2}] [expr {$yBleed + 2.3}]

# VDD plates, stacked up to TopMetal1, which runs out to the right edge
lassign $vddPlate v0 v1
rect metal2 [expr {$xc - $bleedHalf}] $v0 [expr {$xc + $bleedHalf}] $v1
foreach level {3 4 5} {
    rect metal$level [expr {$xc - $bleedHalf}] $v0 [expr {$xc + $bleedHalf}] $v1
    rect via[expr {$level - 1}] [expr {$xc - $bleedHalf + 0.1}] [expr {$v0 + 0.1}] [expr {$xc + $bleedHalf - 0.1}] [expr {$v1 - 0.1}]
}
rect via5 [expr {$xc - $bleedHalf + 0.2}] [expr {$v0 + 0.2}] [expr {$xc + $bleedHalf - 0.2}] [expr {$v1 - 0.2}]
rect metal6 [expr {$xc - $bleedHalf}] $v0 [expr {2 * $xc}] $v1

# drains down to the pair's straps on metal3; each riser also crosses the other net's strap
foreach {sign strap} [list -1 $ipStrap 1 $inStrap] {
    set x [expr {$xc + $sign * $bleedX}]
    rect metal3 [expr {$x - 0.3}] [lindex $ipStrap 0] [expr {$x + 0.3}] [lindex $drainStrap 1]
    rect via2 [expr {$x - 0.1}] [expr {[lindex $drainStrap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $drainStrap 1] - 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {[lindex $strap 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $strap 1] - 0.1}]
}

# PBL from MBN over metal3 and a metal2 line under the bus
set pblY [expr {([lindex $pblBus 0] + [lindex $pblBus 1]) / 2}]
rect metal3 [expr {$pblX - 0.2}] [expr {$yDiode + 0.2}] [expr {$pblX + 0.2}] [expr {$pblY + 0.2}]
via via2 $pblX $pblY
rect metal2 [expr {$pblX - 0.2}] [expr {$pblY - 0.2}] [expr {$xc - $pblEnd + 0.45}] [expr {$pblY + 0.2}]
via via1 [expr {$xc - $pblEnd + 0.25}] $pblY

# COUPLING CAPACITORS
# The generator caps a MIM side at 30 um unless its limits are raised.
set capacitor {w 36.5 l 36.5 wmax 40 lmax 40}
set capY [expr {$capBottom + $capHalf}]
place cap_cmim c1 [expr {$xc - $capHalf - 0.5}] $capY 0 {*}$capacitor
place cap_cmim c2 [expr {$xc + $capHalf + 0.5}] $capY 0 {*}$capacitor

# bottom plates down to the gate buses
foreach {sign bus} [list -1 $gpBus 1 $gnBus] {
    set sx [expr {$xc + $sign * $inner}]
    lassign $bus g0 g1
    rect metal2 [expr {$sx - 0.4}] $g0 [expr {$sx + 0.4}] $g1
    rect metal3 [expr {$sx - 0.4}] $g0 [expr {$sx + 0.4}] $g1
    rect metal4 [expr {$sx - 0.4}] $g0 [expr {$sx + 0.4}] $g1
    rect metal5 [expr {$sx - 0.4}] $g0 [expr {$sx + 0.4}] [expr {$capBottom + 0.3}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$sx - 0.305}] [expr {($g0 + $g1) / 2 - 0.305}] [expr {$sx + 0.305}] [expr {($g0 + $g1) / 2 + 0.305}]
    }
}

# LABELS AND PORTS
foreach {name layer x y} [list SP metal2 [expr {$xc - $spX}] [expr {[lindex $pairSP 0] + 0.3}] \
    SN metal2 [expr {$xc - $snX}] [expr {[lindex $pairSN 0] + 0.3}] PBL metal3 $pblX [expr {$yDiode + 3.0}]] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
}
foreach sign {-1 1} {
    set x [expr {$xc + $sign * ($capHalf + 0.5)}]
    rect metal6 [expr {$x - 1.0}] [expr {$capY - 1.0}] [expr {$x + 1.0}] [expr {$capY + 1.0}]
}
pin VSS metal5 0.0 0.2 2.0 $vssTop
pin VDD metal6 [expr {2 * $xc - 2.0}] $v0 [expr {2 * $xc}] $v1
pin RFP metal6 [expr {$xc - $capHalf - 1.5}] [expr {$capY - 1.0}] [expr {$xc - $capHalf + 0.5}] [expr {$capY + 1.0}]
pin RFN metal6 [expr {$xc + $capHalf - 0.5}] [expr {$capY - 1.0}] [expr {$xc + $capHalf + 1.5}] [expr {$capY + 1.0}]
pin IP metal2 [expr {$xc - 1.0}] [lindex $ipStrap 0] [expr {$xc + 1.0}] [lindex $ipStrap 1]
pin IN metal2 [expr {$xc - 1.0}] [lindex $inStrap 0] [expr {$xc + 1.0}] [lindex $inStrap 1]
pin NB metal1 [expr {$xc - 27.6}] [expr {$yDiode - 3.6}] [expr {$xc - 26.8}] [expr {$yDiode - 2.75}]
set px [expr {$xc - $resCentre - $contact}]
pin VRF metal3 [expr {$px - 0.3}] [expr {$vrfY - 0.3}] [expr {$px + 0.3}] [expr {$vrfY + 0.3}]

gds write gm_pair
quit -noprompt
