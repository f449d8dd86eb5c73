#!/usr/bin/env bash
# Runs the counter's self-checking bench and its reset test in Icarus, and prints the two
# figures "failures = N" and "reset_unknowns = N", nothing else on stdout.
# Usage: tests/counter/run.sh DESIGN_FILE BUILD_DIR [LIBRARY_FILES [IVERILOG_FLAGS...]]
#   DESIGN_FILE is the RTL, or a synthesised netlist with the kit's cell models in LIBRARY_FILES
#   (a space-separated list) and their defines in IVERILOG_FLAGS.
# Exits non-zero when a bench cannot run: a missing tool or file, a compile error, a crash,
# or a log without its summary line. Full logs: BUILD_DIR/tb.log, BUILD_DIR/reset.log.
set -u -o pipefail
rtl=${1:?usage: run.sh DESIGN_FILE BUILD_DIR [LIBRARY_FILES [IVERILOG_FLAGS...]]}
out=${2:?usage: run.sh DESIGN_FILE BUILD_DIR [LIBRARY_FILES [IVERILOG_FLAGS...]]}
read -r -a libs <<< "${3:-}"
flags=("${@:4}")
here=$(cd "$(dirname "$0")" && pwd)

fail() { echo "counter bench cannot run: $*" >&2; exit 1; }
for tool in iverilog vvp; do command -v "$tool" >/dev/null || fail "$tool is not on PATH"; done
[ -f "$rtl" ] || fail "no design file $rtl"
for lib in "${libs[@]}"; do [ -f "$lib" ] || fail "no library file $lib"; done
mkdir -p "$out" || fail "cannot make $out"

run_one() {   # name top bench_file
    local name=$1 top=$2 src=$3
    rm -f "$out/$name.vvp" "$out/$name.log"
    iverilog -g2012 -s "$top" "${flags[@]}" -o "$out/$name.vvp" "${libs[@]}" "$rtl" "$src" >"$out/$name.compile.log" 2>&1 \
        || { cat "$out/$name.compile.log" >&2; fail "$name does not compile"; }
    vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1 || fail "$name stopped with an error (see $out/$name.log)"
}

run_one tb tb_col_counter "$here/tb_col_counter.sv"
run_one reset tb_col_counter_reset "$here/tb_col_counter_reset.sv"

failures=$(grep -E '^failures = [0-9]+$' "$out/tb.log" | tail -n 1)
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$out/reset.log" | tail -n 1)
[ -n "$failures" ] || fail "the self-checking bench printed no summary (see $out/tb.log)"
[ -n "$unknowns" ] || fail "the reset test printed no summary (see $out/reset.log)"
echo "$failures"
echo "$unknowns"
