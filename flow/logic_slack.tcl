set ::clock_tree_built 1

# ROUTED DESIGN AT ONE CORNER
read_db $::env(LOGIC_ODB)
read_liberty $::env(LOGIC_LIBERTY)
source $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)

# PARASITICS
# Drivers of dangling nets (unused adder sums, the tree's dummy loads) have no parasitics and
# are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
    set pin [string trim $line]
    if {$pin eq "" || [string match "Found *" $pin]} continue
    set iterm [$block findITerm $pin]
    if {$iterm eq "NULL"} {
        incr unannotated
        continue
    }
    set net [$iterm getNet]
    if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        incr unannotated
    }
}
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
