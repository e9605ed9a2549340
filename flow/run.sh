#!/bin/bash
# usage: flow/run.sh [WORK_DIR]   (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
mkdir -p "$work"

# two threads keep the flow inside its share of the machine
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow: make finish failed, see $work/flow.log" >&2
        exit 1
    }

results=$work/results/sky130hd/phase_gen/base
for file in 6_final.odb 6_final.spef 6_final.v 6_final.sdc; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done
echo "flow: results in $results"
