#!/bin/sh
# Trim decoder synthesis
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/decode"
liberty="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
mkdir -p "$out"

# synthesise to kit cells
# Yosys runs with TMPDIR=/tmp because its abc hangs on a long temporary path.
# Probe and lpflow cells are left out, as in the stock flow's sky130hd platform.
echo "synth_decode: yosys rtl/trim_decode.sv -> $out/trim_decode.json"
TMPDIR=/tmp yosys -q -l "$out/yosys.log" -p "
read_liberty -lib $liberty
read_verilog -sv $root/rtl/trim_decode.sv
synth -flatten -top trim_decode
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
check -assert
tee -q -o $out/stat.txt stat -liberty $liberty
write_json $out/trim_decode.json
"
grep -E "cells$" "$out/stat.txt" | sed 's/^ */synth_decode: /'

# write the SPICE subcircuit
python3 "$root/tools/decode_spice.py" "$out/trim_decode.json" "$out/trim_decode.spice"
