#!/usr/bin/env bash
# ==============================================================================
# run.sh  lo_cal testbench and reset test in Icarus
# ==============================================================================
# Extra arguments go to the testbench as plusargs (+tables=FILE).
set -euo pipefail

cd "$(dirname "$0")/../.."
mkdir -p build/logic

# Kit models
# The clock gate is the kit's own cell. Its models are read as libraries, and
# Icarus's sorry for each ifnone path of the other cells is dropped.
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sorry='sorry: ifnone with an edge-sensitive path is not supported'

compile() {
  iverilog -g2012 "$@" -l "$kit/sg13g2_udp.v" -l "$kit/sg13g2_stdcell.v" \
    2> >(grep -vF "$sorry" >&2)
}

# Compile and run
compile -o build/logic/tb_lo_cal.vvp rtl/lo_cal.sv benches/vco_table.sv tests/logic/tb_lo_cal.sv
compile -o build/logic/tb_reset.vvp rtl/lo_cal.sv tests/logic/tb_reset.sv

vvp -n build/logic/tb_lo_cal.vvp "$@" | tee build/logic/tb_lo_cal.log
vvp -n build/logic/tb_reset.vvp | tee build/logic/tb_reset.log

# A missing summary line counts as a failure
grep -q '^failures = [0-9]*$'       build/logic/tb_lo_cal.log || exit 1
grep -q '^reset_unknowns = [0-9]*$' build/logic/tb_reset.log  || exit 1

# Failed cases that misses.txt does not list
unlisted=$(grep -h '^FAIL  ' build/logic/tb_lo_cal.log build/logic/tb_reset.log \
  | sed 's/^FAIL  //; s/:.*//' \
  | grep -vxF -f <(grep -v '^#' tests/logic/misses.txt | sed '/^[[:space:]]*$/d') || true)
if [ -n "$unlisted" ]; then
  echo "failed cases not in tests/logic/misses.txt:"
  echo "$unlisted"
  exit 1
fi
