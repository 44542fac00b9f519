#!/usr/bin/env bash
set -euo pipefail

sources=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$sources/config.mk" WORK_HOME="$work" NUM_CORES=1)

"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; exit 1; }

# the routed design at each library corner, in a session of its own
for corner in slow fast; do
  "${orfs[@]}" run RUN_SCRIPT="$sources/timing.tcl" TIMING_CORNER=$corner RUN_LOG_NAME_STEM=timing_$corner \
    > "$work/timing_$corner.log" 2>&1
done
