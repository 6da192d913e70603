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

The randomizer was rebuilt in this landing with two ping-pong sets, an enable register per tap, matched decoder paths, a pair ended at its window and a 7-bit line trim that reaches the period at every corner in the line's design runs (section Randomizer and pump benches below). The pair no longer meets a clear or a select change, so the settling run holds lock at a 40 ps step. Its line is still not truly starved, its Ts moves 1.2 to 1.6 ps/mV with supply, and the three randomizer benches of `pllchar` have not yet been rerun on it, so its three rows stay open. The new randomizer has 1374 devices against 1046 and slower edges, so the `loop` bench costs about as much as before (124 CPU minutes at tt against 45 a corner) even with the settling run at 40 ps (80.6 CPU minutes, against 126.2 at 20 ps).

The loop figures below come from the `loop` bench at tt as `signoff run` runs it in CI (`.ci/run` on a clean clone of commit 5633ef8, which holds this landing's circuits and benches; 6021 s of wall time in all). The bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and ten reference cycles with every block on transistors, started near lock.

| Figure (tt) | Value | Source and run |
|---|---|---|
| Locked with the randomizer running | yes (1) | schematic, both runs |
| Settling run: start error, lock time | 314.3 ps (divider late), 0.151 us | schematic with behavioural oscillator and divider, settling run at a 40 ps step |
| Settling run: randomizer on, randomized cycles, slips | 0.781 us, 130, 0 | same run |
| Settling run: residual and worst of the last 64 cycles | -14.7 ps, -19.6 ps (limit ±60 ps) | same run |
| Settling run at half the step | locked, residual -13.2 ps and worst -15.5 ps against -14.7 and -19.6 ps at 40 ps, 130 randomized cycles, 0 slips, 126.2 CPU minutes | `make loop-halfstep` (settling run alone at 20 ps) on a clone of the same commit |
| Transistor run: divider count | 32 in each of 10 cycles | schematic, ten-cycle run |
| Transistor run: correction | divider 210.7 ps late on average, up held 208.6 ps a cycle longer than dn, vctrl up 71.8 mV | schematic, ten-cycle run (started 109.7 ps off, in bypass) |
| Supply power of the IP | 20.30 mW (limit 35 mW) | schematic, ten-cycle run, last five cycles |
| Kvco at the lock point | 155.0 MHz/V at vctrl 0.656 V, band 4 | schematic, oscillator fit of the `loop` bench (14 ns runs from start-up, divider, buffer and spine as load) |
| Capacitance on vctrl | 1.13 pF | schematic, same fit, AC at 2 MHz |
| Icp at the lock point, code 20 | 195.4 uA up, 195.8 uA down | schematic, pump alone at the fit's lock point, `benches/loop/cp_point.sp` in the `loop` bench |
| CPU time of the `loop` bench | 123.6 min, of which 80.6 min in the settling run | the CI run above, on a machine shared with up to six other simulations |

On the first randomizer the same bench gave a residual of -16.1 ps and a worst of -18.4 ps at a 20 ps step, with 16.44 mW. The rebuilt randomizer adds about 3.9 mW, which has not been broken down by block yet.

![Lock transient at tt](doc/plots/lock-transient-tt.png)

The plot shows that settling run (the CI run of commit 5633ef8, 40 ps step) cycle by cycle: the phase error from the 0.3 ns start, lock after about 0.2 us, the logic's rnd_en rising at 0.78 us (the decoders take over two cycles later) and the residual near -15 ps after it. `doc/plots/plot.sh` made it and the tuning plot below, from the run's `settle.raw` and from `benches/blocks/vco_tune_tt.txt`.

![Tuning curves at tt](doc/plots/vco-tuning-tt.png)

"Schematic" means the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet. The fitted oscillator starts with its varactor gates at their ladder taps, so the lock point of the fit (0.656 V) is lower than the settled tuning table of `benches/blocks/vco_tune.sp` (3.2 GHz at 0.882 V in band 4), and the ten-cycle run starts about 108 ps off instead of in lock.

The whole loop on transistors from the settling run's start is the make target `loop-full`. It takes hours of CPU, so CI does not run it. A run at tt was started during this work and had not finished when this was written, so no figure from it is given.

## Randomizer and pump benches

The randomizer was rebuilt in this landing to the changed plan (`doc/notes/randomizer-pingpong.md`): a line of 12 starved stages a tap with a 7-bit trim, two ping-pong sets of tap gates, mux and decoder with an enable register per tap and set, decoders whose refr and divr paths are the same cells, a pair ended at its set's window with a `lost` output, a sampler that compares like with like, and a trim mode. Its ports gained `trim_mode`, `coarse` and `lost`.

The stage and bias were designed on block decks of the line alone, which are not in this landing. The codes, the full-on ratio and Ts per mV below come from those design runs (the landed stage, with its bias at an earlier unit size for the codes and at a later variant for Ts). The timing budget, the skews and the lost-pulse case come from development runs of the whole randomizer of this landing with the PFD as load, without mismatch, given in the note. A short run of the landed randomizer at tt put the span at 10.003 ns at code 46, the stored tt code.

| Figure (no mismatch) | tt | ss | ff |
|---|---|---|---|
| Line code for 10.256 and 9.756 ns (of 0 to 127) | 42.8, 49.5 | 77.3, 94.3 | 25.6, 29.8 |
| Tap skew over taps 0 to 7, divider in step at 100 MHz | -4.2 to 0.6 ps, 1.7 ps rms | | |
| Tap skew at 102.5 MHz, span 4 to 5% long, divider 100 ps ahead / behind | | -9.9 to -0.4 ps, 2.4 ps rms / -7.8 to 0.2 ps, 3.1 ps rms | 0.8 to 9.7 ps, 2.3 ps rms / up to 10.2 ps, 3.3 ps rms |
| Least margin of a pair to its enable register's clock | | 0.56 ns | 0.53 ns |
| Tap 7 then tap 0: up or dn held on | | about 18.8 ns at each step, both leads (fails) | none over 0.31 ns |
| Full-on span over locked span (the plan asks at most 0.33) | 0.58 | 0.76 | 0.44 |
| Ts per mV of supply (the plan asks 0.035 ps/mV at ss) | -1.49 to -1.53 ps/mV | -1.16 to -1.31 ps/mV | -1.60 to -1.63 ps/mV |

The `line`, `phase` and `spur` benches of `pllchar` (make targets, outside signoff) were not rerun on the rebuilt randomizer. The `line` bench's first run at tt stayed in ngspice's transient operating point for 30 CPU minutes at both trim ends and was stopped, so its deck's start needs changing before it can give the rows' figures. Their figures on the first randomizer are in the history of this file (commit d91dc15).

The pump is the one of the previous landing. Its offset without mismatch stays within 7.3, 13.0 and 18.2 ps at tt, ss and ff over vctrl 0.4 to 1.4 V (`benches/blocks/pfd_cp_offset_window.sp`, commit 85dacef), and with mismatch seed 1 at tt it reads -31 to -57 ps.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog and Verilator, which come with the machine like `signoff`, the sky130 PDK under `$PDK_ROOT`, and CMake, g++, Catch2 3 (Debian's `libcatch2-dev`), FFTW and gnuplot from Debian, which `tools/install-packages.sh` installs when they are missing.

On a fresh machine these two commands do all set-up, each installing the Debian packages first:

```
make lock     # builds everything and runs the loop at the typical corner (about 100 minutes of wall time on a machine shared with other simulations)
make test     # builds everything and passes the measurement and logic tests
```

`make lock` prints the loop bench's figures and the rows it judges. It still exits with an error, because the bench gives no `model_error_pct` until the loop model is built (`pll:spec:model_agreement` is pending).

`make signoff` runs `signoff run signoff/pll.toml` whole, and `.ci/run` does what CI does: installs the packages, runs `make test`, runs `signoff run` on each configuration with its wall and CPU time, and prints `signoff/pending`. Two longer runs are make targets outside CI. `make loop-halfstep` runs the settling run alone at a 20 ps step, to check the loop's timing figures against the bench's 40 ps, and `make loop-full` runs the whole loop on transistors. Both write into `build/runs/` and take `CORNER=` (tt by default).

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
