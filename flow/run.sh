#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd) on rtl/tcam_seq.sv to a routed
# block, then times the routed block (flow/sta.tcl) one corner a session: ss_n40C_1v60 and
# ss_100C_1v60 (setup and hold) and ff_n40C_1v95 (setup and hold), each with the SDC's 5 % derates.
# Usage: flow/run.sh WORK   (WORK under build/ or $SIGNOFF_DIR; never in the tree)
# Leaves WORK/flow.log, the flow's logs and reports under WORK, and WORK/sta_CORNER.log.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
export ONALT_ROOT=$root
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1
odb=$work/results/sky130hd/tcam_seq/base/6_final.odb
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95; do
    ONALT_ODB=$odb ONALT_SPEF=${odb%.odb}.spef ONALT_CORNER=$corner \
    ONALT_LIB=$lib/sky130_fd_sc_hd__$corner.lib ONALT_SDC=$root/flow/tcam_seq.sdc \
        openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done
