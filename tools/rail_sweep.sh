#!/usr/bin/env bash
# Supply rejection against the row-select off rail's attenuation of AVDD's ripple (outside CI).
# Runs the psrr bench once through signoff at CORNER, then re-runs its deck with the chip's rail
# filter replaced by a bench-side rail that carries k times AVDD's ripple, for k from 1 to 0;
# prints psrr_db for each. Usage: tools/rail_sweep.sh [CORNER]
set -eu -o pipefail
corner=${1:-tt}
cd "$(dirname "$0")/.."
signoff sim signoff/aldlume.toml psrr --corner "$corner" > /dev/null
src=build/signoff/aldlume.sim.psrr/spec/psrr/$corner
out=build/rail_sweep/$corner
rm -rf "$out"; mkdir -p "$out"
cp "$src/run.sp" "$src/cells.spice" "$out/"
echo "set ngbehavior=hsa" > "$out/.spiceinit"
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' "$out/run.sp" | head -n 1)
[ -n "$vdd" ] || { echo "rail_sweep: no .param vdd in the run's deck" >&2; exit 1; }
grep -q '^Xrsoff avdd vrsoff agnd rsoff_filter$' "$out/run.sp" || { echo "rail_sweep: the deck has no rail filter line" >&2; exit 1; }
for k in 1 0.1 0.0316 0.01 0.001 0; do
    sed "s/^Xrsoff avdd vrsoff agnd rsoff_filter$/Brail vrsoff 0 v = $vdd + $k*(v(avdd) - $vdd)/" "$out/run.sp" > "$out/k_$k.sp"
    db=$(cd "$out" && ngspice -b "k_$k.sp" 2>&1 | sed -n 's/^psrr_db = \([-0-9.e+]*\)$/\1/p' | head -n 1)
    [ -n "$db" ] || { echo "rail_sweep: no psrr_db at k = $k (see $out)" >&2; exit 1; }
    awk -v k="$k" -v db="$db" 'BEGIN { a = (k > 0) ? sprintf("%.0f dB", (k < 1) ? -20 * log(k) / log(10) : 0) : "quiet"; printf "rail attenuation %-8s psrr %.1f dB\n", a, db }'
done
