#!/usr/bin/env bash
set -euo pipefail

repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$repo/build/flow}
cores=${NUM_CORES:-$(nproc)}

# DESIGNS
# dec runs first, so that a failed run leaves no seq netlist that make would take as up to date.
designs="dec seq"
declare -A configs=([seq]=config.mk [dec]=dec.mk)
for design in $designs; do
  for source in "rtl/$design.sv" "flow/${configs[$design]}" "flow/$design.sdc"; do
    [ -f "$repo/$source" ] || { echo "flow: missing $source, no design is run" >&2; exit 1; }
  done
done

# FLOW
# A fresh folder each time, so that no report of an earlier run is read as this run's.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
for design in $designs; do
  log="$work/flow_$design.log"
  echo "flow: stock OpenROAD flow, sky130hd, $design, $cores cores, into $work"
  start=$(date +%s)
  TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$repo/flow/${configs[$design]}" WORK_HOME="$work" NUM_CORES="$cores" \
    finish drc > "$log" 2>&1 || {
      tail -n 40 "$log"
      echo "flow: a step of $design failed, log in $log" >&2
      exit 1
    }
  echo "flow: $design done in $(( $(date +%s) - start )) s, reports in $work/reports/sky130hd/$design/base"
done
