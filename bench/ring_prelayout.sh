#!/usr/bin/env bash
# ring bench runs again on the extracted ring with the kit's own overlap allowance kept
set -euo pipefail
cd "$(dirname "$0")/.."

runs=${1:?usage: ring_prelayout.sh RING_RUN_FOLDER OUTPUT_FOLDER}
output=${2:?usage: ring_prelayout.sh RING_RUN_FOLDER OUTPUT_FOLDER}
init=${PDK_ROOT:?}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
[ -f "$init" ] || { echo "ring_prelayout: no $init" >&2; exit 1; }

# Magic's netlist marks every device pre_layout=0, which takes the kit's allowance for the
# gate's overlap and fringe capacitance out of the model, and the extraction may not put it back
found=0
for run in "$runs"/*/; do
  [ -f "$run/run.sp" ] || continue
  found=1
  name=$(basename "$run")
  folder=$output/$name
  mkdir -p "$folder"
  grep -q 'pre_layout=0' "$run/cells.spice" || { echo "ring_prelayout: no extracted device in $run/cells.spice" >&2; exit 1; }
  sed 's/pre_layout=0/pre_layout=1/g' "$run/cells.spice" > "$folder/cells.spice"
  cp "$run/run.sp" "$folder/run.sp"
  cp "$init" "$folder/.spiceinit"
  vdd=$(awk '$1 == ".param" && $2 ~ /^vdd=/ { sub("vdd=", "", $2); print $2; exit }' "$folder/run.sp")
  [ -n "$vdd" ] || { echo "ring_prelayout: no vdd in $folder/run.sp" >&2; exit 1; }
  (cd "$folder" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "ring_prelayout: ngspice failed in $folder" >&2; exit 1; }
  if grep -q -i '^error' "$folder/run.log"; then
    echo "ring_prelayout: errors in $folder/run.log" >&2
    exit 1
  fi
  echo "# $name, extracted with the kit's overlap allowance"
  SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd bash bench/ring_post.sh
done
[ "$found" -eq 1 ] || { echo "ring_prelayout: no ring bench run under $runs" >&2; exit 1; }
