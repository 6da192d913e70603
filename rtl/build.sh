#!/usr/bin/env bash
# Compile the logic for Icarus and d_cosim into build/logic/
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

iverilog -g2012 -Wall -s pll_ctrl_cosim -o "$out/pll_ctrl.vvp" \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
iverilog -g2012 -Wall -s pll_ctrl_tb -o "$out/pll_ctrl_tb.vvp" \
  "$root/rtl/pll_ctrl.sv" "$root/tb/pll_ctrl_tb.sv"
iverilog -g2012 -Wall -s pll_ctrl_reset_tb -o "$out/pll_ctrl_reset_tb.vvp" \
  "$root/rtl/pll_ctrl.sv" "$root/tb/pll_ctrl_reset_tb.sv"

verilator --lint-only -Wall "$root/rtl/pll_ctrl.sv"
verilator --lint-only -Wall --top-module pll_ctrl_cosim \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
