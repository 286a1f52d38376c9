#!/usr/bin/env bash
# ==============================================================================
# run.sh  Directed Icarus test of lo_cal
# ==============================================================================
set -euo pipefail

cd "$(dirname "$0")/../.."
mkdir -p build/logic

iverilog -g2012 -o build/logic/tb_lo_cal.vvp rtl/lo_cal.sv tests/logic/tb_lo_cal.sv
vvp -n build/logic/tb_lo_cal.vvp | tee build/logic/tb_lo_cal.log

# A missing summary line counts as a failure
grep -qx 'failures = 0'       build/logic/tb_lo_cal.log || exit 1
grep -qx 'reset_unknowns = 0' build/logic/tb_lo_cal.log || exit 1
