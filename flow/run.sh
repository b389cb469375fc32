#!/usr/bin/env bash
# ==============================================================================
# run.sh  Lane logic from RTL to the routed database
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

threads=${FLOW_CORES-1}
if ! [[ $threads =~ ^[0-9]+$ ]] || (( 10#$threads < 1 )); then
  echo "run.sh: FLOW_CORES=$threads is not a whole number of at least 1" >&2
  exit 1
fi

# NUM_CORES gives every OpenROAD step, the detailed router among them, its
# thread count. The flow's own make lvs fails as installed, so the run stops
# at finish.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$((10#$threads))" finish
