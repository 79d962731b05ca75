#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sequencer_tb.sh  Compile and run the sequencer testbench in Icarus
# ---------------------------------------------------------------------------

set -euo pipefail

run_dir="${SIGNOFF_DIR:-build/sequencer_tb}"
mkdir -p "$run_dir"

image="$run_dir/sequencer_tb.vvp"
log="$run_dir/sequencer_tb.log"

# Compile and simulate
iverilog -g2012 -Wall -s sequencer_tb -o "$image" \
    rtl/sequencer.sv tb/sequencer_ref.sv tb/sequencer_tb.sv
vvp -n "$image" +dither_levels=tests/cases/dither_levels.txt >"$log"

# Figures
status=0
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
    if [ "$count" -ne 1 ]; then
        echo "sequencer_tb: $count '$figure' lines in $log, expected exactly one" >&2
        status=1
    fi
done

grep -E '^(failures|unknown_outputs) = [0-9]+$' "$log" || true
grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 40 >&2 || true
exit "$status"
