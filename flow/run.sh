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

# The flow's own make lvs fails as installed, so the run stops at finish.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-1}" finish
