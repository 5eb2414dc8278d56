load load -silent
source [file join [file dirname [info script]] draw.tcl]
box 0 0 0 0

# Devices are placed by the centre of their bounding box.
proc place {kind name cx cy args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    move to [um [expr {$cx - ($x1 - $x0) / 2.0}]] [um [expr {$cy - ($y1 - $y0) / 2.0}]]
    select clear
}

# FLOORPLAN
set pitch 4.6               ;# load device pitch
set dummyX 19.82            ;# dummy device centre offset from the axis
set pattern {A B B A A B B A}
set rail {-4.8 -2.8}        ;# VDD rail
set outpStrap {-2.35 -0.35}
set outnStrap {0.05 2.05}
set gateBus {2.545 3.345}
set outpLine {4.0 5.0}      ;# resistor side of OUTP
set outnLine {5.4 6.4}      ;# resistor side of OUTN
set riserX 4.6
set base 7.0                ;# lower pSD edge of every resistor segment
set loadX -9.0              ;# centre of the RL group
set senseX 9.0              ;# centre of the RS group
set loadPitch 2.2
set sensePitch 1.6
set tieRow {29.3 30.1}
set edge 22.0

# LOAD ROW
# Each half is four w 5 x nf 4 devices with outer strips as sources.
# The gate contacts sit on top, joined by the PCM bus.
set loadFet {w 5.0 l 0.5 nf 4 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1}
for {set i 0} {$i < 8} {incr i} {
    set kind [lindex $pattern $i]
    set x [expr {($i - 3.5) * $pitch}]
    # bounding box centre sits 0.065 below the device origin
    place sg13_lv_pmos m_$i $x -0.065 {*}$loadFet

    foreach side {-1.76 0 1.76} {
        set sx [expr {$x + $side}]
        rect metal1 [expr {$sx - 0.13}] -2.9 [expr {$sx + 0.13}] -2.4
    }

    if {$kind eq "A"} {
        lassign $outpStrap d0 d1
    } else {
        lassign $outnStrap d0 d1
    }
    foreach side {-0.88 0.88} {
        set sx [expr {$x + $side}]
        rect via1 [expr {$sx - 0.1}] [expr {$d0 + 0.1}] [expr {$sx + 0.1}] [expr {$d1 - 0.1}]
    }
}

# dummies: strips and gate shorted to the rail
foreach sign {-1 1} {
    set x [expr {$sign * $dummyX}]
    place sg13_lv_pmos dummy_$sign $x -0.065 w 5.0 l 0.5 nf 2 viasrc 0 viadrn 0 viagate 0 botc 0 conn_gates 1
    rect metal1 [expr {$x - 1.01}] -2.9 [expr {$x + 1.01}] 2.705
}

set rowHalf [expr {3.5 * $pitch + 1.91}]
rect metal2 -$rowHalf [lindex $outpStrap 0] $rowHalf [lindex $outpStrap 1]
rect metal2 -$rowHalf [lindex $outnStrap 0] $rowHalf [lindex $outnStrap 1]

set gateHalf [expr {3.5 * $pitch + 1.76}]
rect metal1 -$gateHalf [lindex $gateBus 0] $gateHalf [lindex $gateBus 1]

# NWELL TIE
rect nwell -$edge -5.2 $edge 3.0
rect nsd [expr {-$edge + 0.6}] -4.6 [expr {$edge - 0.6}] -3.6
rect nsc [expr {-$edge + 0.77}] -4.43 [expr {$edge - 0.77}] -3.77
rect metal1 [expr {-$edge + 0.6}] [lindex $rail 0] [expr {$edge - 0.6}] [lindex $rail 1]

# RISERS
# OUTP and OUTN climb on metal3 at mirrored places, each over the other's strap.
foreach {sign strap line} [list -1 $outpStrap $outpLine 1 $outnStrap $outnLine] {
    set x [expr {$sign * $riserX}]
    rect metal3 [expr {$x - 0.4}] [lindex $strap 0] [expr {$x + 0.4}] [lindex $line 1]
    foreach band [list $strap $line] {
        rect via2 [expr {$x - 0.3}] [expr {[lindex $band 0] + 0.1}] [expr {$x + 0.3}] [expr {[lindex $band 1] - 0.1}]
    }
}

set lineLeft [expr {$loadX - 1.5 * $loadPitch - 0.6}]
set lineRight [expr {$senseX - 0.5 * $sensePitch + 0.6}]
rect metal2 $lineLeft [lindex $outpLine 0] $lineRight [lindex $outpLine 1]
rect metal2 $lineLeft [lindex $outnLine 0] $lineRight [lindex $outnLine 1]

# RESISTORS
# Segments stand upright with their lower ends on one line; dummies sit at both ends of each group.
set hints {}
proc segment {name x w l} {
    global base hints
    set top [expr {$base + $l + 1.22}]
    place rppd $name $x [expr {($base + $top) / 2}] w $w l $l bar 0 vias 0 guard 0
    foreach value [list [expr {$x - $w / 2 - 0.18}] $base [expr {$x + $w / 2 + 0.18}] $top] {
        lappend hints [format %.3f $value]
    }
}

# lower end pads
set padLow [expr {$base + 0.25}]
set padTop [expr {$base + 0.41}]

# stub from a lower pad down to its line
proc drop {x half line} {
    rect metal1 [expr {$x - $half}] [lindex $line 0] [expr {$x + $half}] $::padTop
    rect via1 [expr {$x - 0.1}] [expr {[lindex $line 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $line 1] - 0.1}]
}

# RL1 (A) and RL2 (B) in two parallel w 1 halves each, D A B B A D
set lengthL 8.3
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$loadX + ($k - 2.5) * $loadPitch}]
    segment rl_$k $x 1.0 $lengthL
    switch [lindex {D A B B A D} $k] {
        D {rect metal1 [expr {$x - 0.48}] $padLow [expr {$x + 0.48}] [lindex $tieRow 1]}
        A {drop $x 0.3 $outpLine}
        B {drop $x 0.3 $outnLine}
    }
}

# CT bar on the upper ends
set ctLow [expr {$base + $lengthL + 0.81}]
set ctLeft [expr {$loadX - 1.5 * $loadPitch - 0.48}]
set ctRight [expr {$loadX + 1.5 * $loadPitch + 0.48}]
rect metal1 $ctLeft $ctLow $ctRight [expr {$ctLow + 2.0}]

# RS1 (A) and RS2 (B) in two series halves each, D A B B A D. The lower ends are OUTP, OUTN, CMS
# and CMS, so the A halves meet over the B halves at the upper ends.
set lengths {19.33 19.32 19.33 19.32 19.33 19.32}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$senseX + ($k - 2.5) * $sensePitch}]
    segment rs_$k $x 0.5 [lindex $lengths $k]
    switch $k {
        0 - 5 {rect metal1 [expr {$x - 0.23}] $padLow [expr {$x + 0.23}] [lindex $tieRow 1]}
        1 {drop $x 0.23 $outpLine}
        2 {drop $x 0.23 $outnLine}
    }
}

# upper end pads of the shorter halves
set highPad [expr {$base + 20.13}]
set x1 [expr {$senseX - 1.5 * $sensePitch}]
set x2 [expr {$senseX - 0.5 * $sensePitch}]
set x3 [expr {$senseX + 0.5 * $sensePitch}]
set x4 [expr {$senseX + 1.5 * $sensePitch}]

# B halves joined
rect metal1 [expr {$x2 - 0.23}] $highPad [expr {$x3 + 0.23}] [expr {$highPad + 0.51}]

# A halves joined over them
foreach x [list $x1 $x4] {
    rect metal1 [expr {$x - 0.23}] $highPad [expr {$x + 0.23}] [expr {$highPad + 1.37}]
}
rect metal1 [expr {$x1 - 0.23}] [expr {$highPad + 0.87}] [expr {$x4 + 0.23}] [expr {$highPad + 1.37}]

# CMS on the lower ends
set cmsLow [expr {$base - 0.6}]
rect metal1 [expr {$x3 - 0.23}] $cmsLow [expr {$x4 + 0.23}] $padTop

# Magic writes rppd without EXTBlock, so the block is given as mask hints over each segment.
property MASKHINTS_EXTBLOCK $hints

# SUBSTRATE TIE
lassign $tieRow t0 t1
set tieHalf [expr {$edge - 0.6}]
rect psd -$tieHalf $t0 $tieHalf $t1
rect psc [expr {-$tieHalf + 0.2}] [expr {$t0 + 0.25}] [expr {$tieHalf - 0.2}] [expr {$t1 - 0.25}]
rect metal1 -$tieHalf $t0 $tieHalf $t1

# PORTS
pin VDD metal1 -1.0 [lindex $rail 0] 1.0 [lindex $rail 1]
pin VSS metal1 -1.0 $t0 1.0 $t1
pin OUTP metal2 -1.0 [lindex $outpStrap 0] 1.0 [lindex $outpStrap 1]
pin OUTN metal2 -1.0 [lindex $outnStrap 0] 1.0 [lindex $outnStrap 1]
pin PCM metal1 -1.0 [lindex $gateBus 0] 1.0 [lindex $gateBus 1]
pin CT metal1 [expr {$loadX - 1.0}] $ctLow [expr {$loadX + 1.0}] [expr {$ctLow + 2.0}]
pin CMS metal1 [expr {$x3 - 0.23}] $cmsLow [expr {$x4 + 0.23}] [expr {$cmsLow + 0.6}]

gds write load
quit -noprompt
