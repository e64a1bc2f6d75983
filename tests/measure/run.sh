#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    bench measures against stand-in waveforms
# ------------------------------------------------------------------------------

set -uo pipefail
cd "$(dirname "$0")/../.."

work=build/tests/measure
rm -rf "$work"
mkdir -p "$work"
command -v ngspice >/dev/null || { echo "FAIL  no ngspice on the path"; exit 1; }

failed=0
checks=0

fail() {
  echo "FAIL  $1: $2"
  failed=$((failed + 1))
}

# run CASE: simulate tests/cases/measure_CASE.sp into its log
run() {
  local log=$work/$1.log status
  timeout 120 ngspice -b "tests/cases/measure_$1.sp" >"$log" 2>&1
  status=$?
  if [ "$status" -ne 0 ]; then
    fail "$1" "ngspice ended with exit $status (log in $log)"
  elif ! grep -q "^Note: Simulation executed from .control section" "$log"; then
    fail "$1" "the control section did not run to its end (log in $log)"
  fi
}

# expect CASE FIGURE VALUE: one line 'FIGURE = VALUE' within 0.1 %, or none
# where VALUE is -
expect() {
  local case=$1 figure=$2 value=$3 lines
  checks=$((checks + 1))
  lines=$(grep -E "^$figure = " "$work/$case.log")
  if [ "$value" = - ]; then
    [ -z "$lines" ] || fail "$case" "$figure must not be reported, got '$lines'"
    return
  fi
  if [ "$(grep -c . <<<"$lines")" -ne 1 ]; then
    fail "$case" "expected one line $figure = $value, got '${lines//$'\n'/ | }'"
    return
  fi
  awk -v got="${lines#*= }" -v want="$value" 'BEGIN {
    if (got !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1
    error = got - want; if (error < 0) error = -error
    limit = want < 0 ? -want : want; limit = limit * 1e-3 + 1e-9
    exit !(error <= limit)
  }' || fail "$case" "$figure = ${lines#*= }, expected $value"
}

# expect_line CASE TEXT: the log holds this exact line
expect_line() {
  checks=$((checks + 1))
  grep -qxF "$2" "$work/$1.log" || fail "$1" "no line '$2'"
}

# quiet CASE: a case with every input present prints no error or warning,
# since the sign-off reads any of them as a broken run
quiet() {
  checks=$((checks + 1))
  ! grep -qiE "^ *(error|warning)|failed!" "$work/$1.log" || fail "$1" "errors or warnings in $work/$1.log"
}

# ------------------------------------------------------------------------------
# Guard bench
# ------------------------------------------------------------------------------
# Events 1 to 3 of case a stop in 70, 120 and 90 ns, come back in 1.8, 1.2 and
# 2.2 us and carry 80, 100 and 90 mA of SCR current before the cut. Case b
# swaps the first two events and takes the least current in the third.
for case in guard_a guard_b guard_retrip guard_slow guard_cal_fail guard_window guard_cal_window \
            guard_no_trip guard_no_cut guard_no_busy_cut guard_no_recovery guard_no_scr guard_no_flag; do
  run "$case"
done

#      case               figure           value
expect guard_a            cal_code         22
expect guard_a            opens            3
expect guard_a            crest_margin_mv  40
expect guard_a            stop_ns          120
expect guard_a            recover_us       1.8
expect guard_a            latch_ma         80
expect guard_a            busy_recover_us  2.2
expect guard_a            busy_retrips     0
expect guard_a            events_cleared   2
expect_line guard_a "event 2: stop 120 ns, recovery 1.2 us, peak 50 mA, SCR 100 mA, after 10 mA, trips after 0"
quiet guard_a

expect guard_b            stop_ns          120
expect guard_b            recover_us       1.8
expect guard_b            latch_ma         70
expect guard_b            busy_recover_us  2.6
expect guard_b            busy_retrips     0
expect guard_b            events_cleared   2
quiet guard_b

expect guard_retrip       stop_ns          120
expect guard_retrip       recover_us       1.8
expect guard_retrip       latch_ma         65
expect guard_retrip       busy_recover_us  2.2
expect guard_retrip       busy_retrips     1
expect guard_retrip       events_cleared   1
quiet guard_retrip

expect guard_slow         stop_ns          1200
expect guard_slow         recover_us       5.5
expect guard_slow         latch_ma         80
expect guard_slow         events_cleared   1
quiet guard_slow

expect guard_cal_fail     cal_code         22
expect guard_cal_fail     stop_ns          120
expect guard_cal_fail     recover_us       1.8
expect guard_cal_fail     events_cleared   0
quiet guard_cal_fail

expect guard_window       opens            -
expect guard_window       crest_margin_mv  -
expect guard_window       events_cleared   2

expect guard_cal_window   cal_code         -
expect guard_cal_window   stop_ns          120
expect guard_cal_window   events_cleared   0

# an event that can't be measured is never cleared, and no worst is taken
for case in guard_no_trip guard_no_cut guard_no_recovery; do
  expect $case            stop_ns          -
  expect $case            recover_us       -
  expect $case            latch_ma         -
  expect $case            busy_recover_us  2.2
  expect $case            events_cleared   1
done

expect guard_no_busy_cut  busy_recover_us  -
expect guard_no_busy_cut  busy_retrips     -
expect guard_no_busy_cut  latch_ma         -
expect guard_no_busy_cut  stop_ns          120
expect guard_no_busy_cut  events_cleared   2

expect guard_no_scr       opens            3
expect guard_no_scr       latch_ma         -
expect guard_no_scr       stop_ns          -
expect guard_no_scr       busy_recover_us  -
expect guard_no_scr       events_cleared   0

expect guard_no_flag      cal_code         22
expect guard_no_flag      opens            -
expect guard_no_flag      stop_ns          -
expect guard_no_flag      busy_retrips     -
expect guard_no_flag      events_cleared   0

# ------------------------------------------------------------------------------
# Trip bench
# ------------------------------------------------------------------------------
# The flag rises on the raw steps at 34.25 mA, 4.25 mA above their start, and
# on the calibrated steps at 25 mA, 4 mA above theirs, so the figures lie half
# a 0.25 mA step lower.
for case in trip_clean trip_cal_fail trip_cal_late trip_window trip_no_edge trip_no_ramp trip_no_code \
            trip_no_locate trip_flag_high trip_near; do
  run "$case"
done

expect trip_clean         raw_ma           34.125
expect trip_clean         cal_code         22
expect trip_clean         crest_margin_mv  30
expect trip_clean         trip_ma          24.875
quiet trip_clean

expect trip_cal_fail      raw_ma           34.125
expect trip_cal_fail      cal_code         22
expect trip_cal_fail      crest_margin_mv  -
expect trip_cal_fail      trip_ma          -
quiet trip_cal_fail

expect trip_cal_late      raw_ma           34.125
expect trip_cal_late      crest_margin_mv  -
expect trip_cal_late      trip_ma          -

expect trip_window        raw_ma           34.125
expect trip_window        crest_margin_mv  30
expect trip_window        trip_ma          -

expect trip_no_edge       raw_ma           34.125
expect trip_no_edge       crest_margin_mv  30
expect trip_no_edge       trip_ma          -

expect trip_no_ramp       cal_code         22
expect trip_no_ramp       raw_ma           -
expect trip_no_ramp       trip_ma          -

expect trip_no_code       cal_code         -
expect trip_no_code       raw_ma           34.125
expect trip_no_code       trip_ma          24.875

expect trip_no_locate     raw_ma           -
expect trip_no_locate     trip_ma          24.875

expect trip_flag_high     raw_ma           34.125
expect trip_flag_high     trip_ma          -

expect trip_near          raw_ma           -
expect trip_near          trip_ma          24.875

echo "$checks checks, $failed failed"
[ "$failed" -eq 0 ]
