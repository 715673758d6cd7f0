# Worst slacks of the routed block at one corner

foreach name {CTRL_LIBERTY CTRL_NETLIST CTRL_SPEF CTRL_SDC CTRL_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "report: $name is not set"
        exit 1
    }
}

# Time the async reset release as well
set sta_recovery_removal_checks_enabled 1

# Load one corner with the routed parasitics
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design pocnpath_ctrl
read_spef $::env(CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)

# Refuse a run with paths left untimed
if {![check_setup -verbose -unconstrained_endpoints -no_clock]} {
    puts "report: unclocked registers or unconstrained endpoints"
    exit 1
}

# Print the worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

set corner $::env(CTRL_CORNER)
puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min]]
exit 0
