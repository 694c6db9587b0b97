#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                       stock ORFS flow of the controller
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

flow_folder=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/sunretainsram_ctrl/base

# Two cores at most, so the flow leaves room for simulations beside it.
flow_make=(make -C "$FLOW_HOME" --no-print-directory
           DESIGN_CONFIG="$flow_folder/config.mk"
           WORK_HOME="$work"
           NUM_CORES="${FLOW_CORES:-2}")

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
/usr/bin/time -o "$work/flow.time" -f "%U %S %e" "${flow_make[@]}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "flow failed, log in $work/flow.log"; exit 1; }

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
for corner in SLOW FAST; do
    libraries=$("${flow_make[@]}" -s print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
    [ -n "$libraries" ] || { echo "no Liberty for corner $corner"; exit 1; }
    RESULTS=$results CORNER_LIBS=$libraries \
        openroad -exit -no_init -no_splash "$flow_folder/slack.tcl" \
        > "$work/slack_${corner,,}.rpt" 2>&1 \
        || { tail -n 20 "$work/slack_${corner,,}.rpt"; exit 1; }
done

python3 "$flow_folder/flow_figures.py" "$work"
