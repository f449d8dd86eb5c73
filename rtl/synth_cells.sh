#!/usr/bin/env bash
# Synthesis into sky130_fd_sc_hd cells, typical Liberty
# usage: rtl/synth_cells.sh OUT_DIR [TOP]
#   col_counter (default): OUT_DIR/col_counter_cells.{spice,json,v,stat}, the power bench's subcircuit
#   col_logic: OUT_DIR/col_logic_cells.{json,v,stat}
# both flat
set -eu -o pipefail
out=${1:?usage: synth_cells.sh OUT_DIR [TOP]}
top=${2:-col_counter}
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$lib" "$kit"; do [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }; done
command -v yosys >/dev/null || { echo "yosys is not on PATH" >&2; exit 1; }
case $top in
    col_counter) sources="$here/col_counter.sv" ;;
    col_logic)   sources="$here/col_counter.sv $here/col_logic.sv" ;;
    *) echo "unknown top $top" >&2; exit 1 ;;
esac
mkdir -p "$out"
rm -f "$out/${top}_cells".*
# no isolation cells or probes
avoid="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*"
# abc hangs on a dumb TERM or a long TMPDIR
TMPDIR=/tmp TERM=${TERM:-xterm} yosys -q -l "$out/${top}_yosys.log" -p "
    read_liberty -lib $lib
    read_slang $sources --top $top
    hierarchy -check -top $top
    synth -top $top -flatten
    dffunmap
    dfflibmap -liberty $lib $avoid
    abc -liberty $lib $avoid
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -zero
    opt_clean -purge
    check -assert
    tee -q -o $out/${top}_cells.stat stat -liberty $lib
    write_json $out/${top}_cells.json
    write_verilog -noattr $out/${top}_cells.v"
if [ "$top" = col_counter ]; then
    python3 "$here/cells_to_spice.py" "$out/col_counter_cells.json" "$kit" col_counter col_counter_cells \
        "$out/col_counter_cells.spice"
fi
