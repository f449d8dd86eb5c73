#!/usr/bin/env bash
# col_logic through the stock OpenROAD flow: route_violations, setup_slack_ns, hold_slack_ns
# usage: flow/counter_flow.sh [WORK_DIR]   (default build/flow; emptied first)
set -u -o pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-$root/build/flow}
config=$here/col_logic/config.mk
sdc=$here/col_logic/constraint.sdc

fail() { echo "counter_flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "${PDK_ROOT:-}/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout python3; do command -v $tool >/dev/null || fail "$tool is not on PATH"; done
case $work in "$root"/build/*) ;; *) fail "$work is not under $root/build" ;; esac

# abc hangs on a dumb TERM or a long TMPDIR
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")

rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"
cd "$work" || fail "cannot enter $work"
start=$(date +%s)

# flow, to the final report and GDS
"${orfs[@]}" finish >"$work/flow.log" 2>&1 || fail "the flow stopped (see $work/flow.log)"
results=$work/results/sky130hd/col_logic/base
logs=$work/logs/sky130hd/col_logic/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow wrote no $file"
done

# timing at each corner, the committed SDC on the final layout
corners=$("${orfs[@]}" print-CORNERS 2>/dev/null | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || fail "the configuration names no CORNERS"
reports=()
for corner in $corners; do
    key=$(tr '[:lower:]' '[:upper:]' <<< "$corner")_LIB_FILES
    lib=$("${orfs[@]}" print-"$key" 2>/dev/null | sed -n "s/^$key: //p")
    [ -f "$lib" ] || fail "corner $corner: no Liberty ($key = '$lib')"
    ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$sdc LIB=$lib CORNER=$corner \
        openroad -no_init -no_splash -exit "$here/sta_corner.tcl" >"$work/sta_$corner.rpt" 2>&1 \
        || fail "corner $corner: OpenSTA stopped (see $work/sta_$corner.rpt)"
    reports+=("$work/sta_$corner.rpt")
done

# figures; flow_figures.py says what is missing
python3 "$here/flow_figures.py" "$logs/5_2_route.json" "${reports[@]}" || exit 1
echo "counter_flow: $(( $(date +%s) - start )) s, logs in $work" >&2
