# model: block runs at the corner, the real-number model in Icarus, and conv's gain on transistors
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb post conv.tcl]

# FIGURE LINES
# A block deck echoes "name = number"; every name that the model needs must be there once.
proc figures {log names} {
    set found [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^([a-z_0-9]+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            dict set found $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

# DECKS
# Each deck gets the corner's header and cell netlist from signoff, then the analog top where it
# needs it, then the held values and the assembly's wiring, then its own lines without its title
# and includes. The analog top goes in without its own include, because the core comes
# extracted from signoff's netlist.
proc body {path} {
    global root
    set handle [open [file join $root $path] r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [lrange [split $text "\n"] 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
            if {[string match *papillon_ana.spice $included]} {
                lappend lines {*}[body spice/papillon_ana.spice]
            }
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc compose {dir name title sources params {extra {}}} {
    global env
    set lines [list "* $title" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach {parameter value} $params {
        lappend lines ".param $parameter=$value"
    }
    lappend lines {*}$extra
    foreach source $sources {
        lappend lines {*}[body $source]
    }
    lappend lines ".end"
    set path [file join $dir $name.spice]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

proc simulate {dir name} {
    set deck [file join $dir $name.spice]
    set log [file join $dir $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        error "ngspice failed on $name ($message); see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[string match Error* $line] || [string match "*Error:*" $line]} {
            error "$name: $line"
        }
    }
    return $text
}

proc spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach library {mosvar psp103 psp103_nqs r3_cmc} {
        puts $handle "osdi [file join $osdi $library.osdi]"
    }
    close $handle
}

# ASSEMBLY WIRING
# The block runs instantiate the leaves, which miss the wires that join them in the core, so each
# run carries the core's wiring capacitance on the nets it has, as a capacitor to ground. The
# quad run ties both LO bias ports to vlo.
source [file join $root model wiring.tcl]

set wired_nets {
    quad {ip ip in in lop lop lon lon outp outp outn outn ct ct cms cms pcm pcm pb pb nb nb vrf vrf vlop vlo vlon vlo}
    gm_pair {rfp rfp rfn rfn nb nb vrf vrf}
    load {outp outp outn outn ct ct cms cms pcm pcm pb pb nb nb vrf vrf}
    dac {pb pb nb nb vrf vrf}
}

proc wiring_lines {wiring block} {
    global wired_nets
    set lines [list "* ASSEMBLY WIRING"]
    foreach {net node} [dict get $wired_nets $block] {
        if {![dict exists $wiring $net]} {
            error "the core's wiring has no net $net"
        }
        lappend lines [format "cwire_%s %s 0 %.4gf" $net $node [expr {[dict get $wiring $net] * 1e15}]]
    }
    return $lines
}

# SWITCHING FACTOR
# The quad run injects this much a side at LO + IF, so twice it differential; the factor is the
# differential output current at the IF over that.
set injected 20e-6

proc switching_factor {data frequency start stop injected} {
    set times [measure::column $data time]
    set current [measure::amplitude $times [measure::column $data iout] $frequency $start $stop]
    return [expr {$current / (2.0 * $injected)}]
}

proc gain_error_db {model transistors} {
    return [expr {abs($model - $transistors)}]
}

# MODEL PARAMETERS
# The model takes every one of these exactly once from a file of "+name=value" lines, and stops
# on a missing, repeated or unknown name; the same checks stand here, where the file is written
# and read.
set parameter_names {gm coupling switching r_dc r_load r_if f_if i_unit i_zero i_mid i_pair i_bleed vos}

# A decimal number with an optional sign, fraction and exponent.
set number_pattern {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc check_names {names where} {
    global parameter_names
    set seen [dict create]
    foreach name $names {
        if {$name ni $parameter_names} {
            error "$where: unknown parameter '$name'"
        }
        if {[dict exists $seen $name]} {
            error "$where: $name given twice"
        }
        dict set seen $name 1
    }
    foreach name $parameter_names {
        if {![dict exists $seen $name]} {
            error "$where has no $name"
        }
    }
}

# LEG BIAS
# The quad, the load and the DAC carry what the bleed leaves of the pair's current.
proc leg_current {parameters} {
    set pair [dict get $parameters i_pair]
    set bleed [dict get $parameters i_bleed]
    if {$bleed <= 0 || $pair <= $bleed} {
        error "no leg bias from a pair at $pair A and a bleed at $bleed A"
    }
    return [expr {$pair - $bleed}]
}

proc write_parameters {path parameters} {
    check_names [dict keys $parameters] "the block runs' parameters"
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle "+$name=$value"
    }
    close $handle
    return $path
}

proc read_parameters {path} {
    global number_pattern
    if {![file readable $path]} {
        error "no parameter file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set parameters {}
    set names {}
    foreach line $lines {
        if {![regexp "^\\+(\[a-z_\]+)=($number_pattern)\$" $line -> name value]} {
            error "$path: '$line' is not a parameter"
        }
        lappend names $name
        lappend parameters $name $value
    }
    check_names $names $path
    return $parameters
}

# Compiles a model bench (model/BENCH.sv) with the model and the logic into image.
proc compile_model {image bench} {
    global root
    exec iverilog -g2012 -o $image [file join $root model papillon_model.sv] \
        [file join $root rtl sar_cal.sv] [file join $root rtl tracker.sv] [file join $root model $bench.sv]
    return $image
}

# Runs a model bench on a parameter file, or on the design values when the file is "design".
proc run_model {dir bench parameters {arguments {}}} {
    set image [compile_model [file join $dir $bench.vvp] $bench]
    set source [expr {$parameters eq "design" ? "+design_values" : "+parameters=$parameters"}]
    if {[catch {exec vvp -n $image $source {*}$arguments} log]} {
        set shown [lsearch -inline -glob [split $log "\n"] Error*]
        error "the model's $bench failed: [expr {$shown eq "" ? $log : $shown}]"
    }
    return $log
}

proc model_gain_db {dir parameters} {
    return [dict get [figures [run_model $dir gain_tb $parameters] gain_db] gain_db]
}

# DC TRANSRESISTANCE
# As top's scaling run reads it: a step of test current into OUTP at 43.75 ns, the mean
# differential output over 75 LO periods before it and after it, each from 12.5 ns after a step.
set test_current 10e-6

proc transresistance {data current} {
    set times [measure::column $data time]
    set vod [measure::column $data vod]
    set before [measure::mean $times $vod 12.5e-9 43.75e-9]
    set after [measure::mean $times $vod 56.25e-9 87.5e-9]
    return [expr {($after - $before) / $current}]
}

proc rdc_error_pct {model transistors} {
    if {$transistors <= 0} {
        error "the transistors' transresistance is $transistors ohm"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model.tcl"} {
    measure::report {
        set dir $::env(SIGNOFF_DIR)
        spiceinit $dir

        set wiring [wiring::assembly $::env(SIGNOFF_NETLIST) [file join $root spice core.spice] core]

        # QUAD WHILE SWITCHING
        # The other blocks are held at the quad run's mean node voltages, because the pair's
        # drains sit higher while the LO swings than at the operating point with the LO at rest.
        # The same deck's second run reads the DC transresistance with the quad attached.
        compose $dir quad "model quad" {model/quad.spice} [list ainj $injected itest $test_current] \
            [wiring_lines $wiring quad]
        simulate $dir quad
        set data [measure::read [file join $dir quad.dat]]
        set switching [switching_factor $data $if_frequency $start $stop $injected]
        set held [dict create]
        foreach {parameter vector} {v_ip vip v_in vin v_outp voutp v_outn voutn v_ct vct} {
            dict set held $parameter [measure::mean [measure::column $data time] \
                [measure::column $data $vector] $start $stop]
        }
        set r_dc [transresistance [measure::read [file join $dir quad_rdc.dat]] $test_current]

        # BLOCK RUNS
        compose $dir gm_pair "model gm_pair" {model/gm_pair.spice} [dict filter $held key v_ip v_in] \
            [wiring_lines $wiring gm_pair]
        set pair [figures [simulate $dir gm_pair] {i_pair i_bleed coupling gm}]
        set i_leg [leg_current $pair]

        compose $dir load "model load" {model/load.spice} [list i_leg $i_leg] \
            [wiring_lines $wiring load]
        set load [figures [simulate $dir load] {r_load r_if cm_error_mv}]

        compose $dir dac "model dac" {model/dac.spice} [dict filter $held key v_outp v_outn v_ct] \
            [wiring_lines $wiring dac]
        set dac [figures [simulate $dir dac] {i_zero i_unit i_mid}]

        compose $dir strongarm "model strongarm" {tb/strongarm.spice} {}
        set comparator [figures [simulate $dir strongarm] {vos_mv}]

        # PARAMETERS, KEPT FOR THE MODEL'S RECORDS
        set parameters [dict create \
            gm [dict get $pair gm] coupling [dict get $pair coupling] switching $switching \
            r_dc $r_dc r_load [dict get $load r_load] r_if [dict get $load r_if] f_if $if_frequency \
            i_unit [dict get $dac i_unit] i_zero [dict get $dac i_zero] i_mid [dict get $dac i_mid] \
            i_pair [dict get $pair i_pair] i_bleed [dict get $pair i_bleed] \
            vos [expr {[dict get $comparator vos_mv] * 1e-3}]]
        set file [write_parameters [file join $dir parameters.txt] $parameters]

        # MODEL AND TRANSISTORS
        # The transistors' gain from conv's deck, and their transresistance from the whole core
        # with the SAR in reset, on the same netlists.
        set model [model_gain_db $dir $file]
        compose $dir conv "model conv" {tb/fixture.spice tb/conv.spice} {}
        simulate $dir conv
        set transistors [gain_db [measure::read [file join $dir conv.dat]] $lo $if_frequency $start $stop]

        compose $dir rdc "model rdc" {tb/fixture.spice model/rdc.spice} [list itest $test_current]
        simulate $dir rdc
        set rdc_transistors [transresistance [measure::read [file join $dir rdc.dat]] $test_current]

        list gain_model_db $model gain_transistor_db $transistors \
            gain_err_db [gain_error_db $model $transistors] \
            r_dc_ohm $r_dc rdc_transistor_ohm $rdc_transistors \
            rdc_err_pct [rdc_error_pct $r_dc $rdc_transistors] \
            gm_ms [expr {[dict get $pair gm] * 1e3}] coupling [dict get $pair coupling] \
            switching $switching r_load_ohm [dict get $load r_load] r_if_ohm [dict get $load r_if] \
            i_unit_ua [expr {[dict get $dac i_unit] * 1e6}] i_mid_ua [expr {[dict get $dac i_mid] * 1e6}] \
            i_pair_ua [expr {[dict get $pair i_pair] * 1e6}] i_bleed_ua [expr {[dict get $pair i_bleed] * 1e6}] \
            i_leg_ua [expr {$i_leg * 1e6}] vos_mv [dict get $comparator vos_mv] \
            load_cm_error_mv [dict get $load cm_error_mv]
    }
}
