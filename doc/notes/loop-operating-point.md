# Loop decks without an operating point at ss and ff

Taking the loop bench to ss and ff broke three of its decks before any of them simulated a cycle. Each failure came from ngspice's search for the operating point, where the randomizer's bias can settle in either of its two states (review finding L17).

At ss the settling run found no operating point at all. Newton, gmin and source stepping failed, and the transient method that ngspice falls back on then drove the behavioural oscillator's phase vector out of range, so the run stopped at its first time point. The line's bias had been left with no current (pbias 1.07 V, nbias 0.26 V). With a 1 Tohm shunt on every node (`.option rshunt=1e12`) true gmin stepping converges, and the bias comes up running (nbias 1.109 V, pbias 0.296 V, the values of the line alone). At ff the same shunt did the opposite. Without it source stepping finds the running bias (nbias 0.965 V, pbias 0.497 V), and with it every stepping method failed and the transient start had not finished after 14 CPU minutes in a sign-off run. So the settling run tries without the shunt and, when ngspice fails, runs once more with it, and it prints `settle_shunt` to say which run it judged. The transistor deck needed the shunt at ff, where its operating point overflowed a varactor model's cosh with the settled oscillator state imposed by `.ic`, and it found its operating point with the shunt at tt and ss too, so the transistor, line and oscillator-point decks carry it at every corner. The shunt is physically negligible. What it changes is the path that ngspice's search takes.

The short line deck first took its operating point from a transient start with the supplies ramped over 5 us, because ngspice's own sequence had failed at ff. At ff, code 28, that start left the bias in its slow state (nbias 0.83 V, pbias 0.69 V) and the span read 28.5 ns, so the bench lost its span-error figure there. Without the ramp and with the shunt, ngspice's own sequence found the running state at tt and ss, but at ff the run then stopped at 27 ns with a time step too small on the stiff source that held vctrl. Holding vctrl through 100 ohm cured ff and left the operating point stalled at ss. The deck now loads the pump with the loop filter itself, preset to 0.9 V by `.ic`, as the settling run does, and at a 20 ps step it gives 9.999, 10.032 and 9.965 ns at tt, ss and ff with the bias running at every corner (development runs of the deck alone).

None of this removes the bias's second state. It only finds the running one from the operating points that the benches use today, and the start-up repair of the bias is still open (`randomizer_bias_startup`).
