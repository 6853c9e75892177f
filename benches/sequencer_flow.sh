#!/usr/bin/env bash
# Sequencer flow bench: runs flow/run.sh (the kit's stock OpenROAD flow on rtl/tcam_seq.sv, then sta
# on the routed block at ss_n40C_1v60, ss_100C_1v60 and ff_n40C_1v95, 5 % derates) in its own work
# folder, and prints from the reports (flow/figures.py) route_violations, setup_slack_ns and
# hold_slack_ns (each the worst over the three corners) with the corners' own slacks. A flow or sta
# that fails, or a missing or garbled report, exits non-zero and prints none of the three.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer_flow}/flow
rm -rf "$work"
start=$(date +%s)
if ! NUM_CORES=${NUM_CORES:-2} bash "$root/flow/run.sh" "$work"; then
    tail -n 40 "$work/flow.log" >&2 || true
    echo "sequencer_flow: the flow or sta failed (logs in $work)" >&2
    exit 1
fi
echo "sequencer_flow: flow and sta took $(( $(date +%s) - start )) s"
base=sky130hd/tcam_seq/base
python3 "$root/flow/figures.py" \
    --route-log "$work/logs/$base/5_2_route.log" \
    --drc-report "$work/reports/$base/5_route_drc.rpt" \
    --sta "ss_n40C_1v60=$work/sta_ss_n40C_1v60.log" \
    --sta "ss_100C_1v60=$work/sta_ss_100C_1v60.log" \
    --sta "ff_n40C_1v95=$work/sta_ff_n40C_1v95.log"
