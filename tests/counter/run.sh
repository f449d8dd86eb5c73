#!/usr/bin/env bash
# Column logic benches in Icarus: prints "failures = N" and "reset_unknowns = N"
# usage: run.sh "COUNTER_FILES" "LOGIC_FILES" BUILD_DIR ["LIBRARY_FILES" [IVERILOG_FLAGS...]]
#   RTL or synthesised netlists; cell models and their defines for netlists
set -u -o pipefail
usage='usage: run.sh "COUNTER_FILES" "LOGIC_FILES" BUILD_DIR ["LIBRARY_FILES" [IVERILOG_FLAGS...]]'
read -r -a counter <<< "${1:?$usage}"
read -r -a logic <<< "${2:?$usage}"
out=${3:?$usage}
read -r -a libs <<< "${4:-}"
flags=("${@:5}")
here=$(cd "$(dirname "$0")" && pwd)

fail() { echo "logic bench cannot run: $*" >&2; exit 1; }
for tool in iverilog vvp; do command -v "$tool" >/dev/null || fail "$tool is not on PATH"; done
[ ${#counter[@]} -gt 0 ] && [ ${#logic[@]} -gt 0 ] || fail "no design files"
for file in "${counter[@]}" "${logic[@]}" "${libs[@]}"; do [ -f "$file" ] || fail "no file $file"; done
mkdir -p "$out" || fail "cannot make $out"

# name top bench_file design_files...
run_one() {
    local name=$1 top=$2 src=$3
    shift 3
    rm -f "$out/$name.vvp" "$out/$name.log"
    iverilog -g2012 -s "$top" "${flags[@]}" -o "$out/$name.vvp" "${libs[@]}" "$@" "$src" \
        >"$out/$name.compile.log" 2>&1 \
        || { cat "$out/$name.compile.log" >&2; fail "$name does not compile"; }
    vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 || fail "$name stopped with an error (see $out/$name.log)"
}

# one summary line a log
figure() {
    local key=$1 log=$2 line
    line=$(grep -E "^$key = [0-9]+$" "$log" | tail -n 1)
    [ -n "$line" ] || fail "no '$key' line in $log"
    echo "${line#"$key = "}"
}

run_one counter tb_col_counter "$here/tb_col_counter.sv" "${counter[@]}"
run_one logic tb_col_logic "$here/tb_col_logic.sv" "${logic[@]}"
run_one counter_reset tb_col_counter_reset "$here/tb_col_counter_reset.sv" "${counter[@]}"
run_one logic_reset tb_col_logic_reset "$here/tb_col_logic_reset.sv" "${logic[@]}"

f1=$(figure failures "$out/counter.log") || exit 1
f2=$(figure failures "$out/logic.log") || exit 1
u1=$(figure reset_unknowns "$out/counter_reset.log") || exit 1
u2=$(figure reset_unknowns "$out/logic_reset.log") || exit 1
failures=$((f1 + f2))
unknowns=$((u1 + u2))
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
