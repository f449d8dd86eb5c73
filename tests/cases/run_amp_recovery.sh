#!/usr/bin/env bash
# Runs tests/cases/amp_recovery.sp in plain ngspice at one corner and judges it.
# Usage: tests/cases/run_amp_recovery.sh CORNER OUT_DIR   (CORNER: tt ss_cold ss_hot ff_hot)
# Writes OUT_DIR/CORNER/amp_recovery.sp (the deck at that corner) and .log; prints the figures,
# then one line PASS or FAIL. Exits non-zero on FAIL, on an ngspice error, a failed measure, a
# failed known-answer check or a missing figure.
set -eu -o pipefail
corner=${1:?usage: run_amp_recovery.sh CORNER OUT_DIR}
out=${2:?usage: run_amp_recovery.sh CORNER OUT_DIR}
root=$(cd "$(dirname "$0")/../.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
case $corner in   # the corners of signoff/aldlume.limits.toml
    tt)      proc=tt; temp=27;  vdd=1.8  ;;
    ss_cold) proc=ss; temp=-20; vdd=1.62 ;;
    ss_hot)  proc=ss; temp=85;  vdd=1.62 ;;
    ff_hot)  proc=ff; temp=85;  vdd=1.98 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
dir=$out/$corner
mkdir -p "$dir"
deck=$dir/amp_recovery.sp
sed -e "s|^\.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt$|.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $proc|" \
    -e "s|^\.temp 27$|.temp $temp|" \
    -e "s|^\.param vdd=1.8 dvdd=1.8$|.param vdd=$vdd dvdd=$vdd|" \
    -e "s|\.\./\.\./|$root/|g" "$root/tests/cases/amp_recovery.sp" > "$deck"
for line in ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $proc" ".temp $temp" ".param vdd=$vdd dvdd=$vdd"; do
    grep -qxF "$line" "$deck" || { echo "the deck's corner line '$line' was not set" >&2; exit 1; }
done
log=$dir/amp_recovery.log
(cd "$dir" && ngspice -b amp_recovery.sp) > "$log" 2>&1 || { echo "ngspice failed at $corner (see $log)" >&2; exit 1; }
if grep -E -i "^(error|fatal)|failed!|simulation\(s\) aborted|timestep too small|unable to open" "$log" >&2; then
    echo "ngspice reported an error or a failed measure at $corner (see $log)" >&2; exit 1
fi
names="check_ideal_gain check_ideal_err_uv check_lag_ratio gain_g64 vamp_min_kick_v inn_kick_mv
       rec_open_dark_mv rec_dark_mv rec_open_200_mv rec_200_mv rec_error_counts t_recover_us lag_200_mv"
declare -A fig
for name in $names; do
    value=$(sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p" "$log" | tail -n 1)
    [ -n "$value" ] || { echo "figure $name missing at $corner (see $log)" >&2; exit 1; }
    fig[$name]=$value
    echo "$corner $name = $value"
done
verdict=PASS
check() { awk "BEGIN { exit !($1) }" || { echo "$corner FAIL: $2" >&2; verdict=FAIL; }; }
# the reads on the known answers (the deck stops before its figures if these fail; checked again here)
check "${fig[check_ideal_gain]} > 63.99 && ${fig[check_ideal_gain]} < 64.01" "ideal gain read ${fig[check_ideal_gain]}, not 64"
check "${fig[check_ideal_err_uv]} < 1" "e on the ideal amplifier ${fig[check_ideal_err_uv]} uV, not 0"
check "${fig[check_lag_ratio]} > 0.97 && ${fig[check_lag_ratio]} < 1.03" "e on the known lag ${fig[check_lag_ratio]} times -tau dl/dt, not 1"
# the case itself: the transfer drives the amplifier to its bottom rail, and what it leaves at the
# crossings stays under 0.1 count (0.3 mV) each and in their difference
check "${fig[vamp_min_kick_v]} < 0.3" "VAMP did not rail during the kick (lowest ${fig[vamp_min_kick_v]} V): the case does not test recovery"
check "${fig[gain_g64]} > 62 && ${fig[gain_g64]} < 64.5" "gain ${fig[gain_g64]} outside 62 to 64.5"
check "${fig[rec_dark_mv]} > -0.3 && ${fig[rec_dark_mv]} < 0.3" "dark line: ${fig[rec_dark_mv]} mV left at its crossing"
check "${fig[rec_200_mv]} > -0.3 && ${fig[rec_200_mv]} < 0.3" "200 e- line: ${fig[rec_200_mv]} mV left at its crossing"
check "${fig[rec_error_counts]} > -0.1 && ${fig[rec_error_counts]} < 0.1" "the recovery leaves ${fig[rec_error_counts]} counts in the code"
check "${fig[t_recover_us]} <= 2.4" "recovery to 0.1 count takes ${fig[t_recover_us]} us after TX, the window opens at 2.4 us"
echo "$corner $verdict"
[ $verdict = PASS ] || exit 3   # a verdict: 3 is a miss, 1 a run that could not be judged
