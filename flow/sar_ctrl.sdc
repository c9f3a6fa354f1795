set clk_period 125.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT ENVIRONMENT
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]

# PORT DELAYS
# Every port meets an analog block or a port buffer of this macro a few tens of micrometres away,
# so 20% of the period covers that block's own delay and the wire.
set port_budget [expr {0.2 * $clk_period}]
set_input_delay -max $port_budget -clock clk [get_ports start]
set_input_delay -min 0 -clock clk [get_ports start]
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The latch evaluates while clk is low, so decision counts from the falling edge.
set_input_delay -max $port_budget -clock clk -clock_fall [get_ports decision]
set_input_delay -min 0 -clock clk -clock_fall [get_ports decision]

# rst is released asynchronously by the header, so its removal check is false and only the
# spread of the reset tree is bounded. The input delay only keeps the port clocked.
set_input_delay 0 -clock clk [get_ports rst]
set_max_delay $port_budget -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
