# XSPICE devices force trtol to 1 for the whole deck

Any `A` device, including the bridges and `d_cosim` in `benches/logic.inc`, makes ngspice lower `trtol` to 1 for every device in the circuit (the log shows "Reducing trtol to 1 for xspice 'A' devices"), and `.option trtol` in the deck does not override it. Only `set xtrtol=N` in the `.control` block does.

In `logic_cosim.sp` with the maximum step raised to 1 ns this cost 6357 timepoints and 3.3 s of CPU against 5216 timepoints and 2.6 s with `set xtrtol=7`, for the same lock time and tap sequence. The block deck runs with a 100 ps maximum step and leaves `xtrtol` unset. The loop bench, whose steps are set by truncation error, should be timed with and without `xtrtol` before either is chosen.

In the transistor loop deck the maximum step (5 ps) sets the step, not truncation error. The first 25 ns of that deck at tt gave 5021 timepoints with ngspice's trtol of 1 and 5019 with `set xtrtol=7`, and the divider's first edge moved by 3 fs, so `benches/loop/transistor.sp` leaves `xtrtol` unset. The settling deck keeps `set xtrtol=7`.
