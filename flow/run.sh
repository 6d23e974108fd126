#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        ENCODER_ROOT="$root" NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: OpenROAD-flow-scripts failed, see $work/flow.log"
    exit 1
fi

python3 -m aladroop.flow_report "$work"
