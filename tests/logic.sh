#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    calibration testbenches in Icarus
# ------------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Around the real-number model
# ------------------------------------------------------------------------------

# The bench runs twice, with the model's off-time and with the off-time's
# upper bound. Both runs print their failures, and the sum is left in
# model_failures.
model_bench() {
    sources=(rtl/calibration.sv model/scr_model.sv model/delis_model.sv tests/calibration_model_tb.sv)
    iverilog -g2012 -I tests -o "$work/model_nominal.vvp" "${sources[@]}"
    iverilog -g2012 -I tests -DLONG_OFFTIME -o "$work/model_long.vvp" "${sources[@]}"

    vvp -n "$work/model_nominal.vvp" > "$work/model_nominal.log" &
    nominal=$!
    vvp -n "$work/model_long.vvp" > "$work/model_long.log" &
    long=$!
    wait "$nominal"
    wait "$long"

    total=0
    for run in nominal long; do
        log=$work/model_$run.log
        sed "s/^/$run: /" "$log" | grep -v -E '^[a-z]+: (failures|unknown_outputs) = '
        count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
        [ -n "$count" ] || { echo "logic.sh: no failure count in $log" >&2; exit 1; }
        total=$((total + count))
    done
    model_failures=$total
}

# ------------------------------------------------------------------------------
# Around a behavioural guard
# ------------------------------------------------------------------------------

# $fatal in the testbench makes vvp exit non-zero on any failure
behavioural_bench() {
    iverilog -g2012 -I tests -o "$work/calibration_tb.vvp" \
        rtl/calibration.sv rtl/calibration_cosim.sv tests/calibration_tb.sv
    vvp -n "$work/calibration_tb.vvp"
}

# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------

# signoff takes the reset figure of the behavioural bench, and the failures
# of both benches added up. The behavioural bench ends with $fatal after its
# counts when it fails, so its exit status alone does not stop the script; an
# exit without a failure count, or non-zero with a count of zero, does.
case "${1:-}" in
    "")      behavioural_bench ;;
    model)   model_bench; echo "failures = $model_failures" ;;
    signoff)
        status=0
        log=$(behavioural_bench 2>&1) || status=$?
        echo "$log" | grep -E '^unknown_outputs = [0-9]+$'
        behavioural=$(echo "$log" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p')
        if [ -z "$behavioural" ] || { [ "$status" -ne 0 ] && [ "$behavioural" -eq 0 ]; }; then
            echo "$log" | tail -n 20 >&2
            echo "logic.sh: the behavioural bench exited with $status and no failure count" >&2
            exit 1
        fi
        echo "$log" | grep -E '^(FAIL|FATAL)' | sed 's/^/behavioural: /' || true
        model_bench
        echo "failures = $((behavioural + model_failures))"
        ;;
    *)       echo "logic.sh: unknown mode '$1'" >&2; exit 1 ;;
esac
