set ::clock_tree_built 1

# ROUTED DESIGN AT ONE CORNER
read_db $::env(LOGIC_ODB)
read_liberty $::env(LOGIC_LIBERTY)
source $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

# PARASITICS
source [file join [file dirname [info script]] annotation.tcl]
set unannotated [unannotated_drivers]
puts "Found $unannotated connected drivers without parasitics"
if {$unannotated > 0} {
    error "$unannotated connected drivers have no parasitics"
}

# CHECKS
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# FIGURES
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
