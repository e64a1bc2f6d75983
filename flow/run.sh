#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    calibration logic through ORFS, routed figures
# ------------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v make >/dev/null || fail "make is missing"
command -v sta  >/dev/null || fail "sta is missing"

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"

liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib

design=calibration
stage=ihp-sg13g2/$design/base
results=$work/results/$stage
reports=$work/reports/$stage
logs=$work/logs/$stage

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts from synthesis, so no figure is left from an earlier run.
# The flow runs inside the work folder, because extraction writes a file into
# the current folder.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS stopped, see $work/flow.log"
fi
echo "flow: ORFS took $((SECONDS - start)) s" >&2

for file in "$results/6_final.v" "$results/6_final.spef" "$logs/6_report.log" \
            "$logs/6_report.json" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

# The router writes one entry per violation into its report, which is empty
# when the route is clean. Its metric must give the same count.
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"
listed=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
counted=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
assert isinstance(value, int) and value >= 0
print(value)' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[ "$listed" = "$counted" ] \
    || fail "the route report lists $listed violations and the metric gives $counted"

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

# worst of setup and hold at one corner, with only its Liberty loaded
slack() {
    local corner=$1 lib=$2 log=$work/slack_$1.log
    [ -f "$lib" ] || fail "$lib is missing"
    LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
        SDC=$root/flow/calibration.sdc DESIGN=$design \
        sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $log"
    awk '
        /^setup_ns = -?[0-9.]+$/ { setup = $3; found++ }
        /^hold_ns = -?[0-9.]+$/  { hold  = $3; found++ }
        END {
            if (found != 2) exit 1
            printf "%.4f\n", (setup < hold) ? setup : hold
        }' "$log" || fail "no setup and hold slack in $log"
}

slack_slow=$(slack slow "$slow_lib")
slack_fast=$(slack fast "$fast_lib")

# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------

python3 - "$logs/6_report.json" >&2 <<'PY' || fail "no size figures in the final report"
import json, sys
metrics = json.load(open(sys.argv[1]))
print("flow: %d cells, %d of them registers, %d fillers" % (
    metrics["finish__design__instance__count__stdcell"],
    metrics["finish__design__instance__count__class:sequential_cell"],
    metrics["finish__design__instance__count__class:fill_cell"]))
print("flow: die %.0f um2, core %.1f um2, cells %.1f um2, utilisation %.1f %%" % (
    metrics["finish__design__die__area"],
    metrics["finish__design__core__area"],
    metrics["finish__design__instance__area__stdcell"],
    100 * metrics["finish__design__instance__utilization"]))
PY

echo "flow: took $((SECONDS - start)) s in all" >&2

echo "route_violations = $counted"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
