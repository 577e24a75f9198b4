#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bist_flow.sh: segmora_bist through the OpenROAD flow, then timed
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# The flow rebuilds nothing after a change of config.mk, so every run
# starts from an empty folder.
flow=$work/orfs
rm -rf "$flow"
mkdir -p "$flow"

# Flow
if ! make -C "$flow" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$flow" NUM_CORES=1 > "$flow/make.log" 2>&1; then
    tail -n 40 "$flow/make.log" >&2
    echo "bist_flow: the flow failed, log in $flow/make.log" >&2
    exit 1
fi

results=$flow/results/sky130hd/segmora_bist/base
logs=$flow/logs/sky130hd/segmora_bist/base
for report in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$report" ] || { echo "bist_flow: missing $report" >&2; exit 1; }
done

# Sign-off timing with the SPEF and derate
if ! BIST_RESULTS=$results BIST_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/scripts/bist_timing.tcl" \
        > "$work/timing.log" 2>&1; then
    tail -n 20 "$work/timing.log" >&2
    echo "bist_flow: timing failed" >&2
    exit 1
fi

# Figures
python3 "$root/scripts/bist_reports.py" "$work/timing.log" "$logs/5_2_route.json"
