#!/usr/bin/env bash
# Synthesises rtl/col_counter.sv into sky130_fd_sc_hd cells (typical Liberty) and writes
# the cell-level SPICE subcircuit col_counter_cells for the power bench.
# Usage: rtl/synth_cells.sh OUT_DIR   (writes OUT_DIR/col_counter_cells.spice, .json, .v, yosys.log)
set -eu -o pipefail
out=${1:?usage: synth_cells.sh OUT_DIR}
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$lib" "$kit"; do [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }; done
command -v yosys >/dev/null || { echo "yosys is not on PATH" >&2; exit 1; }
mkdir -p "$out"
rm -f "$out"/col_counter_cells.*
# Low-power isolation cells and probes are not for plain logic.
avoid="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*"
# abc hangs where TERM is unset or dumb and TMPDIR is long.
TMPDIR=/tmp TERM=${TERM:-xterm} yosys -q -l "$out/yosys.log" -p "
    read_liberty -lib $lib
    read_slang $here/col_counter.sv --top col_counter
    hierarchy -check -top col_counter
    synth -top col_counter -flatten
    dffunmap
    dfflibmap -liberty $lib $avoid
    abc -liberty $lib $avoid
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -zero
    opt_clean -purge
    check -assert
    tee -q -o $out/col_counter_cells.stat stat -liberty $lib
    write_json $out/col_counter_cells.json
    write_verilog -noattr $out/col_counter_cells.v"
python3 "$here/cells_to_spice.py" "$out/col_counter_cells.json" "$kit" col_counter col_counter_cells \
    "$out/col_counter_cells.spice"
