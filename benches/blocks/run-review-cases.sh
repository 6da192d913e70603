#!/usr/bin/env bash
# The randomizer's design-review decks at one corner: run-review-cases.sh CORNER
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
corner=${1:?corner (tt, ss or ff)}

export CELLS=${CELLS:-"randomizer pfd"}
exec "$here/run-all.sh" "$corner" "$here/randomizer_line.sp" "$here/randomizer_pairs.sp" \
  "$here/randomizer_select.sp" "$here/randomizer_order.sp"
