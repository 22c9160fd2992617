#!/usr/bin/env bash
# controller: the stock flow to its final stage, timed at the slow and fast corners
set -euo pipefail

folder=${SIGNOFF_DIR:?}

if ! flow/run.sh > "$folder/flow.log" 2> "$folder/flow.err"; then
  cat "$folder/flow.err" >&2
  echo "flow: the run failed, see $folder/flow.log" >&2
  exit 1
fi
cat "$folder/flow.log"

# each judged figure once, as a number
for name in setup_slack_ns hold_slack_ns route_violations; do
  lines=$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" "$folder/flow.log" || true)
  if [ "$lines" != 1 ]; then
    echo "flow: the run printed $lines lines of $name" >&2
    exit 1
  fi
done
