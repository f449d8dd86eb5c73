#!/usr/bin/env bash
# Runs tests/counter/cells_line.sp (the synthesised counter at transistor level, typical corner)
# and checks its two codes against the ones worked out by hand in the deck: -10 and 18.
# Usage: tests/counter/run_cells_line.sh OUT_DIR. Exits non-zero on a wrong code, an ngspice
# error, a failed measure or a missing netlist.
set -eu -o pipefail
out=${1:?usage: run_cells_line.sh OUT_DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
[ -f "$root/build/counter/col_counter_cells.spice" ] || { echo "build/counter/col_counter_cells.spice is missing: make counter-cells" >&2; exit 1; }
mkdir -p "$out"
sed -e "s|/opt/pdk/|$pdk/|g" -e "s|\.\./\.\./|$root/|g" "$root/tests/counter/cells_line.sp" > "$out/cells_line.sp"
(cd "$out" && ngspice -b cells_line.sp) > "$out/cells_line.log" 2>&1 || { echo "ngspice failed (see $out/cells_line.log)" >&2; exit 1; }
if grep -E -i "^(error|fatal)|failed!|simulation\(s\) aborted|timestep too small|unable to open" "$out/cells_line.log" >&2; then
    echo "ngspice reported an error (see $out/cells_line.log)" >&2; exit 1
fi
status=0
for pair in code_reset:-10 code_end:18; do
    name=${pair%%:*}; want=${pair#*:}
    got=$(sed -n "s/^$name *= *\([-+0-9.eE]*\).*/\1/p" "$out/cells_line.log" | tail -n 1)
    [ -n "$got" ] || { echo "no $name in $out/cells_line.log" >&2; exit 1; }
    if awk "BEGIN { exit !($got == $want) }"; then echo "cells $name = $got (expected $want) ok"
    else echo "cells $name = $got, expected $want" >&2; status=1; fi
done
exit $status
