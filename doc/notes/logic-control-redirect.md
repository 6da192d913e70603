# Tap-select check in the cosim deck passed without running

The first version of `benches/blocks/logic_cosim.sp` decoded `sel` in its `.control` block with expressions such as `(bit0 > half)`. ngspice reads `>` on a control line as output redirection, so each `let` failed, a stray file named `half)` appeared in the run folder, and the deck still printed `sel_mismatches = 0` because the mismatch counter was only ever incremented.

The comparisons now use `gt` and `eq`. The deck counts matches and prints `sel_mismatches` as 8 less the matches, so a check that cannot run reports 8. This was tried by running a copy of the deck with one expected value changed (it printed 1) and a copy with the compiled logic missing (it printed 8 and no `lock_rise`).
