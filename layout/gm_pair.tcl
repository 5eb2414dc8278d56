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

# FLOORPLAN
set xc 38.2                 ;# symmetry axis
set yTail 5.0               ;# tail row centre
set yPair 13.0              ;# pair row centre
set pitch 1.8               ;# pair unit pitch
set tailPitch 11.36         ;# tail device pitch
set strip 0.88              ;# tail finger pitch
set pattern {D A B B A A B B A A B B A D}
set capHalf 18.85             ;# half the bottom plate side
set capBottom 19.0
set resCentre 25.0          ;# resistor centre offset from the axis
set contact 9.78            ;# resistor contact offset from its centre
set tieX 13.26              ;# pair row tie offset from the axis

# TAIL ROW
set tailFet {w 5.0 l 0.5 nf 12 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1 conn_gates 1}
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$xc + ($k - 1.5) * $tailPitch}]
    place sg13_lv_nmos m0_$k $x $yTail 0 {*}$tailFet

    for {set f 0} {$f <= 12} {incr f} {
        set sx [expr {$x + ($f - 6) * $strip}]
        if {$f % 2 == 0} {
            # source to the VSS plate
            rect via1 [expr {$sx - 0.1}] [expr {$yTail - 2.2}] [expr {$sx + 0.1}] [expr {$yTail - 0.4}]
        } else {
            # drain up to the TAIL bus
            rect metal1 [expr {$sx - 0.13}] [expr {$yTail + 2.4}] [expr {$sx + 0.13}] [expr {$yTail + 2.9}]
        }
    }
}

# substrate tie row
set rowHalf 23.0
rect psd [expr {$xc - $rowHalf}] 0.2 [expr {$xc + $rowHalf}] 1.0
rect psc [expr {$xc - $rowHalf + 0.2}] 0.45 [expr {$xc + $rowHalf - 0.2}] 0.75
rect metal1 [expr {$xc - $rowHalf}] 0.2 [expr {$xc + $rowHalf}] 1.0
rect via1 [expr {$xc - 22.5}] 0.5 [expr {$xc + 22.5}] 0.7

# VSS plate
rect metal2 [expr {$xc - 22.6}] 0.2 [expr {$xc + 22.6}] [expr {$yTail - 0.2}]

# NB bus
rect metal1 [expr {$xc - 24.5}] 1.4 [expr {$xc + 22.6}] [expr {$yTail - 2.545}]

# TAIL bus
rect metal1 [expr {$xc - 22.6}] [expr {$yTail + 2.8}] [expr {$xc + 22.6}] [expr {$yTail + 5.2}]

# PAIR ROW
set pairFet {w 5.0 l 0.13 nf 2 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
set gpBus  {16.2 17.0}
set gnBus  {17.5 18.3}
set ipStrap [list [expr {$yPair - 2.35}] [expr {$yPair - 0.35}]]
set inStrap [list [expr {$yPair + 0.05}] [expr {$yPair + 2.05}]]
set riserTop 18.3
set shields {{9.8 10.4} {15.3 15.9} {18.6 19.2}}

for {set i 0} {$i < [llength $pattern]} {incr i} {
    set kind [lindex $pattern $i]
    set x [expr {$xc + ($i - 6.5) * $pitch}]
    place sg13_lv_nmos m12_$i $x $yPair 0 {*}$pairFet

    if {$kind eq "D"} {
        # dummy: strips and gate shorted on metal1
        rect metal1 [expr {$x - 0.64}] [expr {$yPair - 2.525}] [expr {$x + 0.64}] [expr {$yPair + 2.705}]
        continue
    }

    # sources down to the TAIL bus
    foreach side {-0.51 0.51} {
        set sx [expr {$x + $side}]
        rect metal1 [expr {$sx - 0.13}] [expr {$yPair - 2.9}] [expr {$sx + 0.13}] [expr {$yPair - 2.4}]
    }

    # gate riser crossing both gate buses
    rect metal1 [expr {$x - 0.15}] [expr {$yPair + 2.545}] [expr {$x + 0.15}] $riserTop

    if {$kind eq "A"} {
        lassign $ipStrap d0 d1
        lassign $gpBus g0 g1
    } else {
        lassign $inStrap d0 d1
        lassign $gnBus g0 g1
    }
    rect via1 [expr {$x - 0.1}] [expr {$d0 + 0.1}] [expr {$x + 0.1}] [expr {$d1 - 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {($g0 + $g1) / 2 - 0.1}] [expr {$x + 0.1}] [expr {($g0 + $g1) / 2 + 0.1}]
}

# drain straps
set strapHalf 10.2
rect metal2 [expr {$xc - $strapHalf}] [lindex $ipStrap 0] [expr {$xc + $strapHalf}] [lindex $ipStrap 1]
rect metal2 [expr {$xc - $strapHalf}] [lindex $inStrap 0] [expr {$xc + $strapHalf}] [lindex $inStrap 1]

# row end ties, joined to the dummies and dropped to the VSS plate
foreach sign {-1 1} {
    set tx [expr {$xc + $sign * $tieX}]
    rect psd [expr {$tx - 0.3}] [expr {$yPair - 2.5}] [expr {$tx + 0.3}] [expr {$yPair + 2.4}]
    rect psc [expr {$tx - 0.15}] [expr {$yPair - 2.3}] [expr {$tx + 0.15}] [expr {$yPair + 2.2}]
    rect metal1 [expr {$tx - 0.3}] [expr {$yPair - 2.5}] [expr {$tx + 0.3}] [expr {$yPair + 2.4}]
    set dx [expr {$xc + $sign * 6.5 * $pitch}]
    rect metal1 [expr {min($tx, $dx)}] [expr {$yPair - 0.5}] [expr {max($tx, $dx)}] [expr {$yPair + 0.5}]
    rect via1 [expr {$tx - 0.1}] [expr {$yPair - 2.2}] [expr {$tx + 0.1}] [expr {$yPair + 2.1}]
    rect metal2 [expr {$tx - 0.2}] [expr {$yTail - 0.4}] [expr {$tx + 0.2}] [lindex $shields 1 1]
}

# VSS shields on metal2 between and around the drain straps and gate buses, so that IP and IN, and
# GP and GN, each see one shield and one partner; the top one reaches the ties over metal3.
foreach band $shields {
    rect metal2 [expr {$xc - $tieX - 0.2}] [lindex $band 0] [expr {$xc + $tieX + 0.2}] [lindex $band 1]
}
foreach sign {-1 1} {
    set tx [expr {$xc + $sign * $tieX}]
    rect metal3 [expr {$tx - 0.2}] [lindex $shields 1 0] [expr {$tx + 0.2}] [lindex $shields 2 1]
    foreach band [lrange $shields 1 2] {
        set y [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
        rect via2 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
    }
}

# BIAS RESISTORS
set resistor {w 0.5 l 19 bar 0 vias 0 guard 0}
place rppd r1 [expr {$xc - $resCentre}] $yPair 90 {*}$resistor
place rppd r2 [expr {$xc + $resCentre}] $yPair 90 {*}$resistor

# Magic writes rppd without EXTBlock, so the block is given as mask hints over each body.
set hints {}
foreach sign {-1 1} {
    set rx [expr {$xc + $sign * $resCentre}]
    foreach value [list [expr {$rx - 10.11}] [expr {$yPair - 0.43}] [expr {$rx + 10.11}] [expr {$yPair + 0.43}]] {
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

# VRF from the outer ends
set vrfLine {5.6 6.2}
foreach sign {-1 1} {
    set px [expr {$xc + $sign * ($resCentre + $contact)}]
    rect metal2 [expr {$px - 0.2}] 11.9 [expr {$px + 0.2}] [expr {$yPair + 0.3}]
    rect via2 [expr {$px - 0.1}] 12.0 [expr {$px + 0.1}] 12.2
    rect metal3 [expr {$px - 0.2}] [lindex $vrfLine 0] [expr {$px + 0.2}] 12.3
}
set outer [expr {$resCentre + $contact + 0.2}]
rect metal3 [expr {$xc - $outer}] [lindex $vrfLine 0] [expr {$xc + $outer}] [lindex $vrfLine 1]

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

# PORTS
foreach sign {-1 1} {
    set x [expr {$xc + $sign * ($capHalf + 0.5)}]
    rect metal6 [expr {$x - 1.0}] [expr {$capY - 1.0}] [expr {$x + 1.0}] [expr {$capY + 1.0}]
}
pin VSS metal2 [expr {$xc - 20.0}] 1.5 [expr {$xc - 18.0}] 3.5
pin RFP metal6 [expr {$xc - $capHalf - 1.5}] [expr {$capY - 1.0}] [expr {$xc - $capHalf + 0.5}] [expr {$capY + 1.0}]
pin RFN metal6 [expr {$xc + $capHalf - 0.5}] [expr {$capY - 1.0}] [expr {$xc + $capHalf + 1.5}] [expr {$capY + 1.0}]
pin IP metal2 [expr {$xc - 1.0}] [lindex $ipStrap 0] [expr {$xc + 1.0}] [lindex $ipStrap 1]
pin IN metal2 [expr {$xc - 1.0}] [lindex $inStrap 0] [expr {$xc + 1.0}] [lindex $inStrap 1]
pin NB metal1 [expr {$xc - 24.5}] 1.4 [expr {$xc - 23.5}] [expr {$yTail - 2.545}]
pin VRF metal3 [expr {$xc - 1.0}] [lindex $vrfLine 0] [expr {$xc + 1.0}] [lindex $vrfLine 1]

gds write gm_pair
quit -noprompt
