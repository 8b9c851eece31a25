#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# STOCK FLOW
# Every run starts clean, so that no stage is taken from an older RTL
rm -rf "$work"
mkdir -p "$work"
if ! NUM_CORES=2 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING
# OpenSTA loads one corner at a time
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    STA_LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib STA_RESULTS=$results STA_SDC=$root/flow/trim_sar.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
    grep "^worst slack" "$work/sta_$corner.log" | sed "s/^/$corner: /"
done

# FIGURES
python3 "$root/flow/figures.py" --sta "$work/sta_slow_1p08V_125C.log" "$work/sta_fast_1p32V_m40C.log" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
