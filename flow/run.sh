#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# FRESH RUN
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow runs on its own make, four threads wide, whatever make called this script.
unset MAKEFLAGS MFLAGS MAKELEVEL
# Yosys's abc can hang with a long TMPDIR while TERM is unset.
export TMPDIR=/tmp

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=4 > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow failed, log in build/flow/flow.log" >&2
  exit 1
fi
touch done
echo "flow done in $(( $(date +%s) - start )) s, log in build/flow/flow.log"
