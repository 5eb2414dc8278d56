proc fail {message} {
    puts "Error: $message"
    exit 1
}

if {[catch {
    read_liberty $::env(SAR_LIBERTY)
    read_db $::env(SAR_ODB)
    set ::clock_tree_built 1
    read_sdc $::env(SAR_SDC_FILE)
    read_spef $::env(SAR_SPEF)
} message]} {
    fail $message
}

# CHECKS
report_parasitic_annotation -report_unannotated
if {![check_setup -verbose -unconstrained_endpoints -loops -generated_clocks]} {
    fail "check_setup found unconstrained endpoints, loops or clock problems"
}
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

# SLACKS
foreach {name path} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $path]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no constrained $name path"
    }
    puts [format "%s_slack_ns = %.4f" $name $slack]
}
