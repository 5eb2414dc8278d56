# The leaves are read as the GDS that their own scripts wrote, so the core writes them unchanged.
gds readonly true
foreach leaf {gm_pair quad load dac} {
    gds read $leaf.gds
}
load core -silent
source [file join [file dirname [info script]] draw.tcl]
box 0 0 0 0

# square pads on every metal from one layer to another, with the vias between
proc stack {x y from to {pad 0.3}} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        if {$level < $to} {
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# child origin at x, y; orientation "v" turns the leaf upside down
proc leaf {name x y {orientation ""}} {
    box 0 0 0 0
    getcell $name {*}$orientation child 0 0 parent [um $x] [um $y]
    select clear
}

# FLOORPLAN
# One column on the axis x = 0, from the bottom: dac, load, gm_pair upside down, quad. The pair's
# tail rows then sit next to the quad, its drain straps about 26 um below the quad's IP and IN
# buses, and the LO caps on the top edge. The supplies run on metal5 down the sides, VSS on the
# left and VDD on the right, outside the OUTP and OUTN risers.
set dacY 4.0
set loadY 59.2
set gmY 167.0
set quadY 177.8
set top 214.2
set edge 43.5
set outX 40.0               ;# OUTP and OUTN risers
set strapX 40.8             ;# inner edge of the supply straps

leaf dac -23.0 $dacY
leaf load 0 $loadY
leaf gm_pair -38.2 $gmY v
leaf quad 0 $quadY

# IP AND IN
# Two equal metal4 wires, each crossing the other's strap in the pair and the other's bus in
# the quad, so both see the same crossings.
set ipX -2.0
set inX 2.0
set ipPair [expr {$gmY - 23.25}]
set inPair [expr {$gmY - 25.65}]
set ipQuad [expr {$quadY - 7.6}]
set inQuad [expr {$quadY - 8.6}]
foreach x [list $ipX $inX] {
    rect metal4 [expr {$x - 0.3}] [expr {$inPair - 0.3}] [expr {$x + 0.3}] [expr {$ipQuad + 0.3}]
}
stack $ipX $ipPair 2 4
stack $inX $inPair 2 4
stack $ipX $ipQuad 3 4
stack $inX $inQuad 3 4

# LO FEEDS AND LO BIAS
foreach {sign lo bias} {-1 LOP VLOP 1 LON VLON} {
    set x [expr {$sign * 16.8}]
    rect metal6 [expr {$x - 1.0}] [expr {$quadY + 19.6}] [expr {$x + 1.0}] $top
    pin $lo metal6 [expr {$x - 1.0}] [expr {$top - 2.0}] [expr {$x + 1.0}] $top

    set x [expr {$sign * 2.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$quadY + 27.09}] [expr {$x + 0.2}] $top
    pin $bias metal2 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top
}

# OUTPUTS
# Each output leaves its quad bus outwards on metal3 and runs down a metal4 riser beside the
# pair to the load's strap and the dac's line. The risers are equal; only the taps follow the
# leaves' own heights.
set riserBottom [expr {$dacY + 3.3}]
set riserTop [expr {$quadY - 4.3}]
set dacLine [expr {$dacY + 3.6}]
foreach {sign net quadBus loadTap} [list -1 OUTP -4.6 -1.5 1 OUTN -5.6 0.9] {
    set x [expr {$sign * $outX}]
    rect metal4 [expr {$x - 0.3}] $riserBottom [expr {$x + 0.3}] $riserTop

    set y [expr {$quadY + $quadBus}]
    rect metal3 [expr {min($x, $sign * 9.8)}] [expr {$y - 0.3}] [expr {max($x, $sign * 9.8)}] [expr {$y + 0.3}]
    stack $x $y 3 4

    set y [expr {$loadY + $loadTap}]
    rect metal2 [expr {min($x, $sign * 17.5)}] [expr {$y - 0.3}] [expr {max($x, $sign * 17.5)}] [expr {$y + 0.3}]
    stack $x $y 2 4

    rect metal2 [expr {min($sign * $edge, $sign * 22.1)}] [expr {$dacLine - 0.15}] \
        [expr {max($sign * $edge, $sign * 22.1)}] [expr {$dacLine + 0.15}]
    stack $x $dacLine 2 4
    pin $net metal2 [expr {min($sign * $edge, $sign * ($edge - 0.6))}] [expr {$dacLine - 0.15}] \
        [expr {max($sign * $edge, $sign * ($edge - 0.6))}] [expr {$dacLine + 0.15}]
}

# RF INPUTS
# The pins sit on the core's sides, level with the caps' centres.
set rfY [expr {$gmY - 56.85}]
foreach {sign net} {-1 RFP 1 RFN} {
    set x [expr {$sign * 19.35}]
    rect metal6 [expr {min($x, $sign * $edge)}] [expr {$rfY - 1.0}] [expr {max($x, $sign * $edge)}] [expr {$rfY + 1.0}]
    pin $net metal6 [expr {min($sign * $edge, $sign * ($edge - 2.0))}] [expr {$rfY - 1.0}] \
        [expr {max($sign * $edge, $sign * ($edge - 2.0))}] [expr {$rfY + 1.0}]
}

# VSS
# The tail current leaves the pair's metal5 plate at the left edge, where the pin is. A metal5
# strap on the left joins the load's tie row and the dac's inverter rail to it, and the quad's
# ring drops onto the pair's tie row beside the IP and IN buses.
set gmTie [list [expr {$gmY - 1.0}] [expr {$gmY - 0.2}]]
set gmPlate [list [expr {$gmY - 11.2}] [expr {$gmY - 0.2}]]
set loadTie [list [expr {$loadY + 29.3}] [expr {$loadY + 30.1}]]
set dacRail [list [expr {$dacY - 3.22}] [expr {$dacY - 2.78}]]
rect metal5 [expr {-$edge}] [lindex $dacRail 0] [expr {-$strapX}] [lindex $gmPlate 1]
rect metal5 [expr {-$edge}] [lindex $gmPlate 0] -38.2 [lindex $gmPlate 1]
rect metal6 [expr {-$edge}] [lindex $gmPlate 0] 38.2 [lindex $gmPlate 1]
# TopMetal1 bridges the pair's slot over the IP and IN wires, so its vias stop at the slot.
rect via5 [expr {-$edge + 0.45}] [expr {[lindex $gmPlate 0] + 0.45}] -5.45 [expr {[lindex $gmPlate 1] - 0.45}]
rect via5 5.45 [expr {[lindex $gmPlate 0] + 0.45}] 37.75 [expr {[lindex $gmPlate 1] - 0.45}]
rect metal5 [expr {-$edge}] [lindex $loadTie 0] -20.7 [lindex $loadTie 1]
stack -21.0 [expr {$loadY + 29.7}] 1 5
rect metal5 [expr {-$edge}] [lindex $dacRail 0] -21.4 [lindex $dacRail 1]
stack -21.6 [expr {$dacY - 3.0}] 1 5 0.2
foreach sign {-1 1} {
    set x [expr {$sign * 10.6}]
    rect metal1 [expr {$x - 0.2}] [lindex $gmTie 0] [expr {$x + 0.2}] [expr {$quadY - 6.9}]
}
pin VSS metal5 [expr {-$edge}] [lindex $gmPlate 0] [expr {-$edge + 2.0}] [lindex $gmPlate 1]

# VDD
# The dac's ring, the dac's metal4 columns and the load's rail meet under one plate, stacked
# from metal1 to TopMetal1 and clear of the PB riser, with the pin on the right edge. The strap on
# the right carries the bleed current up to the pair's TopMetal1 bar.
set vddBand [list [expr {$dacY + 46.7}] [expr {$loadY - 2.8}]]
set bleedBar [list [expr {$gmY - 36.5}] [expr {$gmY - 33.05}]]
lassign $vddBand v0 v1
lassign $bleedBar b0 b1
rect metal1 -21.4 $v0 21.4 $v1
for {set level 2} {$level <= 5} {incr level} {
    rect metal$level -21.4 $v0 16.0 $v1
    rect via[expr {$level - 1}] -21.3 [expr {$v0 + 0.1}] 15.9 [expr {$v1 - 0.1}]
}
rect metal5 16.0 $v0 $edge $v1
rect metal6 -21.4 $v0 $edge $v1
rect via5 -21.0 [expr {$v0 + 0.45}] 15.5 [expr {$v1 - 0.45}]

# The strap is metal5 with TopMetal2 over it; both ends widen into 12 um landings, because a
# TopVia2 cut is 0.9 um and each is about 1 ohm.
set landings [list [expr {$v0 - 6.3}] $v1 [expr {$b0 - 4.3}] [expr {$b1 + 4.3}]]
rect metal5 $strapX [lindex $landings 0] $edge [lindex $landings 3]
rect metal7 $strapX [lindex $landings 0] $edge [lindex $landings 3]
rect metal6 38.2 $b0 $edge $b1
foreach {y0 y1} $landings {
    rect metal6 $strapX $y0 $edge $y1
    rect via5 [expr {$strapX + 0.45}] [expr {$y0 + 0.45}] [expr {$edge - 0.45}] [expr {$y1 - 0.45}]
    rect via6 [expr {$strapX + 0.2}] [expr {$y0 + 0.2}] [expr {$edge - 0.2}] [expr {$y1 - 0.2}]
}
pin VDD metal5 [expr {$edge - 2.0}] $v0 $edge $v1

# DAC BIAS, CODE AND CENTRE TAP
set pbY [expr {$dacY + 48.8}]
rect metal3 16.85 [expr {$dacY + 47.2}] 17.15 [expr {$pbY + 0.15}]
rect via2 16.9 [expr {$pbY - 0.1}] 17.1 [expr {$pbY + 0.1}]
rect metal2 16.85 [expr {$pbY - 0.15}] $edge [expr {$pbY + 0.15}]
pin PB metal2 [expr {$edge - 0.6}] [expr {$pbY - 0.15}] $edge [expr {$pbY + 0.15}]

foreach {bit x} {5 5.98 4 13.90 3 18.76 2 22.55 1 26.03 0 29.51} {
    set x [expr {$x - 23.0}]
    rect metal2 [expr {$x - 0.15}] [expr {$dacY - 4.0}] [expr {$x + 0.15}] [expr {$dacY - 3.7}]
    pin D$bit metal2 [expr {$x - 0.15}] [expr {$dacY - 4.0}] [expr {$x + 0.15}] [expr {$dacY - 3.7}]
}

# The centre tap climbs on metal3 just beside the load and crosses it on metal2 to the RL bar.
# Its pin stays on the riser, so CT crosses neither output.
set ctX 24.5
set ctDac [expr {$dacY + 4.7}]
set ctLoad [expr {$loadY + 17.1}]
rect metal2 22.1 [expr {$ctDac - 0.15}] [expr {$ctX + 0.2}] [expr {$ctDac + 0.15}]
stack $ctX $ctDac 2 3 0.2
rect metal3 [expr {$ctX - 0.2}] $ctDac [expr {$ctX + 0.2}] $ctLoad
stack $ctX $ctLoad 2 3 0.2
rect metal2 -9.2 [expr {$ctLoad - 0.2}] $ctX [expr {$ctLoad + 0.2}]
stack -9.0 $ctLoad 1 2 0.2
pin CT metal3 [expr {$ctX - 0.2}] [expr {$ctDac + 0.5}] [expr {$ctX + 0.2}] [expr {$ctDac + 1.5}]

# LOAD CONTROL
# PCM leaves on metal2 because the dummies' metal1 meets the gate bus's height.
set pcmY [expr {$loadY + 2.945}]
stack 17.4 $pcmY 1 2 0.2
rect metal2 17.2 [expr {$pcmY - 0.2}] $edge [expr {$pcmY + 0.2}]
pin PCM metal2 [expr {$edge - 0.6}] [expr {$pcmY - 0.2}] $edge [expr {$pcmY + 0.2}]

set cmsY [expr {$loadY + 6.7}]
stack 10.6 $cmsY 1 2 0.2
rect metal2 10.4 [expr {$cmsY - 0.2}] $edge [expr {$cmsY + 0.2}]
pin CMS metal2 [expr {$edge - 0.6}] [expr {$cmsY - 0.2}] $edge [expr {$cmsY + 0.2}]

# PAIR BIAS
set nbY [expr {$gmY - 1.825}]
stack -27.2 $nbY 1 2 0.2
rect metal2 [expr {-$edge}] [expr {$nbY - 0.2}] -27.0 [expr {$nbY + 0.2}]
pin NB metal2 [expr {-$edge}] [expr {$nbY - 0.2}] [expr {-$edge + 0.6}] [expr {$nbY + 0.2}]

set vrfY [expr {$gmY - 31.3}]
rect metal3 [expr {-$edge}] [expr {$vrfY - 0.3}] -37.48 [expr {$vrfY + 0.3}]
pin VRF metal3 [expr {-$edge}] [expr {$vrfY - 0.3}] [expr {-$edge + 0.6}] [expr {$vrfY + 0.3}]

gds write core
quit -noprompt
