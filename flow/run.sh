#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
config=$root/flow/config.mk
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# overrides given to the project's make would otherwise reach ORFS's make too
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

fail() {
    echo "flow: $1, see $2" >&2
    tail -n 30 "$2" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"

orfs finish > "$work/flow.log" 2>&1 || fail "the ORFS flow failed" "$work/flow.log"

results=$work/results/sky130hd/test_mode/base
reports=$work/reports/sky130hd/test_mode/base
logs=$work/logs/sky130hd/test_mode/base

# each corner in a session of its own, as sign-off times them
timing=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$(orfs -s "print-$variable" 2> "$work/print_$corner.log") || fail "could not read $variable" "$work/print_$corner.log"
    libs=${libs#"$variable: "}
    [[ -n $libs ]] || fail "$variable is empty" "$work/print_$corner.log"
    TIMING_LIBS=$libs TIMING_RESULTS=$results TIMING_SDC=$root/flow/test_mode.sdc \
        openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
        || fail "timing at the $corner corner failed" "$work/timing_$corner.rpt"
    timing+=(--timing "$corner=$work/timing_$corner.rpt")
done

python3 "$root/flow/figures.py" "${timing[@]}" --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json"
