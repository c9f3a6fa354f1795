set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_liberty $liberty
read_verilog $netlist
link_design sar_ctrl
read_spef $::env(SPEF)

# PORTS
set_input_transition 0.15 [all_inputs]
# Every output drives one sky130_fd_sc_hd__buf_2 port buffer plus a few fF of wire.
set_load 0.005 [all_outputs]

# PARASITICS
source [file join [file dirname [info script]] annotation.tcl]
puts "unannotated_drivers = [unannotated_drivers]"

# ACTIVITY
# Without a VCD only the leakage column is used, so every net is left idle.
if {[info exists ::env(VCD)]} {
    create_clock -name clk -period 125.0 [get_ports clk]
    set_propagated_clock [all_clocks]
    read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)
} else {
    set_power_activity -global -density 0.0
}

# REPORT
report_power -digits 6
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "internal_w = %.6e" $internal]
puts [format "switching_w = %.6e" $switching]
puts [format "leakage_w = %.6e" $leakage]
puts [format "total_w = %.6e" $total]
