#!/usr/bin/env bash
set -euo pipefail

mode=${1:-}
library_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build=build/logic
routed=build/flow/results/sky130hd/sar_ctrl/base
netlist=$routed/6_final.v
spef=$routed/6_final.spef

fail() {
    echo "logic_power: $*" >&2
    exit 1
}

# The routed netlist and its parasitics are the view the macro is built from.
[ -s "$netlist" ] || fail "no routed netlist at $netlist (make builds it)"
[ -s "$spef" ] || fail "no parasitics at $spef (make builds them)"
command -v sta >/dev/null || fail "OpenSTA (sta) not found"
mkdir -p "$build"

# Prints the named figure of an OpenSTA log, or fails.
figure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2" | tail -n 1)
    [[ "$value" =~ ^[0-9.]+(e[-+]?[0-9]+)?$ ]] || fail "no number for $1 in $2"
    echo "$value"
}

# Every driven net of the routed netlist must take its parasitics from the SPEF.
annotated() {
    grep -q "^unannotated_drivers = 0$" "$1" || fail "nets without parasitics, see $1"
}

case "$mode" in
    active)
        command -v iverilog >/dev/null || fail "iverilog not found"
        vcd=$build/sar_ctrl.vcd
        rm -f "$vcd" "$build/logic_power.log"

        # GATE-LEVEL ACTIVITY
        iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DVCD_FILE=\""$vcd"\" \
            -o "$build/logic_power_tb.vvp" \
            flow/logic_power_tb.sv "$netlist" "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
            2> "$build/logic_power_iverilog.log" || fail "iverilog failed, see $build/logic_power_iverilog.log"
        vvp -n "$build/logic_power_tb.vvp" > "$build/logic_power_vvp.log" || fail "gate-level simulation failed"
        grep -q "^dumped_conversions = " "$build/logic_power_vvp.log" || fail "gate-level simulation did not finish"
        [ -s "$vcd" ] || fail "no VCD written"

        # POWER AT TT
        LIBERTY=$library_dir/sky130_fd_sc_hd__tt_025C_1v80.lib NETLIST=$netlist SPEF=$spef VCD=$vcd \
            VCD_SCOPE=logic_power_tb/dut \
            sta -no_init -no_splash -exit flow/logic_power.tcl > "$build/logic_power.log" 2>&1 \
            || fail "OpenSTA failed, see $build/logic_power.log"
        annotated "$build/logic_power.log"
        grep -q "^Annotated [1-9][0-9]* pin activities" "$build/logic_power.log" || fail "no activity annotated from the VCD"
        total=$(figure total_w "$build/logic_power.log")
        awk -v watts="$total" 'BEGIN { printf "logic_power_uw = %.3f\n", watts * 1e6 }'
        ;;
    leakage)
        rm -f "$build/logic_leakage.log"
        LIBERTY=$library_dir/sky130_fd_sc_hd__ff_100C_1v95.lib NETLIST=$netlist SPEF=$spef \
            sta -no_init -no_splash -exit flow/logic_power.tcl > "$build/logic_leakage.log" 2>&1 \
            || fail "OpenSTA failed, see $build/logic_leakage.log"
        annotated "$build/logic_leakage.log"
        leakage=$(figure leakage_w "$build/logic_leakage.log")
        awk -v watts="$leakage" 'BEGIN { printf "logic_leakage_nw = %.3f\n", watts * 1e9 }'
        ;;
    *)
        fail "usage: flow/logic_power.sh active|leakage (from the project root, after make)"
        ;;
esac
