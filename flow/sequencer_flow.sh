#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sequencer_flow.sh  Sequencer through ORFS, timed at slow and fast
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(mkdir -p "${SIGNOFF_DIR:-$root/build/sequencer_flow}" && cd "${SIGNOFF_DIR:-$root/build/sequencer_flow}" && pwd)
work=$run/orfs
flow=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------

# Make does not track the configuration, so every run starts from synthesis.
rm -rf "$work"
mkdir -p "$work"

if ! TMPDIR=/tmp "${flow[@]}" finish >"$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    fail "the flow stopped, see $run/flow.log"
fi

results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# ---------------------------------------------------------------------------
# Timing at each Liberty corner
# ---------------------------------------------------------------------------

for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$liberty" ] || fail "the configuration gives no $variable"
    for file in $liberty; do
        [ -s "$file" ] || fail "$file is missing"
    done

    rm -f "$run/sta_$corner.rpt"
    if ! SEQUENCER_LIBERTY=$liberty \
         SEQUENCER_NETLIST=$results/6_final.v \
         SEQUENCER_SPEF=$results/6_final.spef \
         SEQUENCER_SDC=$root/flow/constraint.sdc \
         SEQUENCER_REPORT=$run/sta_$corner.rpt \
         sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$run/sta_$corner.log" 2>&1; then
        tail -n 20 "$run/sta_$corner.log" >&2
        fail "OpenSTA stopped at the $corner corner, see $run/sta_$corner.log"
    fi
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

python3 "$root/flow/reports.py" \
    --route "$logs/5_2_route.json" \
    --slow "$run/sta_slow.rpt" \
    --fast "$run/sta_fast.rpt"
