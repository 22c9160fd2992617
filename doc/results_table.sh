#!/usr/bin/env bash
# writes signoff's table of results into README.md between the results markers
set -euo pipefail
cd "$(dirname "$0")/.."

table=${1:-build/signoff/shoclk/spec/table.md}
run=${2:?name the run that made the table, e.g. "signoff run signoff/shoclk.toml, 2026-12-21"}
[ -s "$table" ] || { echo "results_table: no table at $table" >&2; exit 1; }
grep -q '^| Row |' "$table" || { echo "results_table: $table has no table of rows" >&2; exit 1; }

{
  sed -n '1,/^<!-- results start -->$/p' README.md
  echo
  echo "Made by doc/results_table.sh from the spec table of \`$run\`. Every bench simulates the ring cell shoclk_ring extracted from its drawn layout (Magic, capacitance only, with the kit's gate-overlap allowance kept and parallel fingers merged) and the other blocks on their schematics with wire estimates; signoff's status reads 'on the schematic' for both."
  echo
  cat "$table"
  echo
  sed -n '/^<!-- results end -->$/,$p' README.md
} > README.md.new
mv README.md.new README.md
