#!/usr/bin/env bash
# Logic bench for sign-off: the Icarus reset test (reset_unknowns) and the cases of pllmodel-logic around the loop model (failures)
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/build/bin/pllmodel-logic
cases=$root/tests/cases/model
misses=$root/tb/logic-misses
status=0

# Reset test
if reset=$("$root/tb/reset-bench.sh"); then
  echo "$reset"
else
  echo "logic-bench: the reset test did not run" >&2
  status=1
fi

# Loop model cases
run_cases() {
  [[ -x $bench ]] || { echo "logic-bench: $bench missing, run make model" >&2; return 1; }
  local names output code
  names=$("$bench" --list) || { echo "logic-bench: pllmodel-logic --list failed" >&2; return 1; }
  [[ -n $names ]] || { echo "logic-bench: pllmodel-logic lists no case" >&2; return 1; }
  output=$("$bench" "$cases/nominal.txt" "$cases/tuning-tt.txt" "$cases/tuning-ss.txt" "$cases/tuning-ff.txt")
  code=$?
  if (( code != 0 )); then
    printf '%s\n' "$output" >&2
    echo "logic-bench: pllmodel-logic exited with $code" >&2
    return 1
  fi

  # One PASS or FAIL line for every listed case in order, then the count, and nothing else
  local results closing
  results=$(grep -E '^(PASS [^ :]+|FAIL [^ :]+: .+)$' <<< "$output")
  closing=$(tail -n 1 <<< "$output")
  if [[ $(sed -E 's/^(PASS|FAIL) ([^ :]+).*/\2/' <<< "$results") != "$names" ]] \
     || [[ ! $closing =~ ^failures\ =\ [0-9]+$ ]] \
     || (( $(grep -c . <<< "$output") != $(grep -c . <<< "$names") + 1 )); then
    printf '%s\n' "$output" >&2
    echo "logic-bench: the cases' lines do not match the case list" >&2
    return 1
  fi
  local failed counted
  failed=$(grep -c '^FAIL ' <<< "$results")
  counted=${closing##* }
  if (( failed != counted )); then
    echo "logic-bench: $counted failures counted but $failed FAIL lines" >&2
    return 1
  fi

  # Case lines go to stderr, so stdout holds the figures alone
  printf '%s\n' "$results" >&2
  declare -A listed=()
  if [[ -f $misses ]]; then
    while read -r name _; do
      [[ -z $name || $name == \#* ]] && continue
      listed[$name]=1
    done < "$misses"
  fi
  local name
  for name in $(sed -nE 's/^FAIL ([^ :]+):.*/\1/p' <<< "$results"); do
    [[ -n ${listed[$name]:-} ]] || echo "logic-bench: $name failed and is not in tb/logic-misses" >&2
  done
  for name in "${!listed[@]}"; do
    grep -qx "PASS $name" <<< "$results" && echo "logic-bench: $name is in tb/logic-misses but passes" >&2
  done
  echo "$closing"
}
run_cases || status=1
exit $status
