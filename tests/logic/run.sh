#!/usr/bin/env bash
# Builds the sequencer testbench from source into build/logic and runs it.
set -euo pipefail
cd "$(dirname "$0")/../.."

out=build/logic
mkdir -p "$out"
rm -f "$out/sar_logic_tb.vvp" "$out/bench.log"

iverilog -g2012 -Wall -o "$out/sar_logic_tb.vvp" \
  rtl/sar_logic.sv model/sar_model.sv tests/logic/sar_logic_tb.sv
vvp -n "$out/sar_logic_tb.vvp" | tee "$out/bench.log"

# a run that stopped early has no summary, and must not pass
for figure in cases failures unknown_outputs; do
  if ! grep -Eq "^$figure = [0-9]+$" "$out/bench.log"; then
    echo "logic bench: no $figure line in $out/bench.log" >&2
    exit 1
  fi
done
