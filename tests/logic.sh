#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}")
mkdir -p "$run"
cd "$root"

# BUILD
iverilog -g2012 -o "$run/logic_tb" model/mintide_model.sv rtl/sequencer.sv tests/logic_tb.sv
iverilog -g2012 -o "$run/reset_tb" rtl/sequencer.sv tests/reset_tb.sv

# RUN
vvp -n "$run/logic_tb" > "$run/logic_tb.log"
vvp -n "$run/reset_tb" > "$run/reset_tb.log"

# FIGURES
failures=$(sed -nE 's/^[0-9]+ passed, ([0-9]+) failed$/\1/p' "$run/logic_tb.log")
unknowns=$(sed -nE 's/^[0-9]+ outputs sampled, ([0-9]+) unknown$/\1/p' "$run/reset_tb.log")
if ! [[ $failures =~ ^[0-9]+$ && $unknowns =~ ^[0-9]+$ ]]; then
    echo "no summary line in $run/logic_tb.log or $run/reset_tb.log" >&2
    exit 1
fi
grep -hE '^(FAIL|UNKNOWN) ' "$run/logic_tb.log" "$run/reset_tb.log" >&2 || true

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
