#!/usr/bin/env bash
# Crossed corners, outside CI: each block's short benches once at crossings that the ranges allow.
# Writes build/crossed/crossed.toml (signoff/aldlume.toml's cells and benches, with four corners of
# its own in place of the locked four, and no rows) and runs `signoff sim` for each bench at each
# corner; the figures go to build/crossed/BENCH.CORNER.log, each run's own log beside it. Judged by reading them against the
# rows of signoff/aldlume.toml; doc/design-notes.md records the last run.
# Usage: tools/crossed.sh [BENCH ...]   (default: pixel_cg bias ota_stb ota_range read_noise psrr channel)
set -u -o pipefail
cd "$(dirname "$0")/.."
benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(pixel_cg bias ota_stb ota_range read_noise psrr channel)
out=build/crossed
mkdir -p "$out"
python3 - signoff/aldlume.toml "$out/crossed.toml" <<'PY' || exit 1
import re, sys
text = open(sys.argv[1]).read()
keep = []
for block in re.split(r"\n(?=\[)", text):
    head = block.lstrip().split("\n", 1)[0].strip()
    if head in ("[library]", "[spice]", "[[bench]]", "[[cell]]"):
        keep.append(block.strip())
corners = '''
kind = "models"
kit = "sky130"
[models]
no_liberty = "crossed corners: figures only, read against signoff/aldlume.toml's rows"

# slow at the highest supply, cold
[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.98
temp = -20
res = "high"
cap = "high"
params = {dvdd = 1.98}

# fast at the lowest supply, hot
[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {dvdd = 1.62}

# slow transistors, low resistors and capacitors
[[corner]]
name = "ss_hot_rclow"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
params = {dvdd = 1.62}

# fast transistors, high resistors and capacitors
[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
params = {dvdd = 1.98}
'''
open(sys.argv[2], "w").write("# Crossed corners, written by tools/crossed.sh: not a sign-off configuration\n"
                              + corners + "\n" + "\n\n".join(keep) + "\n")
PY
signoff validate "$out/crossed.toml" >/dev/null || { signoff validate "$out/crossed.toml"; exit 1; }
status=0
for bench in "${benches[@]}"; do
    (
        for corner in ss_cold_hv ff_hot_lv ss_hot_rclow ff_hot_rchigh; do
            signoff sim "$out/crossed.toml" "$bench" --corner "$corner" > "$out/$bench.$corner.log" 2>&1 \
                || echo "crossed: $bench at $corner did not run (see $out/$bench.$corner.log)"
            head -n 1 "$out/$bench.$corner.log"
            # keep the run's own log and post log: the next corner empties the sim's folder
            run=build/signoff/crossed.sim.$bench/spec/$bench/$corner
            for f in run.log post.log; do [ -f "$run/$f" ] && cp "$run/$f" "$out/$bench.$corner.$f"; done
        done
    ) &
done
wait
exit $status
