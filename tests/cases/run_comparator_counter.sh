#!/usr/bin/env bash
# Runs tests/cases/comparator_counter.sp in plain ngspice at one corner and judges it.
# Usage: tests/cases/run_comparator_counter.sh CORNER OUT_DIR   (CORNER: tt ss_cold ss_hot ff_hot)
# Writes OUT_DIR/CORNER/comparator_counter.sp (the deck at that corner) and .log; prints the
# figures, then one line PASS or FAIL. Exits non-zero on FAIL, on an ngspice error, a failed
# measure or a missing figure.
set -eu -o pipefail
corner=${1:?usage: run_comparator_counter.sh CORNER OUT_DIR}
out=${2:?usage: run_comparator_counter.sh CORNER OUT_DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
case $corner in   # the corners of signoff/aldlume.limits.toml
    tt)      proc=tt; temp=27;  vdd=1.8  ;;
    ss_cold) proc=ss; temp=-20; vdd=1.62 ;;
    ss_hot)  proc=ss; temp=85;  vdd=1.62 ;;
    ff_hot)  proc=ff; temp=85;  vdd=1.98 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
[ -f "$root/build/counter/col_counter.vvp" ] || { echo "build/counter/col_counter.vvp is missing: make cosim" >&2; exit 1; }
dir=$out/$corner
mkdir -p "$dir"
deck=$dir/comparator_counter.sp
# ngspice lowers the case of a path in sim_args: the counter's .vvp is linked into the run folder
# and named there without a folder.
ln -sf "$root/build/counter/col_counter.vvp" "$dir/col_counter.vvp"
sed 's|"\$ROOT/build/counter/col_counter.vvp"|"col_counter.vvp"|' "$root/benches/inc/counter_cosim.inc" > "$dir/counter_cosim.inc"
grep -q 'sim_args=\["col_counter.vvp"\]' "$dir/counter_cosim.inc" || { echo "counter_cosim.inc names no col_counter.vvp" >&2; exit 1; }
sed -e "s|^\.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt$|.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $proc|" \
    -e "s|^\.temp 27$|.temp $temp|" \
    -e "s|^\.param vdd=1.8 dvdd=1.8$|.param vdd=$vdd dvdd=$vdd|" \
    -e "s|^\.include \.\./\.\./build/counter/counter_cosim.inc$|.include counter_cosim.inc|" \
    -e "s|\.\./\.\./|$root/|g" "$root/tests/cases/comparator_counter.sp" > "$deck"
for line in ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $proc" ".temp $temp" ".param vdd=$vdd dvdd=$vdd" \
            ".include counter_cosim.inc"; do
    grep -qxF "$line" "$deck" || { echo "the deck's corner line '$line' was not set" >&2; exit 1; }
done
log=$dir/comparator_counter.log
(cd "$dir" && ngspice -b comparator_counter.sp) > "$log" 2>&1 || { echo "ngspice failed at $corner (see $log)" >&2; exit 1; }
if grep -E -i "^(error|fatal)|failed!|simulation\(s\) aborted|timestep too small|unable to open|mismatched xspice" "$log" >&2; then
    echo "ngspice reported an error or a failed measure at $corner (see $log)" >&2; exit 1
fi
names="vamp_step_mv code_dark code_line2 code_step code_expected code_error_counts delay_reset1_ns delay_signal1_ns
       delay_reset2_ns delay_signal2_ns delay_diff_counts comparator_avdd_ua comparator_dvdd_ua"
declare -A fig
for name in $names; do
    value=$(sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -n 1)
    [ -n "$value" ] || { echo "figure $name missing at $corner (see $log)" >&2; exit 1; }
    fig[$name]=$value
    echo "$corner $name = $value"
done
verdict=PASS
check() { awk "BEGIN { exit !($1) }" || { echo "$corner FAIL: $2" >&2; verdict=FAIL; }; }
check "${fig[vamp_step_mv]} > 500 && ${fig[vamp_step_mv]} < 580" "VAMP step ${fig[vamp_step_mv]} mV, not the deck's 540 mV"
check "${fig[code_error_counts]} <= 2" "code above the dark line ${fig[code_step]}, expected ${fig[code_expected]} +- 2"
check "${fig[code_dark]} >= -2 && ${fig[code_dark]} <= 2" "dark code ${fig[code_dark]}, expected 0 +- 2"
for name in delay_reset1_ns delay_signal1_ns delay_reset2_ns delay_signal2_ns; do
    check "${fig[$name]} > 0 && ${fig[$name]} <= 30" "$name = ${fig[$name]} outside 0 to 30 ns"
done
check "${fig[delay_diff_counts]} <= 1" "reset and signal delays differ by ${fig[delay_diff_counts]} counts"
check "${fig[comparator_avdd_ua]} <= 8.4" "comparator AVDD current ${fig[comparator_avdd_ua]} uA over the 8 uA budget (+5%)"
echo "$corner $verdict"
[ $verdict = PASS ] || exit 3   # a verdict: 3 is a miss, 1 a run that could not be judged
