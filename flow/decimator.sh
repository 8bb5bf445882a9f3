#!/usr/bin/env bash
# The sinc3 decimator through ORFS's stock flow on ihp-sg13g2, then OpenSTA on the routed result at
# each corner alone. Usage, from anywhere: flow/decimator.sh [WORK], WORK under the project's build/
# (default build/flow/decimator). Two threads; HOME is a folder of the run's own.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/decimator}")
case "$work/" in
    "$root/build/"*) ;;
    *) echo "flow: the work folder $work is not under $root/build"; exit 1 ;;
esac
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
mkdir -p "$work/home"
export HOME="$work/home"
cd "$work"

# synthesis to the final layout; every ORFS folder (logs, objects, reports, results) lands in $work
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    DESIGN_CONFIG="$root/flow/config.mk" HARQUEN_ROOT="$root" NUM_CORES=2 finish > flow.log 2>&1 \
    || { tail -40 flow.log; echo "flow: ORFS stopped, see $work/flow.log"; exit 1; }

# slack on the routed result with its extracted parasitics, one corner at a time
results="$work/results/ihp-sg13g2/harquen_sinc3/base"
for corner in slow fast; do
    case $corner in
        slow) lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" STA_LIB="$lib" \
        STA_SDC="$root/flow/harquen_sinc3.sdc" STA_REPORT="$work/sta_$corner.rpt" \
        openroad -threads 2 -no_init -exit "$root/flow/sta_corner.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -20 "sta_$corner.log"; echo "flow: STA at $corner failed"; exit 1; }
done
echo "flow: done in $work"
