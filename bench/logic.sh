#!/usr/bin/env bash
# controller: self-checking bench around the loop model, and the reset test in Icarus
set -euo pipefail

folder=${SIGNOFF_DIR:?}
bench=build/bin/shoclk-logic-bench
reset=build/controller/reset_test.vvp

# one figure line from a log, which must be there exactly once
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "logic: $log has $lines lines of $name" >&2
    exit 1
  fi
  grep -E "^$name = " "$log"
}

if ! make -s "$bench" "$reset" > "$folder/build.log" 2>&1; then
  tail -20 "$folder/build.log" >&2
  echo "logic: build failed, see $folder/build.log" >&2
  exit 1
fi

# the bench exits non-zero when a case could not run, and prints its other figures unjudged
if ! "$bench" tests/cases/logic > "$folder/bench.log" 2>&1; then
  grep -E '^FAIL' "$folder/bench.log" >&2 || true
  echo "logic: a case could not run, see $folder/bench.log" >&2
  exit 1
fi
grep -E '^[a-z0-9_]+ = ' "$folder/bench.log" | grep -vE '^failures = ' || true
grep -E '^FAIL' "$folder/bench.log" >&2 || true
figure failures "$folder/bench.log"

if ! vvp -n "$reset" > "$folder/reset.log" 2>&1; then
  echo "logic: the reset test did not run, see $folder/reset.log" >&2
  exit 1
fi
figure reset_unknowns "$folder/reset.log"
