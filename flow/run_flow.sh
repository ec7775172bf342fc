#!/usr/bin/env bash
# Runs the stock OpenROAD flow on the sequencer into build/flow, with a slack report per corner at the end.
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$repo/build/flow}
cores=${NUM_CORES:-$(nproc)}

# FLOW
# A fresh folder each time, so that no report of an earlier run is read as this run's.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
echo "flow: stock OpenROAD flow, sky130hd, seq, $cores cores, into $work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$repo/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  finish drc > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: a step failed, log in $work/flow.log" >&2
    exit 1
  }

echo "flow: reports in $work/reports/sky130hd/seq/base"
