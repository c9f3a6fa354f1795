yosys -import

set top     sar_ctrl
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# READ
read_liberty -lib $liberty
read_slang rtl/sar_ctrl.sv --top $top
hierarchy -check -top $top

# GENERIC SYNTHESIS
synth -top $top -flatten
opt_clean -purge

# MAPPING
# Power-gating, probe and clock cells are kept for the flow's own use.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkinv* -dont_use *clkbuf* -dont_use *clkdlybuf*}
dfflibmap -liberty $liberty {*}$dont_use
opt_merge
abc -liberty $liberty {*}$dont_use
setundef -zero

# Input port buffers stand in for the flow's, so that the clock net's switching is counted.
iopadmap -inpad sky130_fd_sc_hd__buf_2 X:A
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECKS
check -assert -mapped
tee -o [file rootname $netlist].stat stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $netlist
