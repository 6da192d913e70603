# Settling run over its CPU budget

The `loop` bench must stay under 45 CPU minutes a corner, so that the three corners and the other benches fit a 2-core machine inside CI's two hours. With the settling run at a 20 ps maximum step it does not. A development run at tt (`benches/loop/run.sh tt`, the circuits of this landing, the settling run to 2.3 us) took 89.0 CPU minutes: 65.8 in the settling run, about 18 in the ten-cycle transistor run with its start-up run, and about 5 in the oscillator fit. `make lock` on the committed bench took 120.4 CPU minutes, 90.7 of them in the settling run, on the same machine while three other simulations ran. Both runs shared the machine with three other simulations, so the difference is more likely ngspice's mode than the load: signoff runs ngspice with `ngbehavior=hsa`, which `benches/loop/run.sh` does not set, and each step of the settling run cost about 50 ms under signoff against 33 ms without it. No run compared the two modes alone. The runners outside signoff (`benches/run.sh`, `benches/run-deck.sh` and `bringup.sh`) now set the same ngspice settings as signoff, so their later figures come from the same mode. The same settling run at a 40 ps step took 21.2 minutes in an earlier CI run, so halving the step costs about three times the CPU here, not two.

The cost is the randomizer. With its 196 starved stages, mux and decoder it holds 1039 transistors against 203 in the PFD and pump, and every one of them is evaluated at every step whether it switches or not. A bring-up run with the randomizer replaced by its bypass path took 4.2 CPU minutes for 3.4 us at 40 ps, against 32.2 with it.

Two changes in the bench bring the run down without touching its accuracy. The settling run now stops 130 reference cycles after the randomizer turns on (the 127 it needs and a margin of three; `make lock` on 656a223 ran with a margin of nine, hence its 136 cycles) instead of at a fixed 2.3 us, and the start-up run of the transistor deck stops at the divider's first rising edge instead of at 25 ns. That saves about a tenth. The rest needs a step longer than 20 ps, which the line's timing does not allow today: at 40 ps the tap-7 pair arrives 2.6% late and the loop slips (see the loop-slip note). The rebuilt randomizer is planned with a pair budget of most of a reference period, and with that margin the settling run can use the longest step whose span error stays under a third of it. Until then the overrun stays on the pending list as `loop_cpu`.

A whole `.ci/run` of commit 392c879 on this machine failed: its loop bench hit the 110-minute time-out with the settling run 107.5 CPU minutes in and not finished, while `make lock` of the same bench had finished in 92 minutes. The time-out is now 118 minutes, the most that CI's 120 leave after the build and tests, and the settling run ends three cycles past the 127 it needs. No run has shown that this is enough, so the loop bench may still time out in CI until the step can be lengthened.
