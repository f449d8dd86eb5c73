#!/usr/bin/env bash
# Planted logic faults: each caught by the logic benches
# Each tests/faults/counter_*.patch goes on a copy of rtl/ and tests/counter/ in /tmp; the work
# tree is not touched. Exits non-zero when a fault is not caught, does not apply, or the bench
# cannot run.
set -eu -o pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
shopt -s nullglob
patches=("$root"/tests/faults/counter_*.patch)
[ ${#patches[@]} -gt 0 ] || { echo "no counter fault patches in tests/faults" >&2; exit 1; }
status=0
for patch in "${patches[@]}"; do
    name=$(basename "$patch" .patch)
    copy=$(mktemp -d /tmp/aldlume-fault.XXXXXX)
    mkdir -p "$copy/rtl" "$copy/tests"
    cp "$root/rtl/col_counter.sv" "$root/rtl/col_logic.sv" "$copy/rtl/"
    cp -r "$root/tests/counter" "$copy/tests/"
    if ! (cd "$copy" && patch -p1 --quiet < "$patch"); then
        echo "fault $name: does not apply" >&2; status=1; rm -rf "$copy"; continue
    fi
    figures=$("$copy/tests/counter/run.sh" "$copy/rtl/col_counter.sv" \
        "$copy/rtl/col_counter.sv $copy/rtl/col_logic.sv" "$copy/build") || {
        echo "fault $name: the bench cannot run" >&2; status=1; rm -rf "$copy"; continue; }
    failures=$(sed -n 's/^failures = //p' <<< "$figures")
    unknowns=$(sed -n 's/^reset_unknowns = //p' <<< "$figures")
    if [ -z "$failures" ] || [ -z "$unknowns" ]; then
        echo "fault $name: the bench printed no figures" >&2; status=1
    elif [ "$failures" -gt 0 ] || [ "$unknowns" -gt 0 ]; then
        echo "fault $name: caught (failures $failures, reset unknowns $unknowns)"
    else
        echo "fault $name: NOT caught" >&2; status=1
    fi
    rm -rf "$copy"
done
exit $status
