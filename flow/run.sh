#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER [make variables]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
shift
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# the flow writes into its working folder, so it runs from the work folder and never from FLOW_HOME
mkdir -p "$work"
cd "$work"
# the flow's own make runs without the flags of a calling make: a -j from make test let it look
# for 2_1_floorplan.sdc before the floorplan step had written it
unset MAKEFLAGS MFLAGS MAKELEVEL

# every core for the router, because the sign-off command sets OMP_NUM_THREADS=1 for its
# simulators and plain nproc follows it
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$(nproc --all)" "$@" finish

results=$work/results/ihp-sg13g2/ikabin_logic/base
for corner in slow fast; do
    IKABIN_CORNER=$corner IKABIN_RESULTS=$results IKABIN_SDC="$root/flow/ikabin_logic.sdc" \
        openroad -no_init -exit -threads 1 "$root/flow/report.tcl" | tee "$work/report_$corner.log"
done
