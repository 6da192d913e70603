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

Every block is a first-cut transistor circuit, and the whole loop holds lock at the typical corner with the randomizer running, so `pll:spec:lock_typical` and `pll:spec:power` are met. The logic that acts during the run (PRBS, lock detection, warm start) runs in Icarus inside ngspice. Everything else of the specification is open and stands in `signoff/pending`, which CI prints.

The randomizer is the weak point, and the benches of its three rows now show by how much. The `line`, `phase` and `spur` benches of `pllchar` measure the span after trim, the static phase error and the reference spur at any corner and mismatch seed (figures below). At tt without mismatch the spur is far inside its row, but the first randomizer cannot trim its span at ss, loses divr edges at the tap-7 slot and at tap 3 under mismatch, and moves Ts by 0.7 to 1.1 ps/mV. Its pair budget also forces the settling run to a 20 ps step, which makes the `loop` bench take 90 to 125 CPU minutes at tt against 45 a corner (`doc/notes/loop-settling-cpu.md`). The rebuilt randomizer of the changed plan (two ping-pong sets, truly starved stages, matched decoder paths) is the next work. Until it is built the three benches are make targets and not benches of `signoff/pll.toml`, because on this randomizer they cost 8 to 27 CPU minutes a run and their 27 sampled runs would not fit CI.

The pump's steering was rebalanced in this landing. Its dump follower now holds the dump node within about 3 mV of vctrl, and the PFD-and-pump offset without mismatch stays within 7.3 ps at tt, 13.0 ps at ss and 18.2 ps at ff over vctrl 0.4 to 1.4 V (it reached -36.3 ps at 1.4 V before). Under mismatch it is still far too large. The loop holds lock at tt with the new pump (figures below).

The loop figures below come from the `loop` bench at tt as `make lock` runs it (`signoff sim signoff/pll.toml loop --corner tt`, the bench that `signoff run` runs in CI), on a clean clone of commit af51307, which holds this landing's circuits and loop bench. The bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and ten reference cycles with every block on transistors, started near lock.

| Figure (tt) | Value | Source and run |
|---|---|---|
| Locked with the randomizer running | yes (1) | schematic, both runs |
| Settling run: start error, lock time | 305.8 ps (divider late), 0.151 us | schematic with behavioural oscillator and divider, settling run at a 20 ps step |
| Settling run: randomizer on, randomized cycles, slips | 0.771 us, 130, 0 | same run |
| Settling run: residual and worst of the last 64 cycles | -16.1 ps, -18.4 ps (limit ±60 ps) | same run |
| Settling run at half the step | locked, residual -17.7 ps and worst -19.8 ps against -18.9 and -20.2 ps at 20 ps | schematic with the pump before this landing, settling runs at 10 ps and 20 ps by `benches/loop/run.sh` (since replaced by `benches/run.sh loop`, which sets signoff's ngspice settings) to a fixed 2.3 us, without `ngbehavior=hsa` |
| Transistor run: divider count | 32 in each of 10 cycles | schematic, ten-cycle run |
| Transistor run: correction | divider 210.1 ps late on average, up held 204.8 ps a cycle longer than dn, vctrl up 68.7 mV | schematic, ten-cycle run |
| Supply power of the IP | 16.44 mW (limit 35 mW) | schematic, ten-cycle run, last five cycles |
| Kvco at the lock point | 155.0 MHz/V at vctrl 0.656 V, band 4 | schematic, oscillator fit of the `loop` bench (14 ns runs from start-up, divider, buffer and spine as load) |
| Capacitance on vctrl | 1.13 pF | schematic, same fit, AC at 2 MHz |
| Icp at the lock point, code 20 | 195.4 uA up, 195.8 uA down | schematic, pump alone at the fit's lock point, `benches/loop/cp_point.sp` in the `loop` bench |
| CPU time of the `loop` bench | 125.0 min, of which 90.3 min in the settling run (96.9 min of wall time) | the run above, on a machine shared with up to eight other simulations |
| Same bench in CI | the same figures, 109.6 CPU min, of which 73.5 min in the settling run; `.ci/run` took 4564 s in all | `.ci/run` on a clean clone of commit e94040e, with the machine otherwise nearly idle |

The same bench on the pump before this landing (`make lock` on commit 656a223) gave a residual of -20.6 ps and a worst of -22.5 ps, with 16.37 mW.

![Lock transient at tt](doc/plots/lock-transient-tt.png)

The plot shows that settling run cycle by cycle: the phase error from the 0.3 ns start, lock after about 0.2 us, the randomizer turning on at 0.77 us and the residual near -16 ps after it. `doc/plots/plot.sh` made it and the tuning plot below, from the run's `settle.raw` and from `benches/blocks/vco_tune_tt.txt`.

![Tuning curves at tt](doc/plots/vco-tuning-tt.png)

"Schematic" means the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet. The fitted oscillator starts with its varactor gates at their ladder taps, so the lock point of the fit (0.656 V) is lower than the settled tuning table of `benches/blocks/vco_tune.sp` (3.2 GHz at 0.882 V in band 4), and the ten-cycle run starts about 108 ps off instead of in lock.

The whole loop on transistors from the settling run's start is the make target `loop-full`. It takes hours of CPU, so CI does not run it. A run at tt was started during this work and had not finished when this was written, so no figure from it is given.

## Randomizer and pump benches

`pllchar line`, `phase` and `spur` are command benches in signoff's form (they read the corner and seed from the `SIGNOFF_*` variables). Today they run outside signoff through `benches/run.sh BENCH CORNER FOLDER --seed N`, or `make line CORNER=ss SEED=1` and so on, with signoff's ngspice settings. `make randomizer-rows` runs all three at tt, ss and ff with seeds 1 to 3, as their rows are sampled. Every figure below comes from the schematic (the first randomizer, PFD, pump and filter on transistors) and from one run of the bench named, in the development trees of this landing at the commit given. No run used seeds 2 or 3, and `make randomizer-rows` was not run.

The `line` bench (commit e86801c for tt and ss, 96b1100 for ff) runs a reference and divider pulse pair through the line at a 10 ps step, with the trim at both ends, then steps the trim one code at a time from the interpolated code until the bang-bang sampler changes its answer.

| Corner, seed | Span at codes 0 and 63 | Settled code, span, error | Step near it | Half-step change | Ts, tap 7 per mV | CPU |
|---|---|---|---|---|---|---|
| tt, none | 14.74, 9.64 ns | 57, 9.711 ns, -2.89% | 0.14% | -0.14% | -0.70, -7.83 ps/mV | 8.9 min |
| tt, 1 | 14.77, 9.64 ns | 54, 9.748 ns, -2.67% | 0.16% | -0.14% | -0.72, -7.85 ps/mV | 12.6 min |
| ss, 1 | 18.47, 13.37 ns | end of trim (63), 13.375 ns, +33.7% | 0.07% | -0.07% | -1.10, -11.96 ps/mV | 8.6 min |
| ff, 1 | no figure: at code 13 the line's bias settled with no current and no pulse passed | | | | | |

The trim reaches 2.2% past the 102.5 MHz period at tt (the plan asks 10%) and falls 71% short of it at ss. The span error at tt is the sampler's offset, not the trim's step.

The `phase` bench (commit 77e2bd3) measures the PFD-and-pump offset at vctrl 0.4, 0.65, 0.9, 1.15 and 1.4 V and the skew of every tap at divider leads of 0, 50 and 100 ps; `error_ps` is the sum of the largest magnitudes. Its runs used the pump before this landing's change.

| Corner, seed, skew step | Pump offset over the window | Worst tap skew | Spread (lead 0, 50, 100) | error_ps | CPU |
|---|---|---|---|---|---|
| tt, none, 10 ps | -17.4, 10.9, 1.2, 14.8, 36.2 ps | -31.6 ps (tap 7, 100 ps lead) | 1.7, 4.5, 7.8 ps rms | 67.8 ps | 27.2 min |
| tt, 1, 20 ps | -144.1 to 9.9 ps | 238.4 ps (tap 3, 50 ps lead) | up to 72.5 ps rms | 382.5 ps | 15.0 min |
| ss, 1, 20 ps | -169.8 to 20.2 ps | no figure: the span is 37% long with the tt code, so refr edges leave their cycles | | | 14.8 min |
| ff, 1, 20 ps | -124.0 to 4.4 ps | no figure: 5 of the 24 pairs lost divr | | | 17.6 min |

The `spur` bench (commit b79c714) simulates 4 bypass cycles and 10 cycles of the PRBS that hold every tap, cuts the pump current into one waveform per cycle, builds the whole 127-cycle sequence from them and takes its line at fr. Kvco comes from its own short VCO runs and |Zlp(fr)| from an AC run of the filter.

| Corner, seed | Spur on, off, rejection | Icp(fr) on, off | Kvco, Zlp(fr) | CPU |
|---|---|---|---|---|
| tt, none | -93.6, -76.5 dBc, 17.1 dB | 57.3, 410.6 nA | 151.9 MHz/V, 481 ohm | 8.3 min |
| ff, none (tt codes) | -82.7, -71.8 dBc, 10.9 dB | 165.0, 578.4 nA | 175.1 MHz/V, 506 ohm | 9.8 min |
| tt, ss, ff with seed 1 | no figure with randomization on: a divr edge is lost at tap 7 (tt, ff) or the span is 37% long (ss); off -53.9, -58.1, -51.9 dBc | | | 9.4 to 10.5 min |

The pump's offset with this landing's steering, from `benches/blocks/pfd_cp_offset_window.sp` through `benches/run-deck.sh` on commit 85dacef, without mismatch:

| Corner | Offset at vctrl 0.4, 0.65, 0.9, 1.15, 1.3, 1.4 V |
|---|---|
| tt | -6.7, -7.2, 6.4, -2.1, -5.4, -7.3 ps (before: 21.4, -10.8, 0.0, -12.1, -23.8, -36.3 ps) |
| ss | -0.9, -0.3, 13.0, -6.7, -7.4, -10.3 ps |
| ff | -18.2, -15.5, -15.7, 6.2, -2.4, -5.2 ps |

With mismatch seed 1 at tt the same deck reads -56.5, -31.0, -31.9 and -47.8 ps at 0.65, 0.9, 1.15 and 1.3 V, and at 0.4 and 1.4 V the zero crossing lies outside its sweep of ±60 ps, so the pump misses the 30 ps it is given under mismatch. The `phase` bench on this pump at tt without mismatch (`benches/run.sh phase tt`, on a clone of commit ffead2f, which holds the benches and this pump, 10 ps skew step, 22.9 CPU minutes, run while CI ran) gave offsets of 7.0, 7.6, -8.5, 1.5 and 9.0 ps at 0.4, 0.65, 0.9, 1.15 and 1.4 V, the same tap skews as above (worst -31.6 ps), and `error_ps` = 40.5 ps, inside the 60 ps row without mismatch.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog and Verilator, which come with the machine like `signoff`, the sky130 PDK under `$PDK_ROOT`, and CMake, g++, Catch2 3 (Debian's `libcatch2-dev`), FFTW and gnuplot from Debian, which `tools/install-packages.sh` installs when they are missing.

On a fresh machine these two commands do all set-up, each installing the Debian packages first:

```
make lock     # builds everything and runs the loop at the typical corner (92 to 97 minutes of wall time on a machine shared with other simulations)
make test     # builds everything and passes the measurement and logic tests
```

`make lock` prints the loop bench's figures and the rows it judges. It still exits with an error, because the bench gives no `model_error_pct` until the loop model is built (`pll:spec:model_agreement` is pending).

`make signoff` runs `signoff run signoff/pll.toml` whole, and `.ci/run` does what CI does: installs the packages, runs `make test`, runs `signoff run` on each configuration with its wall and CPU time, and prints `signoff/pending`. Two longer runs are make targets outside CI. `make loop-halfstep` runs the settling run alone at a 10 ps step, to check the loop's timing figures against the bench's 20 ps, and `make loop-full` runs the whole loop on transistors. Both write into `build/runs/` and take `CORNER=` (tt by default).

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, with the top level in `pll.spice`; `coil` and `spine` are models outside the IP |
| `rtl/`, `tb/` | the logic in SystemVerilog, its Icarus testbenches |
| `benches/blocks/` | block testbenches, run one at a time with `benches/run-deck.sh DECK CORNER` |
| `benches/loop/` | the decks that `pllchar loop` fills and runs, and the stored warm-start codes |
| `benches/line/`, `benches/phase/`, `benches/spur/` | the decks of the randomizer's benches |
| `benches/run.sh` | runs any `pllchar` bench outside signoff at a corner and seed, with signoff's ngspice settings |
| `benches/behavioural/` | the fitted oscillator and divider of the settling run, and the behavioural PFD and pump used to close the loop first |
| `model/` | `pllchar` (measurement code and loop bench) and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the package installer that `make` and `.ci/run` share |
| `doc/` | the review table, the bring-up record, one note for each design failure, and the plots with their generator |
