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

This is the first landing: every block is a first-cut transistor circuit, and the loop locks at the typical corner with the randomizer running. Everything else of the specification is open and stands in `signoff/pending`, which CI prints.

| Figure (tt) | Value | Source | Run |
|---|---|---|---|
| Loop locked with the randomizer running | RESULT_LOCKED | schematic | `loop` bench, settling run and ten-cycle transistor run |
| Lock time (phase error within 60 ps from then on) | RESULT_LOCK_TIME | schematic, behavioural oscillator and divider | `loop` settling run |
| Residual phase error, mean of the last 64 cycles | RESULT_RESIDUAL | schematic, behavioural oscillator and divider | `loop` settling run |
| Randomized cycles | RESULT_RANDOMIZED | schematic, behavioural oscillator and divider | `loop` settling run |
| Divider count and correction sign on transistors | RESULT_COUNT | schematic | `loop` ten-cycle transistor run |
| Supply power of the IP | RESULT_POWER | schematic | `loop` ten-cycle transistor run |
| Kvco at the lock point | RESULT_KVCO | schematic | `loop` oscillator fit |
| Icp at code 20, vctrl 0.9 V | 199.2 µA up, 199.0 µA down | schematic | `benches/blocks/cp_current.sp` |
| CPU time of the loop bench | RESULT_CPU | | `loop` bench |

"Schematic" means the hand-written netlists with junction areas and estimated wire loads; nothing is drawn or extracted yet. The `loop` bench uses the specification's two-run form because the whole loop on transistors would take well over 30 minutes: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and ten reference cycles with every block on transistors, started near lock. The full transistor run is not a make target yet.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog, Verilator, CMake, g++ and Catch2 3 (Debian's `libcatch2-dev`), and the sky130 PDK under `$PDK_ROOT`.

On a fresh machine these two commands do all set-up:

```
make lock     # builds everything and runs the loop at the typical corner (about 40 minutes)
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
