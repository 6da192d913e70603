#!/usr/bin/env bash
# The lead sweep at each corner in turn, without mismatch: lead-sweep.sh FOLDER CORNER...
# Each corner keeps its run folder under FOLDER; the pairs of every corner go to FOLDER/table.txt
# and one line a corner to FOLDER/summary.txt.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:?folder}
shift
[ $# -gt 0 ] || { echo "lead-sweep.sh: no corner" >&2; exit 2; }
mkdir -p "$out"
out=$(cd "$out" && pwd)

# The corners run one after another, so no more than one corner's runs hold slots at a time.
status=0
for corner in "$@"; do
  rm -rf "${out:?}/$corner"
  "$root/benches/run.sh" lead-sweep "$corner" "$out/$corner" > "$out/$corner.out" 2>&1 || status=1
done

fig() { awk -v k="$2" '$1 == k { print $3 }' "$out/$1/figures.txt" 2>/dev/null; }
: > "$out/table.txt"
printf "%-7s %17s %22s %12s %12s %11s %12s\n" corner wrong_sign_pairs least_wrong_lead_ps ended_pairs lost_flags judged_pairs cpu_minutes > "$out/summary.txt"
for corner in "$@"; do
  table=$out/$corner/lead_sweep.txt
  if [ -n "$(fig "$corner" wrong_sign_pairs)" ] && [ -s "$table" ]; then
    if [ -s "$out/table.txt" ]; then tail -n +2 "$table" >> "$out/table.txt"; else cat "$table" > "$out/table.txt"; fi
    least=$(fig "$corner" least_wrong_sign_lead_ps)
    printf "%-7s %17s %22s %12s %12s %11s %12.1f\n" "$corner" "$(fig "$corner" wrong_sign_pairs)" "${least:-none}" \
      "$(fig "$corner" ended_pairs)" "$(fig "$corner" lost_flags)" "$(fig "$corner" judged_pairs)" "$(fig "$corner" cpu_minutes)" >> "$out/summary.txt"
  else
    printf "%-7s %s\n" "$corner" "not measured, see $out/$corner.out" >> "$out/summary.txt"
    status=1
  fi
done
cat "$out/summary.txt"
exit $status
