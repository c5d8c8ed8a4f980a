#!/bin/sh
# Stock flow driver for trim_sar

set -e
project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"

# Check the tools
for tool in yosys openroad; do
    command -v $tool >/dev/null || { echo "flow: $tool is not on PATH"; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "flow: FLOW_HOME does not name the stock flow"
    exit 1
fi

# Start from an empty work area
rm -f "$work/flow.done"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final report and KLayout DRC
echo "flow: trim_sar on sky130hd, log in build/flow/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=3 finish drc >flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow: failed, see build/flow/flow.log"
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"
touch flow.done
