#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh  Stock ORFS flow and corner timing of lo_cal
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2

# Yosys's abc hangs under a dumb terminal or a long TMPDIR.
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then
    export TERM=xterm
fi

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

rm -rf "$out"/{logs,objects,reports,results,timing}
mkdir -p "$out/timing"

make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
    finish > "$out/flow.log" 2>&1 \
    || { tail -n 40 "$out/flow.log" >&2; echo "flow failed, see $out/flow.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

# One corner per session, slow Liberty with wires up 10 %, fast with wires
# down 10 %.
declare -A libs=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A wires=([slow]=1.10 [fast]=0.90)

for corner in slow fast; do
    TIMING_CORNER=$corner \
    TIMING_DIR="$out/timing" \
    TIMING_LIB="$platform/lib/${libs[$corner]}" \
    TIMING_ODB="$out/results/ihp-sg13g2/lo_cal/base/6_final.odb" \
    TIMING_SDC="$root/flow/lo_cal.sdc" \
    TIMING_RCX="$platform/rcx_patterns.rules" \
    TIMING_WIRE_FACTOR=${wires[$corner]} \
    openroad -exit -no_init -no_splash -threads 2 "$root/flow/corner_sta.tcl" \
        > "$out/timing/$corner.log" 2>&1 \
        || { tail -n 20 "$out/timing/$corner.log" >&2; echo "timing failed at $corner" >&2; exit 1; }
done
