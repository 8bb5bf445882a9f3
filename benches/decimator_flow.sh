#!/usr/bin/env bash
# Decimator flow bench: flow/decimator.sh in $SIGNOFF_DIR/orfs, then its figures from the flow's route
# metrics and the per-corner OpenSTA reports; a step that fails or a report that can't be read exits 1.
set -euo pipefail
out="${SIGNOFF_DIR:-build/decimator_flow}"
bash flow/decimator.sh "$out/orfs"
python3 -m harquen.flowreport "$out/orfs"
