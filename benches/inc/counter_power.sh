#!/bin/sh
# Writes counter_power.sp in the run's folder: run.sp's model header, then inc/counter_power.inc.
# Usage (from the power bench): sh ROOT/benches/inc/counter_power.sh ROOT
set -eu
root=$1
# CMP's waveform at its corners only: a point where it has moved 5 mV from the last one kept
awk 'NR == 1 || ($2 - last)^2 > 2.5e-5 { print; last = $2; held = "" ; next } { held = $0 } END { if (held != "") print held }' \
    cmp_wave.txt > cmp_edges.txt
[ -s cmp_edges.txt ]
sed -n '1,/^\.include cells\.spice$/p' run.sp > counter_power.sp
grep -q '^\.include cells\.spice$' counter_power.sp
pdk=${PDK_ROOT:-/opt/pdk}
[ -f "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" ]
sed -e "s|@ROOT@|$root|g" -e "s|@PDK_ROOT@|$pdk|g" "$root/benches/inc/counter_power.inc" >> counter_power.sp
