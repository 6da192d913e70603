# kosi-strobe

kosi-strobe is a 3.2 GHz integer-N charge-pump PLL for the clock and strobe path of a DRAM PHY, on sky130 at 1.8 V ±5% from -40 to 105 °C. A 100 MHz reference (97.5 to 102.5 MHz) is multiplied by 32. Every reference period a PRBS moves the pump's correction to one of 8 equally spaced positions across the period, which nulls the reference spur and its harmonics below 8·fr. The technique is that of Thambidurai and Krishnapura, "Spur Reduction in Wideband PLLs by Random Positioning of Chargepump Current Pulses" (ISCAS 2010).

```
            sel, trim, rnd_en                    icp, force               band
                   |                                   |                    |
 ref ---------> randomizer --refr--> PFD --up, dn--> CP --> R, Cz, Cp --vctrl--> VCO --tank--+--> clkbuf --> clk_p, clk_n
          +---> (one line) --divr-->  |                                                      |
          |        |                  +--> win                                               |
          |        +--> bb                                                                   |
          +---------------------- div <------------------- div32 (TSPC, /32) <---------------+
```

The randomizer sits ahead of the PFD. Its encoder turns the reference edge into a pulse and the divider edge, delayed by Ts, into a second pulse on the same delay line, so both edges cross the same transistors and mismatch cannot give them different delays at any tap. The tap mux picks one of 8 taps and the decoder hands the PFD two rising edges (refr, divr) whose spacing is the phase error at the inputs. The logic (`pll_ctrl`) runs on the reference, turns the randomizer on after 64 cycles inside the PFD's lock window, and steps a 7-bit LFSR three bits a cycle to choose the tap.

## Status

This is the first landing. Every block is a first-cut transistor circuit, the loop is closed at the typical corner on the `loop` bench, and the logic that acts during the run (PRBS, lock detection, warm start) runs in Icarus inside ngspice. The loop does not yet hold lock with the randomizer running: in the settling run it slips in the 15th randomized cycle, when the second pulse of a tap-7 pair reaches the decoder after the next cycle's clear, so `pll:spec:lock_typical` is still open. The settling run's 40 ps maximum step makes the delay line about 2.6% slower than a 10 ps step does, and the pair budget has no room for that (`doc/notes/randomizer-loop-slip.md`). Everything else of the specification is open too and stands in `signoff/pending`, which CI prints.

The figures below come from the `loop` bench at tt as `signoff run signoff/pll.toml` ran it in `.ci/run` on a clean clone; two such runs of the same circuits gave the same figures but for CPU time. The bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and ten reference cycles with every block on transistors, started near lock.

| Figure (tt) | Value | Source and run |
|---|---|---|
| Locked with the randomizer running | no (0) | schematic, both runs |
| Settling run: start error, randomizer on | 309 ps (divider late), 0.781 us | schematic with behavioural oscillator and divider, settling run |
| Settling run: phase error before the slip | -11 to -23 ps over 14 randomized cycles | same run, read from its waveforms |
| Settling run: randomized cycles, slips | 22, 1 | same run |
| Transistor run: divider count | 32 in each of 10 cycles | schematic, ten-cycle run |
| Transistor run: correction | divider 213 ps late on average, up held 207 ps a cycle longer than dn | schematic, ten-cycle run |
| Supply power of the IP | 16.4 mW (limit 35 mW) | schematic, ten-cycle run, last five cycles |
| Kvco at the lock point | 155 MHz/V at vctrl 0.656 V, band 4 | schematic, oscillator fit of the `loop` bench (14 ns runs from start-up, divider, buffer and spine as load) |
| Capacitance on vctrl | 1.13 pF | schematic, same fit, AC at 2 MHz |
| Icp at code 20 | 189 to 199 uA up, 192 to 199 uA down, over vctrl 0.4 to 0.9 V | schematic, `benches/blocks/cp_current.sp` |
| CPU time of the `loop` bench | 36.7 and 43.5 min, of which 21.2 and 27.1 min in the settling run | two CI runs of the same circuits, the second on a busier machine |

"Schematic" means the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet. The fitted oscillator starts with its varactor gates at their ladder taps, so the lock point of the fit (0.656 V) is lower than the settled tuning table of `benches/blocks/vco_tune.sp` (3.2 GHz at 0.882 V in band 4). The full transistor run is not a make target yet.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog, Verilator, CMake, g++ and Catch2 3 (Debian's `libcatch2-dev`), and the sky130 PDK under `$PDK_ROOT`.

On a fresh machine these two commands do all set-up:

```
make lock     # builds everything and runs the loop at the typical corner (about 25 minutes on 8 cores)
make test     # builds everything and passes the measurement and logic tests
```

`make signoff` runs `signoff run signoff/pll.toml` whole, and `.ci/run` does what CI does: installs the packages, runs `make test`, runs `signoff run` on each configuration and prints `signoff/pending`.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, with the top level in `pll.spice`; `coil` and `spine` are models outside the IP |
| `rtl/`, `tb/` | the logic in SystemVerilog, its Icarus testbenches |
| `benches/blocks/` | block testbenches, run one at a time with `benches/run-deck.sh DECK CORNER` |
| `benches/loop/` | the decks that `pllchar loop` fills and runs, and the stored warm-start codes |
| `benches/behavioural/` | the fitted oscillator and divider of the settling run, and the behavioural PFD and pump used to close the loop first |
| `model/` | `pllchar` (measurement code and loop bench) and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the review table, the bring-up record and one note for each design failure |
