# iip3: input-referred third-order intercept from the fundamental at 20 MHz and IM3 at 10 MHz
source [file join [file dirname [info script]] measure.tcl]

# Must match tb/iip3.spice: IF tones 20 and 30 MHz. The window holds whole periods of 10 MHz and
# of every tone. The tone amplitude is read from the deck as run, so a sweep of arf reads right.
set start 200e-9
set stop 300e-9

# Available power of the 100 ohm differential source, from the amplitude a side, in dBm.
proc available_dbm {amplitude} {
    set differential [expr {2.0 * $amplitude}]
    return [expr {10.0 * log10($differential * $differential / (8.0 * 100.0) / 1e-3)}]
}

# The last ".param arf=" of the deck as run is the one that ngspice used.
proc tone_amplitude {deck} {
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set value ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.param\s+(?:\S+\s+)*arf\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)(m|u)?(\s|$)} $line -> number suffix]} {
            set scale [dict get {"" 1.0 m 1e-3 u 1e-6} [string tolower $suffix]]
            set value [expr {$number * $scale}]
        }
    }
    if {$value eq ""} {
        error "$deck sets no arf of its own"
    }
    return $value
}

proc iip3_dbm {times output amplitude start stop} {
    set fundamental [measure::amplitude $times $output 20e6 $start $stop]
    set product [measure::amplitude $times $output 10e6 $start $stop]
    if {$product <= 0 || $fundamental <= 0} {
        error "no fundamental or no IM3 product"
    }
    return [expr {[available_dbm $amplitude] + 10.0 * log10($fundamental / $product)}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "iip3.tcl"} {
    measure::report {
        set data [measure::read [file join $::env(SIGNOFF_DIR) iip3.dat]]
        set times [measure::column $data time]
        set amplitude [tone_amplitude [file join $::env(SIGNOFF_DIR) run.sp]]
        list pin_dbm [available_dbm $amplitude] iip3_dbm [iip3_dbm $times [measure::column $data vod] $amplitude $start $stop]
    }
}
