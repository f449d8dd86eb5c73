#!/usr/bin/env bash
# Runs one of the project's own cases at several corners at once, each through run_listed.sh
# (a listed miss passes, anything else that is not a pass fails), and prints each corner's log.
# Usage: tests/cases/run_corners.sh CASE OUT_DIR CORNER...
set -u -o pipefail
case_name=${1:?usage: run_corners.sh CASE OUT_DIR CORNER...}
out=${2:?usage: run_corners.sh CASE OUT_DIR CORNER...}
shift 2
[ $# -gt 0 ] || { echo "run_corners.sh: no corner given" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$out"
pids=()
for corner in "$@"; do
    "$here/run_listed.sh" "$case_name" "$corner" "$out" > "$out/$case_name.$corner.out" 2>&1 &
    pids+=($!)
done
status=0
for i in "${!pids[@]}"; do
    wait "${pids[$i]}" || status=1
    cat "$out/$case_name.${@:$((i + 1)):1}.out"
done
exit $status
