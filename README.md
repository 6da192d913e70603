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

The randomizer's pair budget is the weak point. At 100 MHz the tap-7 pair of one cycle only just clears the decoder reset of the next, so the settling run needs a 20 ps maximum step: at 40 ps the line runs 2.6% slow and the loop slips (`doc/notes/randomizer-loop-slip.md`). That step makes the `loop` bench take 89 to 120 CPU minutes at tt (a development run outside signoff and `make lock`, both on a machine shared with other simulations), over the 45 a corner that the three corners can afford, and close to CI's two hours: a whole CI run of 392c879 timed out in that bench (`doc/notes/loop-settling-cpu.md`). Both stay on the pending list until the randomizer is rebuilt with a pair budget of most of a period.

The figures below come from the `loop` bench at tt as `make lock` ran it on a clean clone of commit 656a223 (`signoff sim signoff/pll.toml loop --corner tt`, the bench that `signoff run` runs in CI). The bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and ten reference cycles with every block on transistors, started near lock.

| Figure (tt) | Value | Source and run |
|---|---|---|
| Locked with the randomizer running | yes (1) | schematic, both runs |
| Settling run: start error, lock time | 306.2 ps (divider late), 0.161 us | schematic with behavioural oscillator and divider, settling run at a 20 ps step |
| Settling run: randomizer on, randomized cycles, slips | 0.781 us, 136, 0 | same run |
| Settling run: residual and worst of the last 64 cycles | -20.6 ps, -22.5 ps (limit ±60 ps) | same run |
| Settling run at half the step | locked, residual -17.7 ps and worst -19.8 ps against -18.9 and -20.2 ps at 20 ps | schematic, settling runs at 10 ps and 20 ps by `benches/loop/run.sh` to a fixed 2.3 us, outside signoff and so without its ngspice settings (no `ngbehavior=hsa`) |
| Transistor run: divider count | 32 in each of 10 cycles | schematic, ten-cycle run |
| Transistor run: correction | divider 212.7 ps late on average, up held 207 ps a cycle longer than dn, vctrl up 60.5 mV | schematic, ten-cycle run |
| Supply power of the IP | 16.37 mW (limit 35 mW) | schematic, ten-cycle run, last five cycles |
| Kvco at the lock point | 155.0 MHz/V at vctrl 0.656 V, band 4 | schematic, oscillator fit of the `loop` bench (14 ns runs from start-up, divider, buffer and spine as load) |
| Capacitance on vctrl | 1.13 pF | schematic, same fit, AC at 2 MHz |
| Icp at the lock point, code 20 | 195.4 uA up, 195.8 uA down | schematic, pump alone at the fit's lock point, `benches/loop/cp_point.sp` in the `loop` bench |
| CPU time of the `loop` bench | 120.4 min, of which 90.7 min in the settling run | `make lock` above, on a machine shared with other runs |

"Schematic" means the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet. The fitted oscillator starts with its varactor gates at their ladder taps, so the lock point of the fit (0.656 V) is lower than the settled tuning table of `benches/blocks/vco_tune.sp` (3.2 GHz at 0.882 V in band 4), and the ten-cycle run starts about 108 ps off instead of in lock.

The whole loop on transistors from the settling run's start is the make target `loop-full`. It takes hours of CPU, so CI does not run it. A run at tt was started during this work and had not finished when this was written, so no figure from it is given.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog and Verilator, which come with the machine like `signoff`, the sky130 PDK under `$PDK_ROOT`, and CMake, g++, Catch2 3 (Debian's `libcatch2-dev`), FFTW and gnuplot from Debian, which `tools/install-packages.sh` installs when they are missing.

On a fresh machine these two commands do all set-up, each installing the Debian packages first:

```
make lock     # builds everything and runs the loop at the typical corner (about 92 minutes on a machine shared with three other simulations minutes)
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
| `benches/loop/` | the decks that `pllchar loop` fills and runs, `run.sh` that runs the bench outside signoff, and the stored warm-start codes |
| `benches/behavioural/` | the fitted oscillator and divider of the settling run, and the behavioural PFD and pump used to close the loop first |
| `model/` | `pllchar` (measurement code and loop bench) and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the package installer that `make` and `.ci/run` share |
| `doc/` | the review table, the bring-up record and one note for each design failure |
