# ports: differential RF and LO input impedance from the port's voltage and current phasors
source [file join [file dirname [info script]] measure.tcl]

# Must match tb/fixture.spice: LO 2.4 GHz, RF tone 8 MHz above it. The window is one IF period
# after conv's settling, so it holds whole periods of both and each drops out of the other.
set lo 2.4e9
set rf [expr {2.4e9 + 8e6}]
set start 175e-9
set stop 300e-9
set reference 100.0

# Series resistance and reactance, parallel resistance and capacitance, and the match against
# a differential reference in dB.
proc impedance {voltage current frequency reference} {
    lassign $voltage a b
    lassign $current c d
    set magnitude [expr {$c * $c + $d * $d}]
    if {$magnitude == 0.0} {
        error "no current at [format %.6g $frequency] Hz"
    }
    set resistance [expr {($a * $c + $b * $d) / $magnitude}]
    set reactance [expr {($b * $c - $a * $d) / $magnitude}]
    set squared [expr {$resistance * $resistance + $reactance * $reactance}]
    set conductance [expr {$resistance / $squared}]
    set susceptance [expr {-$reactance / $squared}]
    if {$conductance == 0.0} {
        error "the port is purely reactive at [format %.6g $frequency] Hz"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set reflection [expr {hypot($resistance - $reference, $reactance) / hypot($resistance + $reference, $reactance)}]
    list \
        r_ohm $resistance \
        x_ohm $reactance \
        rp_ohm [expr {1.0 / $conductance}] \
        cp_ff [expr {$susceptance / $omega * 1e15}] \
        s11_db [expr {20.0 * log10($reflection)}]
}

proc port_figures {data lo rf start stop reference} {
    set times [measure::column $data time]
    set figures {}
    foreach {port frequency} [list rf $rf lo $lo] {
        set voltage [measure::phasor $times [measure::column $data v$port] $frequency $start $stop]
        set current [measure::phasor $times [measure::column $data i$port] $frequency $start $stop]
        foreach {name value} [impedance $voltage $current $frequency $reference] {
            lappend figures ${port}_$name $value
        }
    }
    return $figures
}

if {[info exists ::argv0] && [file tail $::argv0] eq "ports.tcl"} {
    measure::report {
        port_figures [measure::read [file join $::env(SIGNOFF_DIR) ports.dat]] $lo $rf $start $stop $reference
    }
}
