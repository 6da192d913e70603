#!/usr/bin/env bash
# Run the logic testbenches that rtl/build.sh compiled
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
status=0

for bench in pll_ctrl_tb pll_ctrl_reset_tb pll_ctrl_cosim_tb; do
  vvp -n "$root/build/logic/$bench.vvp" || { echo "tb/run.sh: $bench failed" >&2; status=1; }
done
exit $status
