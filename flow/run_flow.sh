#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  Sequencer through ORFS to the final report
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"

# Two cores at most
export NUM_CORES=2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

orfs=(make --no-print-directory -C "$flow_home"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Synthesis to routing, then extraction and the final timing report. The GDS
# is not streamed because nothing reads it.
"${orfs[@]}" route
"${orfs[@]}" "$work/logs/sky130hd/isaprint_seq/base/6_report.log"
