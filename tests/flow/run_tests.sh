#!/usr/bin/env bash
# figures that flow/run.sh takes from the two corners' timing logs
set -uo pipefail
cd "$(dirname "$0")/../.."

cases=tests/cases/flow
passed=0
failed=0

# the figures of two logs must be exactly the expected lines
gives() {
  local name=$1 slow=$2 fast=$3 expected=$4 got
  if got=$(flow/run.sh --figures "$cases/$slow" "$cases/$fast" 2>&1) && [ "$got" = "$expected" ]; then
    passed=$((passed + 1))
  else
    echo "FAIL $name: got"
    sed 's/^/  /' <<<"$got"
    failed=$((failed + 1))
  fi
}

# two logs that must give no figures, and a message naming the fault
refuses() {
  local name=$1 slow=$2 fast=$3 message=$4 got
  if got=$(flow/run.sh --figures "$cases/$slow" "$cases/$fast" 2>&1); then
    echo "FAIL $name: read without a failure"
    failed=$((failed + 1))
  elif ! grep -qF "$message" <<<"$got"; then
    echo "FAIL $name: message lacks '$message': $got"
    failed=$((failed + 1))
  else
    passed=$((passed + 1))
  fi
}

gives known timing_slow.log timing_fast.log "setup_slack_ns = 1.160
hold_slack_ns = 0.089
route_violations = 0
cells = 5700
area_um2 = 90634.7
core_area_um2 = 158696.5
die_area_um2 = 193600.0"

gives violated timing_slow.log timing_fast_violated.log "setup_slack_ns = 1.160
hold_slack_ns = -0.042
route_violations = 0
cells = 5700
area_um2 = 90634.7
core_area_um2 = 158696.5
die_area_um2 = 193600.0"

refuses cut timing_slow.log timing_fast_cut.log "timing_fast_cut.log has 0 lines of hold_slack_ns"
refuses garbled timing_slow.log timing_fast_garbled.log "timing_fast_garbled.log has 0 lines of setup_slack_ns"
refuses twice timing_slow.log timing_fast_twice.log "timing_fast_twice.log has 2 lines of setup_slack_ns"
refuses no_route timing_slow_no_route.log timing_fast.log "timing_slow_no_route.log has 0 lines of route_violations"
refuses missing timing_slow.log no_such.log "no_such.log is missing or empty"
refuses empty timing_slow.log timing_fast_empty.log "timing_fast_empty.log is missing or empty"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
