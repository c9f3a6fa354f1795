# Drivers whose nets have loads but no parasitics. Drivers of dangling nets (unused adder sums,
# the tree's dummy loads) have none after a complete extraction and are not counted.
proc unannotated_drivers {} {
    sta::redirect_string_begin
    report_parasitic_annotation -report_unannotated
    set annotation [sta::redirect_string_end]
    set count 0
    foreach line [split $annotation "\n"] {
        set pin_name [string trim $line]
        if {$pin_name eq "" || [string match "Found *" $pin_name]} continue
        set pin [sta::find_pin $pin_name]
        if {$pin eq "NULL"} {
            incr count
            continue
        }
        set net [$pin net]
        if {$net eq "NULL"} continue
        if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
            incr count
        }
    }
    if {[regexp {Found ([0-9]+) partially unannotated drivers} $annotation -> partial]} {
        incr count $partial
    } else {
        error "no count of partially unannotated drivers in the annotation report"
    }
    return $count
}
