#!/bin/sh
# Runs dll_ctrl through the stock ORFS flow into build/flow (or $FLOW_WORK), from the project's root
set -e

root=$(pwd)
work=${FLOW_WORK:-build/flow}
case "$work" in /*) ;; *) work="$root/$work" ;; esac
flow_home=${FLOW_HOME:-/opt/orfs/flow}

mkdir -p "$work"
if [ $# -eq 0 ]; then set -- finish; fi
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=${FLOW_CORES:-1} "$@"
