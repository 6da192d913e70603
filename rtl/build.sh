#!/usr/bin/env bash
# Compile the logic for Icarus and d_cosim into build/logic/
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

# d_cosim images, pll_ctrl_start.vvp with a lock count of 1 and locked before the first reference edge
iverilog -g2012 -Wall -s pll_ctrl_cosim -o "$out/pll_ctrl.vvp" \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
iverilog -g2012 -Wall -s pll_ctrl_cosim -P pll_ctrl_cosim.BENCH_LOCK_COUNT=1 -P pll_ctrl_cosim.BENCH_START_LOCKED=1 \
  -o "$out/pll_ctrl_start.vvp" "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"

# Testbenches
for bench in pll_ctrl_start_tb pll_ctrl_trim_tb pll_ctrl_lock_tb pll_ctrl_reset_tb; do
  iverilog -g2012 -Wall -I "$root/tb" -s "$bench" -o "$out/$bench.vvp" \
    "$root/rtl/pll_ctrl.sv" "$root/tb/$bench.sv"
done
iverilog -g2012 -Wall -s pll_ctrl_cosim_tb -o "$out/pll_ctrl_cosim_tb.vvp" \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv" "$root/tb/pll_ctrl_cosim_tb.sv"

# Lint
verilator --lint-only -Wall "$root/rtl/pll_ctrl.sv"
verilator --lint-only -Wall --top-module pll_ctrl_cosim \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
verilator --lint-only -Wall --top-module pll_ctrl_cosim -GBENCH_LOCK_COUNT=1 \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
verilator --lint-only -Wall --timing --top-module pll_ctrl_cosim -GBENCH_LOCK_COUNT=1 -GBENCH_START_LOCKED=1 \
  "$root/rtl/pll_ctrl.sv" "$root/rtl/pll_ctrl_cosim.sv"
