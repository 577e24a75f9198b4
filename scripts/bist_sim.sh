#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bist_sim.sh: self-test controller testbench and reset test
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/bist/sim}
mkdir -p "$work"
cd "$work"

rtl=$root/rtl/segmora_bist.sv
benches=$root/tests/bist

# Compile
iverilog -g2012 -o march.vvp "$rtl" "$benches/segmora_model.sv" "$benches/segmora_bist_tb.sv"
iverilog -g2012 -o reset.vvp "$rtl" "$benches/segmora_bist_reset_tb.sv"

# Simulate
vvp -n march.vvp > march.log
vvp -n reset.vvp > reset.log

# Figures, each printed exactly once
cat march.log reset.log
for name in failures reset_unknowns; do
    count=$(grep -c -E "^$name = [0-9]+\$" march.log reset.log | awk -F: '{n += $2} END {print n}')
    [ "$count" = 1 ] || { echo "$name printed $count times" >&2; exit 1; }
done
