# Loop decks without an operating point at ss and ff

Taking the loop bench to ss and ff broke three of its decks before any of them simulated a cycle. Each failure came from ngspice's search for the operating point, where the randomizer's bias can settle in either of its two states (review finding L17).

At ss the settling run found no operating point at all. Newton, gmin and source stepping failed, and the transient method that ngspice falls back on then drove the behavioural oscillator's phase vector out of range, so the run stopped at its first time point. The line's bias had been left with no current (pbias 1.07 V, nbias 0.26 V). With a 1 Tohm shunt on every node (`.option rshunt=1e12`) true gmin stepping converges, and the bias comes up running (nbias 1.109 V, pbias 0.296 V, the values of the line alone). At ff the same shunt did the opposite. Without it source stepping finds the running bias (nbias 0.965 V, pbias 0.497 V), and with it every stepping method failed and the transient start had not finished after 14 CPU minutes in a sign-off run. So the settling run tries without the shunt and, when ngspice fails, runs once more with it, and it prints `settle_shunt` to say which run it judged. The transistor deck needed the shunt at ff, where its operating point overflowed a varactor model's cosh with the settled oscillator state imposed by `.ic`, and it found its operating point with the shunt at tt and ss too, so the transistor, line and oscillator-point decks carry it at every corner. The shunt is physically negligible. What it changes is the path that ngspice's search takes.

The short line deck first took its operating point from a transient start with the supplies ramped over 5 us, because ngspice's own sequence had failed at ff. At ff, code 28, that start left the bias in its slow state (nbias 0.83 V, pbias 0.69 V) and the span read 28.5 ns, so the bench lost its span-error figure there. Without the ramp and with the shunt, ngspice's own sequence found the running state at tt and ss, but at ff the run then stopped at 27 ns with a time step too small on the stiff source that held vctrl. Holding vctrl through 100 ohm cured ff and left the operating point stalled at ss. The deck now loads the pump with the loop filter itself, preset to 0.9 V by `.ic`, as the settling run does, and at a 20 ps step it gives 9.999, 10.032 and 9.965 ns at tt, ss and ff with the bias running at every corner (development runs of the deck alone).

None of this removes the bias's second state. It only finds the running one from the operating points that the benches use today, and the start-up repair of the bias is still open (`randomizer_bias_startup`).

## The transient start with this landing's VCO

With the VCO of 70 MHz band steps the loop bench hung at ss and ff in ngspice's transient operating point, which ngspice 45 tries after gmin and source stepping and runs for 10 us by default. With the oscillator running it never ends. At ss the settling run's first try found its first operating point that way, and then the logic's first events asked for a second one, which went the same way (development runs of e760d45, stopped by hand after 52 CPU minutes). At ff the ten-cycle run's start run failed gmin and source stepping and sat in the transient start for 34.7 CPU minutes, and its gmin retry did the same.

Bounding the transient start to 20 ns (settling run) and 4 ns (transistor run) with `optran` ended the hangs, but a settling run whose start went through it is not the run we asked for. At ss it began 1.86 ns off instead of 0.3 ns, with the randomizer never turned on and eight cycle slips, because the transient start had run the oscillator for 20 ns before time zero. So a try whose log shows a transient start is now stopped at once (`pll::run_ngspice` reads the log every second) and counts as failed. The settling run then takes its shunt retry, and the transistor runs take their gmin retry, which now also raises gmin to 1e-10. At ff that retry finds the transistor deck's operating point by true gmin stepping in about 4 CPU minutes, where at the default gmin every method failed (a varactor's cosh out of range in the transient start). Note that `optran`'s first three numbers override `gminsteps`, so the transistor deck's first try, which skips gmin stepping, now says so in its `optran` line rather than in `.option`.

In the development runs that followed (`benches/run.sh loop`, ss and ff beside each other) the ss settling run took its shunt retry and locked, and the ff settling run found its operating point without the shunt. Both ten-cycle runs took the gmin retry and locked.
