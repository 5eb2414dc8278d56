set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    puts "Error: no stock flow under FLOW_HOME"
    exit 1
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Yosys's abc hangs under a long TMPDIR when TERM is unset, as it is under signoff.
set ::env(TMPDIR) /tmp

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# Runs a command into its log, and shows the log's end if it fails.
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set handle [open $log]
            set lines [split [string trimright [read $handle]] \n]
            close $handle
            puts [join [lrange $lines end-30 end] \n]
        }
        fail "[lindex $args 0] failed, log in $log: $message"
    }
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The single "NAME = number" line of a log.
proc figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)$" [read_file $log]]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        fail "no single '$name = number' line in $log"
    }
    return [lindex $values 1]
}

# STOCK FLOW
# The work folder is emptied first, so that make rebuilds every stage. The flow's own LVS
# (make lvs) is left out because it fails as installed.
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
cd $work

set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 \
    PDK_ROOT=$::env(PDK_ROOT)]
run [file join $work flow.log] {*}$make finish

set results [file join $work results ihp-sg13g2 sar_cal base]
set reports [file join $work reports ihp-sg13g2 sar_cal base]
set logs [file join $work logs ihp-sg13g2 sar_cal base]

# ROUTING VIOLATIONS
# The router's report against its own last count, and the antenna check after the last repair.
set routing [regexp -all -line {^\s*violation type:} [read_file [file join $reports 5_route_drc.rpt]]]
set route_log [read_file [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)\.} $route_log]
if {$counts eq "" || [lindex $counts end] != $routing} {
    fail "5_route_drc.rpt holds $routing violations, the router's last count is '[lindex $counts end]'"
}
set counts [regexp -all -inline {Found (\d+) net violations} $route_log]
if {$counts eq ""} {
    fail "no antenna check in 5_2_route.log"
}
set antenna [lindex $counts end]

# KLAYOUT DRC
# The platform's maximal deck on the final GDS, with only its density rules off. Those are rules
# of the whole chip, met once it is filled, and signoff's DRC of the drawn core leaves them out
# too. Every rule output is a category of the report, whether it found anything or not.
set deck [file join $::env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_maximal.lydrc]
set database [file join $reports 6_drc_block.lyrdb]
file delete $database
run [file join $work drc.log] klayout -b -r $deck -rd in_gds=[file join $results 6_final.gds] \
    -rd report_file=$database -rd densityRules=false -rd threads=1
set report [read_file $database]
if {![string match "*</report-database>*" $report]} {
    fail "$database is incomplete"
}
set klayout [regexp -all {<item>} $report]
set rules [regexp -all {<category>} $report]

puts "KLayout deck [file tail $deck] with density rules off, $rules rule outputs"
puts "routing violations $routing, antenna violations $antenna, KLayout DRC items $klayout"
puts "violations = [expr {$routing + $antenna + $klayout}]"

# SLACKS
# OpenSTA on the routed design, one corner's Liberty at a time.
set libraries [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set ::env(SAR_ODB) [file join $results 6_final.odb]
set ::env(SAR_SPEF) [file join $results 6_final.spef]
set ::env(SAR_SDC_FILE) [file join $root flow constraint.sdc]
foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set ::env(SAR_LIBERTY) [file join $libraries $liberty]
    set log [file join $work sta_$corner.log]
    run $log openroad -no_init -no_splash -exit [file join $root flow sta.tcl]
    foreach name {setup hold} {
        puts "${name}_slack_${corner}_ns = [figure $log ${name}_slack_ns]"
    }
}
