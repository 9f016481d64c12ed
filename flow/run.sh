#!/bin/bash
# Stock OpenROAD flow on the sequencer, into build/flow (from any folder)
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb
export TMPDIR=/tmp

# A calling make's jobserver flags stop the stock flow's make at its first target
unset MAKEFLAGS MFLAGS MAKELEVEL

cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$OLDPWD/flow/config.mk" \
  WORK_HOME=. \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish > flow.log 2>&1 || { tail -n 40 flow.log; echo "flow: the stock flow failed, see $work/flow.log"; exit 1; } >&2
