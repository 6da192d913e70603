# Loop slipped a few cycles after the randomizer turned on

Two settling runs at tt lost lock shortly after the logic turned the randomizer on. In the bring-up run of the whole core (`benches/loop/bringup.sh pll_core`, 3.4 us, trim code 46) only 17 cycles ran randomized. In the first run of the `loop` bench (`signoff sim signoff/pll.toml loop --corner tt`, trim code 48) the phase error sat between -11 and +7 ps for 15 randomized cycles, then one cycle threw vctrl from 0.65 to 1.08 V, the divider slipped and the logic fell back to bypass after 22 randomized cycles.

A jump of that size is a pump held on for most of a period, which is what the PFD gives when refr arrives without its divr. Alone, the randomizer showed three ways to lose an edge, all at the ends of the line where one cycle's pair meets the next. The decoder's clear ran into the tap-0 reference pulse, the select reached the tap gates after the tap-0 pulse had started, and Ts' was driven by the first flip-flop's level, so a clear shortly before a tap-0 pulse left too little low time on refr (see the decoder-timing note).

The fixes are in the decoder-timing note. On top of them, two inverters at the line's entry move every tap 80 ps later, away from the clear and the select switch, and trim code 56 shortens the span to 9.78 ns, so the tap-7 pair of one cycle ends no later than before. A 5 fF MIM load on the second pulse's path brings the randomized skew from -55 ps to about -5 ps at the pins, close to the bypass path's -23 ps, so turning the randomizer on moves the loop by less than 20 ps. These figures come from a development run of the randomizer alone at tt (24 cycles with the select stepping through 7 to 0, 0 to 7 and 7 to 7, not kept).
