#!/usr/bin/env bash
# Run the logic testbenches that rtl/build.sh compiled, against the misses in tb/misses
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
misses=$root/tb/misses
status=0

# Case names listed as known misses, first word of each line
declare -A listed=()
if [[ -f $misses ]]; then
  while read -r name _; do
    [[ -z $name || $name == \#* ]] && continue
    listed[$name]=1
  done < "$misses"
fi

for bench in pll_ctrl_start_tb pll_ctrl_trim_tb pll_ctrl_lock_tb pll_ctrl_reset_tb pll_ctrl_cosim_tb; do
  image=$root/build/logic/$bench.vvp
  if [[ ! -f $image ]]; then
    echo "tb/run.sh: $bench: no image, run rtl/build.sh" >&2
    status=1
    continue
  fi
  output=$(vvp -n "$image" 2>&1)
  code=$?
  printf '%s\n' "$output" | grep -v -e '^PASS ' -e '\$finish called' || true

  # The closing count must be there and agree with the FAIL lines
  closing=$(printf '%s\n' "$output" | grep -E "^$bench: [0-9]+ cases, [0-9]+ failures$" | tail -n 1)
  if [[ -z $closing ]]; then
    echo "tb/run.sh: $bench: no closing count (crash or timeout)" >&2
    status=1
    continue
  fi
  failures=$(sed -E 's/.* ([0-9]+) failures$/\1/' <<< "$closing")
  failed_names=$(printf '%s\n' "$output" | sed -nE 's/^FAIL ([^ :]+).*/\1/p')
  if [[ $(grep -c . <<< "$failed_names") -ne $failures ]]; then
    echo "tb/run.sh: $bench: $failures failures counted but $(grep -c . <<< "$failed_names") FAIL lines" >&2
    status=1
  fi
  if (( code != 0 && failures == 0 )); then
    echo "tb/run.sh: $bench: exit code $code with no failures" >&2
    status=1
  fi

  unlisted=0
  for name in $failed_names; do
    if [[ -z ${listed[$name]:-} ]]; then
      echo "tb/run.sh: $bench: $name failed and is not in tb/misses" >&2
      unlisted=$((unlisted + 1))
    fi
  done
  (( unlisted == 0 )) || status=1
done
exit $status
