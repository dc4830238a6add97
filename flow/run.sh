#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
mkdir -p "$run"
cd "$run"

# Yosys's abc can hang when TMPDIR is long and TERM is dumb.
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)

# STOCK FLOW
if ! "${orfs[@]}" > flow.log 2>&1; then
    tail -n 20 flow.log >&2
    echo "flow failed, log in $run/flow.log" >&2
    exit 1
fi

# SLACK AT BOTH CORNERS
cat > slack.tcl <<'TCL'
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    lappend setup [worst_slack -corner $corner -max]
    lappend hold [worst_slack -corner $corner -min]
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}
set out [open slack.txt w]
puts $out "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts $out "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
close $out
TCL
rm -f slack.txt
if ! "${orfs[@]}" run RUN_SCRIPT="$run/slack.tcl" > slack.log 2>&1; then
    tail -n 20 slack.log >&2
    exit 1
fi

# FIGURES
# Antenna nets left by the router count as violations too.
route_json=$run/logs/ihp-sg13g2/sequencer/base/5_2_route.json
violations=$(python3 -c 'import json, sys
d = json.load(open(sys.argv[1]))
print(d["detailedroute__route__drc_errors"] + d["detailedroute__antenna__violating__nets"])' "$route_json")
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
grep -Eq "^[0-9]+$" <<< "$violations"
grep -Eq "^setup_slack_ns = $number$" slack.txt
grep -Eq "^hold_slack_ns = $number$" slack.txt

echo "route_violations = $violations"
grep -E '^(setup|hold)_slack_ns = ' slack.txt

# No LVS here: the flow's make lvs fails as installed.
