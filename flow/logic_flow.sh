#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
threads=2

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

[ -n "$work" ] || fail "usage: flow/logic_flow.sh WORK_DIR (or with SIGNOFF_DIR set)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow at \$FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys sta klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# The flow runs in the work folder, because some of its steps write into the current one.
mkdir -p "$work"
cd "$work"
work=$(pwd)

# Yosys's ABC can hang under a long TMPDIR.
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads
      OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)")

# FLOW FOLDERS
settings=$("${flow[@]}" -s print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR print-OBJECTS_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES) || fail "the flow could not read flow/config.mk"
setting() {
    local value
    value=$(awk -v name="$1:" '$1 == name { print $2 }' <<< "$settings")
    [ -n "$value" ] || fail "the flow gave no $1"
    echo "$value"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)
objects=$(setting OBJECTS_DIR)
declare -A liberty
liberty[slow]=$(setting SLOW_LIB_FILES)
liberty[fast]=$(setting FAST_LIB_FILES)
rm -rf "$results" "$logs" "$reports" "$objects"

# RTL TO ROUTED LAYOUT
TIMEFORMAT="%R %U %S"
{ time "${flow[@]}" finish > flow.log 2>&1; } 2> flow_time.txt || fail "the flow stopped, see $work/flow.log"
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file in $results"
done
read -r wall user kernel < flow_time.txt
awk -v wall="$wall" -v user="$user" -v kernel="$kernel" -v threads=$threads \
    'BEGIN { printf "flow run time: %.0f s wall, %.0f s CPU, %d threads\n", wall, user + kernel, threads }'

# ROUTING VIOLATIONS
metric() {
    python3 - "$1" "$2" <<'PYTHON' || fail "no $2 in $1"
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if not isinstance(value, int) or isinstance(value, bool) or value < 0:
    raise SystemExit(f"{sys.argv[2]} = {value!r} is no count")
print(value)
PYTHON
}
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
echo "route_violations = $((drc + antenna))"

# SLACK AT EACH CORNER
# One corner a session, so that no clock latency mixes the two.
setup_slacks=()
hold_slacks=()
for corner in slow fast; do
    log=$work/slack_$corner.log
    LOGIC_ODB=$results/6_final.odb LOGIC_SPEF=$results/6_final.spef LOGIC_SDC=$root/flow/sar_ctrl.sdc \
        LOGIC_LIBERTY=${liberty[$corner]} \
        openroad -no_init -no_splash -threads $threads -exit "$root/flow/logic_slack.tcl" > "$log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $log"
    grep -q "^Found 0 connected drivers without parasitics" "$log" || fail "no complete parasitics at the $corner corner, see $log"
    for name in setup_slack_ns hold_slack_ns; do
        value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' "$log")
        [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]] && awk -v slack="$value" 'BEGIN { exit !(slack < 1e6) }' \
            || fail "no finite $name at the $corner corner, see $log"
        if [ "$name" = setup_slack_ns ]; then setup_slacks+=("$value"); else hold_slacks+=("$value"); fi
    done
done
worst() {
    printf '%s\n' "$@" | sort -g | head -n 1
}
echo "setup_slack_ns = $(worst "${setup_slacks[@]}")"
echo "hold_slack_ns = $(worst "${hold_slacks[@]}")"
