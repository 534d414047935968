#!/bin/sh
# Runs the stock OpenROAD flow on the sequencer into WORK_HOME (build/flow by default).
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the flow of OpenROAD-flow-scripts}"
work=${WORK_HOME:-$root/build/flow}

# at most 2 cores, because the flow runs beside the channel simulations
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

if [ $# -eq 0 ]; then set -- finish; fi

mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" OR_SEED="${OR_SEED:-1}" "$@"
