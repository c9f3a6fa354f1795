SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
NGSPICE ?= ngspice

LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LIBERTY_TT := $(LIBERTY_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

RTL := rtl/sar_ctrl.sv
COSIM_VVP := build/rtl/sar_ctrl_cosim.vvp
NETLIST := build/logic/sar_ctrl.v

.PHONY: all synth levels rails rails-tt rails-ff_hot test test-logic test-gates test-cosim logic-flow logic-power logic-leakage crossings transfer-full array-halo plots clean

all: $(COSIM_VVP) $(NETLIST)

# SET-UP
# tools/setup.sh leaves the stamp, so a fresh clone runs it once and CI's own call counts.
SETUP_STAMP := build/setup.stamp

$(SETUP_STAMP): tools/setup.sh requirements.txt
	bash tools/setup.sh

# CONVERTER AT TYPICAL
levels: $(SETUP_STAMP) all
	signoff sim signoff/luzdriftsar.toml levels --corner tt --out build/signoff/levels-tt

# SUPPLY AND REFERENCE RINGING
# vdd, vrefp and vrefn against vss and vss against the board after clock edges and the MSB
# trial, with the run's time points and CPU, outside CI. make -j2 rails runs both corners at once.
rails: rails-tt rails-ff_hot

rails-tt rails-ff_hot: rails-%: $(SETUP_STAMP) all
	signoff sim benches/rails.toml rails --corner $* --out build/signoff/rails-$*

synth: $(NETLIST)

# DAC ARRAY LAYOUT
DAC_GDS := build/gds/dac_array.gds

all: $(DAC_GDS)

$(DAC_GDS): layout/dac_array.py
	python3 layout/dac_array.py $@

doc/dac_array_layout.png: layout/dac_array.py
	python3 layout/dac_array.py $(DAC_GDS) --png $@

# WIDE-HALO EXTRACTION
# The array extracted with a coupling halo wider than itself, and its bench at the three corners
# on that netlist, outside CI. Work files go to build/halo.
array-halo: $(SETUP_STAMP) $(DAC_GDS)
	python3 benches/array_halo.py $(DAC_GDS)

# CO-SIMULATION IMAGE
$(COSIM_VVP): rtl/sar_ctrl_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_cosim -o $@ $^

# SYNTHESIS
$(NETLIST): $(RTL) flow/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY_TT) NETLIST=$@ $(YOSYS) -q -l build/logic/synth.log -c flow/synth.tcl

# RTL TESTBENCH
build/rtl/tb_sar_ctrl.vvp: rtl/tb_sar_ctrl.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sar_ctrl -o $@ $^

test-logic: build/rtl/tb_sar_ctrl.vvp
	$(VVP) -n $< | tee build/rtl/tb_sar_ctrl.log
	grep -q '^failures = 0$$' build/rtl/tb_sar_ctrl.log
	grep -q '^unknown_outputs = 0$$' build/rtl/tb_sar_ctrl.log

# ROUTED LOGIC
# The stock OpenROAD flow at its slow and fast corners, into build/flow.
LOGIC_FLOW := bash flow/logic_flow.sh build/flow
ROUTED_NETLIST := build/flow/results/sky130hd/sar_ctrl/base/6_final.v

logic-flow:
	$(LOGIC_FLOW)

$(ROUTED_NETLIST): $(RTL) flow/logic_flow.sh flow/config.mk flow/sar_ctrl.sdc flow/logic_post_cts.tcl \
		flow/logic_padding.tcl flow/logic_slack.tcl flow/annotation.tcl
	$(LOGIC_FLOW)

# The active and power-down benches take the logic's power and leakage from the routed netlist.
all: $(ROUTED_NETLIST)

# GATE-LEVEL TESTBENCH
# The same testbench on the synthesised and on the routed netlist, with unit delays in the cell
# models. The flow writes the routed one without its fill, tap and decap cells.
build/logic/tb_sar_ctrl_gates.vvp: rtl/tb_sar_ctrl.sv $(NETLIST)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sar_ctrl -o $@ $^ \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v 2> build/logic/tb_sar_ctrl_gates.iverilog.log

build/flow/tb_sar_ctrl_routed.vvp: rtl/tb_sar_ctrl.sv $(ROUTED_NETLIST)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_sar_ctrl -o $@ $^ \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v 2> build/flow/tb_sar_ctrl_routed.iverilog.log

test-gates: build/logic/tb_sar_ctrl_gates.vvp build/flow/tb_sar_ctrl_routed.vvp
	$(VVP) -n build/logic/tb_sar_ctrl_gates.vvp | tee build/logic/tb_sar_ctrl_gates.log
	grep -q '^failures = 0$$' build/logic/tb_sar_ctrl_gates.log
	grep -q '^unknown_outputs = 0$$' build/logic/tb_sar_ctrl_gates.log
	$(VVP) -n build/flow/tb_sar_ctrl_routed.vvp | tee build/flow/tb_sar_ctrl_routed.log
	grep -q '^failures = 0$$' build/flow/tb_sar_ctrl_routed.log
	grep -q '^unknown_outputs = 0$$' build/flow/tb_sar_ctrl_routed.log

# NGSPICE PORT ORDER
# The deck names the image as $ROOT/..., which is filled in here with a path relative to the
# project root, because ngspice lowercases the string and an absolute path may hold capitals.
test-cosim: $(COSIM_VVP)
	@mkdir -p build/cosim
	sed 's|\$$ROOT|.|g' tests/cases/cosim/sar_ctrl_cosim.sp > build/cosim/sar_ctrl_cosim.sp
	timeout 120 $(NGSPICE) -b build/cosim/sar_ctrl_cosim.sp > build/cosim/sar_ctrl_cosim.log 2>&1
	grep -E '^(FAIL|cosim_failures)' build/cosim/sar_ctrl_cosim.log
	! grep -q -i -E 'unable to open|mismatched|error' build/cosim/sar_ctrl_cosim.log
	grep -q '^cosim_failures = 0$$' build/cosim/sar_ctrl_cosim.log

# ALL TESTS
test: $(SETUP_STAMP) test-logic test-gates test-cosim
	python3 -m pytest -q tests

# LOGIC POWER
logic-power: $(ROUTED_NETLIST)
	bash flow/logic_power.sh active

logic-leakage: $(ROUTED_NETLIST)
	bash flow/logic_power.sh leakage

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Figures go to build/crossings/figures.csv.
crossings: $(SETUP_STAMP) all
	python3 benches/crossings.py

# FULL TRANSFER
# 33 DC levels at typical, outside CI, on four cores.
transfer-full: $(SETUP_STAMP) all
	signoff sim benches/transfer_full.toml transfer_full --corner tt --out build/signoff/transfer-full

# DATASHEET PLOTS
# From the run folders of a whole sign-off run, whose name RUN goes into the captions.
plots: $(SETUP_STAMP)
	@test -n "$(RUN)" || { echo "usage: make plots RUN='CI <commit>'"; exit 1; }
	python3 doc/make_plots.py build/signoff/luzdriftsar --run "$(RUN)"

clean:
	rm -rf build/rtl build/logic build/cosim build/flow
