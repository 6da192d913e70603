# Loop slipped a few cycles after the randomizer turned on

Two settling runs at tt lost lock shortly after the logic turned the randomizer on. In the bring-up run of the whole core (`benches/loop/bringup.sh pll_core`, 3.4 us, trim code 46) only 17 cycles ran randomized. In the first run of the `loop` bench (`signoff sim signoff/pll.toml loop --corner tt`, trim code 48) the phase error sat between -11 and +7 ps for 15 randomized cycles, then one cycle threw vctrl from 0.65 to 1.08 V, the divider slipped and the logic fell back to bypass after 22 randomized cycles.

A jump of that size is a pump held on for most of a period, which is what the PFD gives when refr arrives without its divr. Alone, the randomizer showed three ways to lose an edge, all at the ends of the line where one cycle's pair meets the next. The decoder's clear ran into the tap-0 reference pulse, the select reached the tap gates after the tap-0 pulse had started, and Ts' was driven by the first flip-flop's level, so a clear shortly before a tap-0 pulse left too little low time on refr (see the decoder-timing note).

The fixes are in the decoder-timing note. On top of them, two inverters at the line's entry move every tap 80 ps later, away from the clear and the select switch, and trim code 56 shortens the span to 9.78 ns, so the tap-7 pair of one cycle ends no later than before. A 5 fF MIM load on the second pulse's path brings the randomized skew from -55 ps to about -5 ps at the pins, close to the bypass path's -23 ps, so turning the randomizer on moves the loop by less than 20 ps. These figures come from a development run of the randomizer alone at tt (24 cycles with the select stepping through 7 to 0, 0 to 7 and 7 to 7, not kept).

## Still slipping, and why

The `loop` bench with these fixes (CI run on a clean clone, trim code 56) still slips in the 15th randomized cycle. A rerun of that settling run to 0.96 us with the randomizer's nodes saved (run outside the repository, not kept) shows the cause. It is the second of two tap-7 cycles. Its first pulse reaches the decoder 9.51 ns after the reference edge and its second 10.24 ns after it, which is after the next cycle's clear has started (about 0.33 ns). The second pulse is lost, refr comes without divr, and the pump holds up for most of a period (vctrl 0.66 to 1.09 V).

In the randomizer bench alone the same pair reaches the decoder 0.2 ns earlier. The difference is the time step, not the circuit. The line's delay moves with ngspice's maximum step: tap 7 lies 8.47 ns after tap 0 at a 20 ps step, 8.42 ns at 10 ps and 8.64 ns at 40 ps, the step the settling run used (randomizer alone at tt, trim code 56). With the line 2.6% slower, the tap-7 pair no longer fits before the clear. Two things follow: the settling run needs a maximum step of 10 ps or less on the line (with the CPU time that costs), and the pair budget needs more margin than a 2.6% span error can take.

## Fix in the bench

The settling run now uses a 20 ps maximum step. A development run of the `loop` bench at tt at that step (`benches/loop/run.sh tt`, the circuits of this landing, run to a fixed 2.3 us) held lock: the randomizer turned on at 0.781 us, 151 cycles ran randomized with no slip, and the last 64 cycles had a mean phase error of -18.9 ps and a worst of -20.2 ps. The ten-cycle transistor run of the same bench counted 32 in every cycle and corrected with the right sign, so it gave `locked = 1`. The figures of the committed bench, which stops 136 cycles after the randomizer turns on, are in the README.

This fixes the run, not the design. At 100 MHz the tap-7 pair survives a line 0.6% slower than at a 10 ps step and is lost at 2.6% slower, so its margin lies somewhere in between. At 102.5 MHz with an exact span it has none, and at the slow corner the trim cannot reach the period, so the pair budget stays on the pending list. The step also costs CPU time (see the settling-CPU note).
