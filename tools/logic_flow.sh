#!/usr/bin/env bash
# Both parts of the control logic through the kit's OpenROAD flow, then timed at slow and fast
set -euo pipefail

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME is not the flow's folder"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)/flow
rm -rf "$work"
mkdir -p "$work"

liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A corner_liberty=(
    [slow]=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
)

report_args=()
for part in always_on switched; do
    design=kiln_$part
    config=$root/flow/$design/config.mk
    sdc=$root/flow/$design/constraint.sdc
    results=$work/results/ihp-sg13g2/$design/base
    figures=$work/$design
    mkdir -p "$figures"

    # one thread for every tool, and only the steps up to the final report
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1 \
            "$work/logs/ihp-sg13g2/$design/base/6_report.log" > "$figures/flow.log" 2>&1; then
        tail -n 30 "$figures/flow.log" >&2
        fail "the flow stopped on $design (log in $figures/flow.log)"
    fi

    drc=$work/reports/ihp-sg13g2/$design/base/5_route_drc.rpt
    [ -f "$drc" ] || fail "no detailed-route report for $design"
    cp "$drc" "$figures/route_drc.rpt"

    for corner in slow fast; do
        if ! PART_RESULTS=$results PART_SDC=$sdc CORNER=$corner \
                CORNER_LIBERTY=${corner_liberty[$corner]} \
                STA_REPORT=$figures/sta_$corner.txt STA_PATHS=$figures/paths_$corner.txt \
                openroad -no_init -no_splash -threads 1 -exit "$root/tools/logic_flow_sta.tcl" \
                > "$figures/sta_$corner.log" 2>&1; then
            tail -n 20 "$figures/sta_$corner.log" >&2
            fail "timing of $design at $corner failed"
        fi
    done

    report_args+=(--part "$part" "$figures" "$sdc")
done

python3 "$root/tools/logic_flow_report.py" "${report_args[@]}"
