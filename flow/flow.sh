#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh -- route cal_ctrl with ORFS and print its figures
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/cal_ctrl/base
reports=$work/reports/sky130hd/cal_ctrl/base
logs=$work/logs/sky130hd/cal_ctrl/base
export BECNOTCH_ROOT=$root RESULTS=$results

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

orfs() {
    make --no-print-directory -C "${FLOW_HOME:?FLOW_HOME is not set}" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 "$@"
}

# figure NAME FILE: the last "NAME = number" in FILE
figure() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number for $1 in $2"
    echo "$value"
}

count() {
    [[ $1 =~ ^[0-9]+$ ]] || fail "no $2 count"
    echo "$1"
}

# ---------------------------------------------------------------- stock flow
# The block is rebuilt every time, so no report of an older run is read.
rm -rf "$work"
mkdir -p "$work"
orfs finish drc > "$work/flow.log" 2>&1 || fail "ORFS failed, see $work/flow.log"

# ---------------------------------------------------------------- each corner alone
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    LIBERTY=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
    [[ -f $LIBERTY ]] || fail "no Liberty file for the $corner corner"
    LIBERTY=$LIBERTY openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" \
        > "$work/report_$corner.log" 2>&1 || fail "timing failed, see $work/report_$corner.log"
done

setup_slow=$(figure setup_slack_ns "$work/report_slow.log")
hold_slow=$(figure hold_slack_ns "$work/report_slow.log")
setup_fast=$(figure setup_slack_ns "$work/report_fast.log")
hold_fast=$(figure hold_slack_ns "$work/report_fast.log")
electrical=$(( $(figure electrical_violations "$work/report_slow.log")
             + $(figure electrical_violations "$work/report_fast.log") ))
antenna=$(figure antenna_violations "$work/report_slow.log")

# ---------------------------------------------------------------- layout rules
route=$(count "$(jq -e '."detailedroute__route__drc_errors"' "$logs/5_2_route.json")" "routing DRC")
klayout=$(count "$(cat "$reports/6_drc_count.rpt")" "KLayout DRC")
drc=$((route + klayout))

# ---------------------------------------------------------------- figures
worst=$(printf '%s\n' "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" | sort -g | head -n 1)
cat <<FIGURES
worst_slack_ns = $worst
setup_slack_slow_ns = $setup_slow
hold_slack_slow_ns = $hold_slow
setup_slack_fast_ns = $setup_fast
hold_slack_fast_ns = $hold_fast
drc_violations = $drc
antenna_violations = $antenna
electrical_violations = $electrical
violations = $((drc + antenna + electrical))
FIGURES
