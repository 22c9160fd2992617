#!/usr/bin/env bash
# shoclk_ctrl through the stock flow to its final stage, then its timing at each corner alone
set -euo pipefail
cd "$(dirname "$0")/.."

number='-?[0-9]+(\.[0-9]+)?'

# one 'name = value' line of a log, which must be there exactly once
value() {
  local name=$1 log=$2 lines
  if [ ! -s "$log" ]; then
    echo "flow: $log is missing or empty" >&2
    return 1
  fi
  lines=$(grep -cE "^$name = $number$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "flow: $log has $lines lines of $name" >&2
    return 1
  fi
  sed -nE "s/^$name = ($number)$/\1/p" "$log"
}

# worst of the two corners, and the layout's figures from the slow one
figures() {
  local slow=$1 fast=$2 name at_slow at_fast
  for name in setup_slack_ns hold_slack_ns; do
    at_slow=$(value $name "$slow")
    at_fast=$(value $name "$fast")
    awk -v name=$name -v a="$at_slow" -v b="$at_fast" 'BEGIN { printf "%s = %.3f\n", name, (a < b ? a : b) }'
  done
  for name in route_violations cells area_um2 core_area_um2 die_area_um2; do
    at_slow=$(value $name "$slow")
    echo "$name = $at_slow"
  done
}

if [ "${1:-}" = --figures ]; then
  [ $# = 3 ] || { echo "usage: flow/run.sh --figures SLOW_LOG FAST_LOG" >&2; exit 2; }
  figures "$2" "$3"
  exit
fi

: "${FLOW_HOME:?FLOW_HOME names the stock flow}"
root=$PWD
work=$root/build/flow/shoclk_ctrl
results=$work/results
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

# yosys-abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp
export CONTROLLER_SOURCES
CONTROLLER_SOURCES=$(make -s --no-print-directory -f rtl/rtl.mk \
  --eval 'controller-sources: ; @echo $(CONTROLLER_SOURCES)' controller-sources)
[ -n "$CONTROLLER_SOURCES" ] || { echo "flow: rtl/rtl.mk lists no sources" >&2; exit 1; }

# a fresh run, since the flow's make follows files and not the configuration
rm -rf "$work"
mkdir -p "$work"

if ! /usr/bin/time -f '%e %U %S' -o "$work/flow.time" \
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" RESULTS_DIR="$results" LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" OBJECTS_DIR="$work/objects" NUM_CORES="$(nproc)" \
    "$results/6_final.v" > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

for file in 6_final.odb 6_final.spef; do
  if [ ! -s "$results/$file" ]; then
    echo "flow: the flow left no $results/$file" >&2
    exit 1
  fi
done

# each corner in its own session; the layout's figures come with the slow one
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib layout=1 ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib layout=0 ;;
  esac
  if ! TIMING_LIBERTY=$liberty TIMING_LAYOUT=$layout TIMING_SDC=$root/flow/constraint.sdc \
    RESULTS_DIR=$results REPORTS_DIR=$work/reports /usr/bin/time -f '%e %U %S' -a -o "$work/flow.time" \
    openroad -no_init -no_splash -threads "$(nproc)" -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1; then
    tail -20 "$work/timing_$corner.log" >&2
    echo "flow: the $corner timing failed, see $work/timing_$corner.log" >&2
    exit 1
  fi
done

figures "$work/timing_slow.log" "$work/timing_fast.log"
# flow and timing together, user and system
awk 'NF == 3 { cpu += $2 + $3; lines++ } END { if (lines != 3) exit 1; printf "flow_cpu_s = %.1f\n", cpu }' \
  "$work/flow.time"
