# nf: DSB noise figure estimate from the frozen quad's input-referred noise at RF
source [file join [file dirname [info script]] measure.tcl]

# The source is 100 ohm in all (tb/nf.spice). Switching keeps the white output noise of the
# frozen state, since the odd LO harmonics fold it with weights that sum to one, while each
# sideband's signal gain falls by 2/pi. With both sidebands as signal, F = F_frozen pi^2/8.
# Noise of the switches at the LO crossings is not in this estimate.
set boltzmann 1.380649e-23
set source_ohm 100.0

proc noise_figures {inoise temperature_c} {
    global boltzmann source_ohm
    set own [expr {4.0 * $boltzmann * ($temperature_c + 273.15) * $source_ohm}]
    set reference [expr {4.0 * $boltzmann * 290.0 * $source_ohm}]
    set frozen [expr {1.0 + ($inoise * $inoise - $own) / $reference}]
    if {$frozen < 1.0} {
        error "input-referred noise [format %.3g $inoise] V/rtHz is below the source's own"
    }
    set switching [expr {$frozen * acos(-1) ** 2 / 8.0}]
    list nf_frozen_db [expr {10.0 * log10($frozen)}] nf_db [expr {10.0 * log10($switching)}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "nf.tcl"} {
    measure::report {
        if {![info exists ::env(SIGNOFF_TEMP)]} {
            error "SIGNOFF_TEMP is not set"
        }
        set data [measure::read [file join $::env(SIGNOFF_DIR) nf.dat]]
        noise_figures [lindex [measure::column $data inoise_spectrum] 0] $::env(SIGNOFF_TEMP)
    }
}
