#!/usr/bin/env bash
# Reset bench for sign-off: compiles rtl/pll_ctrl.sv with tb/pll_ctrl_reset_tb.sv and prints reset_unknowns
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

command -v iverilog >/dev/null || { echo "reset-bench: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "reset-bench: vvp not found" >&2; exit 1; }
for source in "$root/rtl/pll_ctrl.sv" "$root/tb/pll_ctrl_reset_tb.sv"; do
  [[ -f $source ]] || { echo "reset-bench: $source missing" >&2; exit 1; }
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -Wall -s pll_ctrl_reset_tb -o "$work/reset.vvp" \
     "$root/rtl/pll_ctrl.sv" "$root/tb/pll_ctrl_reset_tb.sv" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "reset-bench: compile failed" >&2
  exit 1
fi

if ! vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1; then
  tail -n 20 "$work/run.log" >&2
  echo "reset-bench: simulation failed" >&2
  exit 1
fi

# Exactly one count line, and the bench's own closing line after it
count=$(grep -E '^reset_unknowns = [0-9]+$' "$work/run.log" || true)
if [[ $(grep -c . <<< "$count") -ne 1 ]] || ! grep -qE '^pll_ctrl_reset_tb: 1 cases, [01] failures$' "$work/run.log"; then
  tail -n 20 "$work/run.log" >&2
  echo "reset-bench: no count line from the bench" >&2
  exit 1
fi
grep '^unknown output' "$work/run.log" | head -n 5 >&2 || true
echo "$count"
