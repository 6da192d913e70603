# Transistor run at ff off lock from its first edge

The loop bench places the transistor run's reference from a short run without one: it finds the divider's first rising edge and starts the reference a set lateness plus the reference driver's delay ahead of it. At tt and ss that edge came 9.0 and 9.4 ns into the run, a full divider cycle after the start, and the runs started 52.2 and 6.9 ps off against the 50 ps intended (sign-off run of 1c30743).

## Cause

At ff the first edge came at 1.39 ns. The bench moved a reference that would have started before about 2 ns a whole period later, to keep it clear of the logic's reset, so the PFD saw that divider edge alone and held dn for about 10 ns. vctrl fell from 0.66 to 0.07 V, and the run counted wrong and started 3.49 ns off (attempt 1, the same sign-off run).

A development run with the reference placed ahead of the 1.39 ns edge instead (reference at 1.16 ns, logic released at 0.6 ns) failed too (attempt 2). The divider's next edge came only 6.25 ns later, 20 oscillator cycles instead of 32, and every edge after that 10.1 ns apart. div32's TSPC stages have no reset, and the operating point leaves them anywhere in a count: at ff it left the retime flop ahead of the output with `retimed` high (1.88 V) against the q5 it should have sampled, so the first edge was a lone one from the retime chain and not the end of a count. No periodic reference can stand a set time ahead of both the first and the second edge.

The bench also took the reference driver's delay as 0.18 ns at every corner, from a development run at tt. At ss the driver is slower, which is why that start read 6.9 ps against 50.

## Fix (attempt 3)

`benches/loop/transistor.sp` now starts the divider at a defined point of its count, as it starts the oscillator at its settled point: `.ic` puts the five stages at 25 of their down count (q5..q1 = 11001), with each stage's dynamic nodes matching its clock's level and the retime flops holding the q5 they last sampled. Stage 1 and the last retime flop run on the oscillator's phase and are left to it. The first divider edge is then the end of a whole count. A development run of the ff deck without a reference gave edges at 5.44 and 15.50 ns, 32 oscillator cycles apart.

The deck also carries a copy of the reference driver (100 ohm, kit `clkbuf_4`, the pin's 20 fF and a copy of the randomizer's input inverter) with one edge at 0.2 ns, and the bench reads the driver's delay from it at the corner instead of assuming 0.18 ns. The lateness is now 40 ps, and the run fails on its own when its start error lies outside the 60 ps lock window. A first edge before 2 ns means the imposed count did not hold, and the run stops with that message instead of moving the reference.

Development runs of the transistor run alone (`pllchar loop --transistor-only`, working tree on cb3f723, each corner its own run folder):

| | tt | ss | ff |
|---|---|---|---|
| first divider edge | 5.53 ns | 5.93 ns | 5.46 ns |
| reference driver delay | 0.184 ns | 0.229 ns | 0.158 ns |
| start error (first judged cycle) | 45.6 ps | 45.6 ps | 44.8 ps |
| cycles, count | 12, right | 12, right | 12, right |
| randomized cycles | 6 | 6 | 7 |
| mean error, pump charge | 60.3 ps, +128 fC | 64.0 ps, +149 fC | 60.5 ps, +255 fC |
| correction | right | right | right |
| power | 16.92 mW | 12.98 mW | 19.31 mW |
| CPU | 17.6 min | 17.4 min | 30.3 min |

The first reference edge stands 40.0, 39.9 and 39.9 ps ahead of its divider edge at tt, ss and ff, read from the sign-off run's waveforms; the bench's start error is that of the first judged cycle, the second, because the first edge only bounds its neighbour's cycle. The error then grows by about 5 ps in the first cycle and less in each after, and holds near 67 ps over the last five at tt and ff, while the pump corrects; at ss it reaches 76.8 ps and still rises by about 1 ps a cycle at the end (`loop_transistor_randomized`).

In the ff development run the start run took 9.7 minutes of wall time for 5.5 ns of simulation, and its log was still in ngspice's operating point (gmin stepping failed, then source stepping) four minutes in. The settling run is unchanged by this fix. The sign-off run of `.ci/run` on a clean clone of 674ca30 gave the same transistor-run figures at all three corners, and the loop locked at tt, ss and ff there, which meets `pll:spec:lock_corners` (README).

div32 itself still has no reset. In the loop that costs at most one irregular first divider cycle, which acquisition in bypass absorbs, but no transistor run has shown acquisition from the divider's power-up state, so `div32_powerup_state` stays pending.
