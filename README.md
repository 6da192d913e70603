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

The randomizer sits ahead of the PFD. Its encoder turns the reference edge into a pulse and the divider edge, delayed by Ts, into a second pulse on the same delay line, so both edges cross the same transistors and mismatch cannot give them different delays at any tap. The tap mux picks one of 8 taps and the decoder hands the PFD two rising edges (refr, divr) whose spacing is the phase error at the inputs. The logic (`pll_ctrl`) runs on the reference, turns the randomizer on after a register-set count of consecutive cycles inside the PFD's lock window (64 after reset, 16 after a warm start), and steps a 7-bit LFSR three bits a cycle to choose the tap.

## Status

Every block is a first-cut transistor circuit. The logic is whole: it starts the PLL by itself (bias wait, line trim, band search, Icp calibration, acquisition, lock), and its self-checking bench runs it in the loop model. The VCO has a 70 MHz band step and a lower varactor ladder. The loop locks on transistors at tt, ss and ff, and the loop model agrees with it within 12.6% on the same phase step.

The last `.ci/run`, on a clean clone of e45fa45 with an empty HOME and a read-only copy of the shared documents beside it, took 4567 s and ended in SIGNOFF OPEN with exit status 0 (`signoff/pll.toml` 4491 s of wall time, 32334 s of user and 392 s of system CPU, at most 13.5 GB of the machine's 23.5 GB used). Its install, build and `make test` passed (323 model tests, 157 logic cases, no miss listed). The spec step took 3608 s and the faults 882 s, and both planted faults were caught. Every row with a bench was met but two: `lock_typical`, `lock_corners`, `model_agreement` (11.0 to 12.3%), `power` (19.82 mW at tt), `bandwidth` (2.21 to 2.57 MHz), `peaking` (0.78 to 1.18 dB), `jitter` (0.521 to 1.009 ps rms over the nine samples), `reference_spur` (-66.4 to -105.3 dBc), `randomizer_span` (-0.69 to -2.93%), `logic_bench`, `logic_reset` and the three VCO rows, and the stretch row `spur_rejection` printed 40.5 to 50.9 dB. `supply_jitter` printed 15.2 to 25.9 ps pp against 5, and `static_phase_error` 47.8 to 162.9 ps against 60. The rows still open are those two and the OpenROAD flow's four, all in `signoff/pending`. The run is over the 60 minutes `.ci/run` must stay within on this machine (`ci_wall_time`). The loop bench took 59.3, 57.7 and 77.7 CPU minutes at tt, ss and ff, the vco bench 6.0, 6.3 and 5.9, the model bench without mismatch 21.2, 21.1 and 25.4 and its samples 15.6 to 29.7, so every model run is over its 15.

The runs named by the commits fa10232, 34edff1, 44a980e, a3ef541, db395d4, 3142c60, fa6fc3f and 3731dd5 were made in an earlier history that did not land. The cold-end circuits, the start run and the first-pulse trim that they ran came back as commits 83860e3, 919e8ea and 3a97d54, with the same netlists and benches.

The loop bench uses the specification's two-run form: a settling run with a behavioural oscillator and divider fitted at that corner (every other block on transistors) and a ten-cycle run with every block on transistors, started in lock (`doc/notes/loop-verdict.md`). A start run measures the free-running tank at the fitted point, vctrl moves to where the tank runs at 3.2 GHz, and the logic is locked before the first reference edge. The run has 13 reference edges, and at least 10 of its 11 judged cycles must be randomized (read from the randomizer's own output switch), every one of them inside the 60 ps window, with the pump's charge over them, from tank-period means of vctrl and the zero node, of the sign of their mean error. The settling run is judged on its settled error: a fit of e = e_ss + A·exp(−(t − t0)/τ) over its last 64 cycles with τ the loop's slow closed-loop pole from its measured Icp, Kvco, varactor capacitance and filter R and C, where |e_ss| plus the fit's scatter must lie inside the window and the fit's drift between the first and last 16 judged cycles under 6 ps. Kvco is read at the lock point from the cubic through four settled oscillator points, two on each side of the stored lock vctrl. After the settling run the loop model runs the same step from the same start (see Loop model).

A try whose operating point needs ngspice's transient start is stopped at once and retried, because that start runs the oscillator for a while before time zero: at ss the settling run takes its retry with a 1 Tohm shunt on every node, and at ff the ten-cycle run takes its retry with gmin at 1e-10. The start run takes gmin stepping with gmin at 1e-10 from its first try at every corner and stops once, at the divider's first rising edge (`doc/notes/loop-operating-point.md`, `doc/notes/loop-verdict.md`). Every figure below comes from the clean-clone CI run of e45fa45 (`build/signoff/pll/spec/loop/CORNER/command.log` of such a run).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Codes: band, Icp, line trim | 4, 16, 46 | 5, 20, 84 | 3, 17, 28 | `benches/loop/warm_start.txt` |
| Locked with the randomizer running | yes (1) | yes (1) | yes (1) | both runs |
| Kvco and vctrl at the lock point | 184.9 MHz/V at 1.004 V | 146.6 MHz/V at 1.118 V | 162.1 MHz/V at 0.791 V | oscillator fit, four settled grid points |
| Capacitance on vctrl (oscillator) | 1.21 pF | 0.86 pF | 1.60 pF | same points, at the lock vctrl |
| Icp up and down at the lock point | 160.6, 160.3 uA | 162.4, 161.7 uA | 212.1, 212.3 uA | pump alone, `benches/loop/cp_point.sp` |
| Filter R and whole C, loop τ | 11.02 kΩ, 81.8 pF, 0.767 us | 13.05 kΩ, 91.5 pF, 1.054 us | 9.18 kΩ, 72.4 pF, 0.523 us | filter alone (AC), slow closed-loop pole |
| Settling run: e_ss, tail A, scatter, drift (window ±60 ps) | 27.9, -36.8, 2.65, -1.08 ps | 8.8, -31.5, 2.95, 0.05 ps | -32.1, -32.3, 2.02, -1.53 ps | fit over its last 64 cycles |
| Settling run: randomized cycles, slips, worst raw judged cycle | 64, 0, 13.4 ps | 64, 0, -32.6 ps | 64, 0, -64.1 ps | same run, 40 ps step |
| Model against the settling run: largest difference (row at most 20%) | 12.3% | 12.3% | 11.0% | first 100 cycles, share of the 0.3 ns step |
| Zero crossing, model and settling run | cycle 20, 21 | cycle 23, 22 | cycle 20, 18 | same |
| Undershoot, model and settling run | -34.4, -19.6 ps | -31.2, -39.0 ps | -39.4, -65.2 ps | same |
| rnd_en rises, model and settling run | cycle 32, 30 | cycle 34, 30 | cycle 32, 31 | same |
| Ten-cycle run: free tank, vctrl used | 3198.35 MHz, 1.0125 V | 3198.66 MHz, 1.1272 V | 3198.03 MHz, 0.8037 V | start run, then the run |
| Ten-cycle run: start error, randomized cycles, worst and mean error, charge | 42.7 ps, 10, 44.8, 42.0 ps, +76.9 fC | 46.4 ps, 10, 46.5, 41.0 ps, +76.5 fC | 40.4 ps, 10, 39.4, 27.9 ps, +134.6 fC | ten-cycle run, tank-period means |
| Supply power of the IP, ten-cycle run's last five cycles (row at most 35 mW at tt) | 19.82 mW | 16.96 mW | 22.55 mW | same run |
| CPU of the bench: fit, line, settling, ten-cycle, all | 6.5, 4.1, 24.3, 24.4, 59.3 min | 6.0, 4.0, 22.4, 25.2, 57.7 min | 6.6, 7.2, 30.5, 33.4, 77.7 min | same runs |
| Wall time of the bench | 28.8 min | 31.7 min | 41.5 min | same runs |

The bench is over its 60 CPU minutes at ff (`ci_wall_time`). At ff the grid point at 0.6 V did not settle in either of its tries, so the fit took 0.4, 0.8, 0.9 and 1.0 V (`fit_skipped_points` 1). The settling run's worst raw cycle at ff lies 4 ps outside the window, while its settled error and scatter lie inside it. The ten-cycle run at ff starts 40.4 ps late against the 40 ps aimed at and gives 10 randomized cycles, the least its verdict takes (`loop_ff_ten_cycle_margin`).

The model's largest difference falls at cycle 8 at tt and ss, where the settling run acts on its first edge pair about one cycle later than the model does, and at cycle 96 at ff, where the settling run heads for its settled offset (−32.1 ps) while the model, which has no tap skew and no pump offset of its own there, settles near zero.

Everything here is schematic, meaning the hand-written netlists with junction areas and estimated wire loads. Nothing is drawn or extracted yet. The band and vctrl of each corner come from settled oscillator points of this landing's VCO, and the Icp code is tt's design code 20 at 148.3 MHz/V scaled by the corner's Kvco at its lock point and by 1.8 V over the corner's supply, because Icp·R follows the supply alone (`benches/loop/warm_start.txt`). The ten-cycle run starts div32 at a defined point of its count by `.ic`, because div32 has no reset (`doc/notes/loop-transistor-reference.md`). With this VCO the settled error at tt is +31.4 ps, against −5.8 ps with the previous VCO (CI run of 4adf68c), and no half-step run has been made on it (`halfstep_checks`).

![Lock transient at tt](doc/plots/lock-transient-tt.png)

The plot shows the settling run at tt of the clean-clone CI run of e45fa45 cycle by cycle: the phase error from its 0.31 ns start, the logic's rnd_en rising at 0.30 us (the decoders take over two cycles later) and the phase error creeping from about −19 ps to about +12 ps toward its fitted +27.9 ps. `doc/plots/plot.sh` made it from the run's `settle.raw`.

The whole loop on transistors from the settling run's start is the make target `loop-full`. It takes hours of CPU, so CI does not run it, and no run of it has finished.

## VCO

The oscillator's eight bands step by about 70 MHz at tt (a 170 fF MIM pair a band unit), and four AC-coupled varactor sections on a ladder from 0.60 to 1.50 V at 1.8 V spread the varactor's C-V step over the control window. The `vco` bench of sign-off measures each corner on transistors with the divider, buffer and spine as load and vctrl on the filter's own cell: settled points at band 0 at 0.4 V, band 7 at 1.4 V and the corner's stored band at 0.9 V set the range, and a drive run at the stored band's swing gives the tank's large-signal capacitance, from which a tank model pinned to the three points draws every band (`doc/notes/vco-corners.md`). The same bench steps a drive of the divider, buffer and spine from 0.5 V of differential peak down in 25 mV steps and reads the least tank swing that each follows, and the buffer's own supply power at the three settled points. The clean-clone CI run of e45fa45 gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest and highest output frequency (GHz) | 2.866, 3.527 | 2.766, 3.406 | 2.970, 3.631 |
| Least overlap of adjacent bands | 131% | 67% | 178% |
| Local slope against the 0.6 to 1.2 V chord | 0.83 to 1.21 | 0.27 to 1.14 | 0.80 to 1.36 |
| Highest varactor gate, highest voltage across a tank device (V) | 1.849, 1.849 | 1.801, 1.801 | 1.874, 1.896 |
| Capacitance on vctrl at the stored band, 0.9 V (pF) | 1.29 | 1.05 | 1.52 |
| Tank swing, differential peak, band 0 to band 7 (V) | 0.55 to 0.92 | 0.47 to 0.90 | 0.59 to 0.90 |
| Divider and buffer need, differential peak (V) | 0.1, 0.1 (the least step) | 0.1, 0.25 | 0.1, 0.1 |
| Buffer need over the least swing (at most 0.8) | 0.18 | 0.53 | 0.17 |
| Buffer supply power, band 0, stored band, band 7 (mW) | 9.36, 9.99, 10.54 | 7.47, 7.80, 7.80 | 11.36, 12.05, 13.12 |
| Bench CPU (s) | 359 | 381 | 354 |

The slope misses its 10% at every corner, worst at ss near 1.4 V, because the top tap was lowered to keep the gates under 1.95 V (`vco_slope_ratio`). Each side of the clock buffer and of div32 has three AC-coupled, self-biased low-Vt inverters, and div32's first TSPC stage has low-Vt NMOS devices, because at -40 °C and 1.71 V the standard devices' thresholds come within about 0.1 V of the supply (`doc/notes/div32-clkbuf-cold.md`). The buffer draws 9.99 and 12.05 mW at the stored band at tt and ff, at and over its 10 mW share (`clkbuf_power`), against 9.22 and 10.83 mW before the change (CI run of 74a7b27). The bench took 359, 381 and 354 CPU s at tt, ss and ff in the clean-clone CI run of e45fa45, over its 6 CPU minutes at ss (`model_bench_cpu`). `make crossings` runs the oscillator chain at the twelve crossings of tt, ss and ff with 1.71 and 1.89 V and -40 and 105 °C and prints the divider's count and the spine's swing (`crossing_runs`). The tuning curves are in `doc/plots/vco-tuning.png`, drawn by `tools/plot-vco-tuning.sh`.

## Logic

`rtl/pll_ctrl.sv` starts the PLL by itself. After reset it waits 256 reference cycles for the bias, then trims the line with `trim_mode` high: from code 64 it moves one code every 16 cycles toward the majority answer of the bang-bang sampler and stops where the answer turns over, or sets `trim_fail` at code 0 or 127. Band search forces vctrl to 0.9 V and runs a binary search over the band code, counting divider cycles against 256 reference cycles with a Gray counter in the divider's clock domain, and then counts both bands around the target over 1024 cycles and keeps the nearer. Icp calibration counts 4096 cycles with vctrl forced to 0.6 V and to 1.2 V and sets the code to round(2304/D) from the counts it takes, where D is the count difference. The pump's force path, minimum pass gates from its ladder, pulls the 72 to 92 pF filter with a time constant of microseconds, so the forced vctrl has not settled when the 16-cycle wait before each count ends: D is short, the code comes out high and Icp·Kvco lies above 200 µA × 150 MHz/V. No run here has measured by how much; the loop model forces vctrl at once. Acquisition runs in bypass until the window flag has held for the lock count, and in lock the randomizer runs, the line trim keeps tracking (one code for every net 16 answers of the sampler) and 4 misses in 16 cycles return to acquisition. No lock within 8192 cycles of acquisition starts band search again, and the third return sets `band_fail`. On its `early` input, two reference edges after it rises, `pll_ctrl` drops `rnd_en` and holds it low until the next lock, but no block drives that input: the randomizer has no early-divider guard and the top level no `early` port (`early_divider_guard`). With the divider 250 to 300 ps or more ahead, the two pulses of a pair merge on the line's later taps, the set's window end sends divr about 1.2 ns after refr, and the pair pumps up where a down correction is due (`make lead-sweep`, `doc/notes/early-divider.md`).

| addr | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | status | read | | lock (0), rnd_en (1), state (5:2), band_fail (6), trim_fail (7) |
| 1 | lock_count | read, write | 64 | in-window cycles to lock, 16 after a warm start |
| 2 | control | read, write | 0000 0110 | warm_start (0), rnd_allow (1), track_en (2), band, icp and trim overrides (3 to 5), restart (6, write 1) |
| 3 | codes | read, write | icp 20, band 4 | override values on write, codes in use on read |
| 4 | trim | read, write | 64 | override line code on write, code in use on read |
| 5 | seed | read, write | 5b hex | LFSR seed, loaded on every entry to lock |
| 6 | events | read, write 1 to clear | 0 | lost seen (0), early seen (1), lock lost (2), band restarts (4:3) |
| 7 | lost_count | read, any write clears | 0 | lost pulses, saturating at 255 |

The `warm_start` pin sends the controller from reset straight into acquisition with the override codes and a lock count of 16, which the transistor loop bench uses. The `warm_start` bit does the same at the end of a bias wait, after a restart. Note that the override registers hold their reset values (band 4, Icp 20, line 64) when the pin acts, so a pin warm start on the chip acquires on those codes unless they are written over the port afterwards (`logic_warm_start_codes`). The testbenches in `tb/` (157 cases under `make test`) close the calibration loops around a behavioural VCO, divider and line: Kvco from 100 to 220 MHz/V with the counters started at 8 phases of the divider, band targets swept across a band step in 5 MHz steps, samplers that turn over anywhere or never, and every register.

Sign-off runs bench `logic` (`tb/logic-bench.sh`): the Icarus reset test (`reset_unknowns`) and the self-checking bench `pllmodel-logic`, which runs the Verilated logic in the loop model and prints `failures`. Its 23 cases are a start from reset on the vco bench's tuning tables of tt, ss and ff, a target swept across a band step in 5 MHz steps on the tt table (vctrl at lock inside 0.45 to 1.35 V every time) and one that no band reaches (`band_fail`), Kvco from 100 to 220 MHz/V in 10 MHz/V steps with the reference phase moved over 8 values before the count (Icp·Kvco within 6% of its target, with vctrl forced at once as the model forces it), a line that never reaches the period (`trim_fail`), bands 20% fast and bands that do not tune (`band_fail`), loss of lock with recovery, and lost randomizer pulses. Every check reads the logic through its outputs and register port. A failing case stays in the bench and is listed in `tb/logic-misses`; none is listed today. The loop decks still take the band, Icp and trim codes from `benches/loop/warm_start.txt` rather than from the logic (`loop_codes_from_logic`).

## Loop model

The loop model (`model/loop/`, note in `model/loop/README.md`) runs the PLL one event at a time around the logic itself, `rtl/pll_ctrl.sv` built by Verilator. The VCO's phase follows the tuning table of the band in use, the divider fires every 32 cycles, the randomizer delays both edges of a cycle by its tap's share of the measured span, the tri-state PFD drives the pump's up and down currents with their measured mismatch, and the filter's R, Cz and Cp are solved in closed form between events. The logic sees the model's divider, window and sampler, so it goes through bias wait, line trim, band search, Icp calibration and acquisition in the same order and with the same counts as on the chip. A linear view of the same parameters gives the closed loop's bandwidth, peaking and noise bandwidth. `build/bin/pllmodel FILE` runs both on a parameter file of the user's own (`tests/cases/model/nominal.txt` holds the plan's loop, 2.58 MHz and 0.91 dB).

Sign-off runs bench `model` (`pllchar model`) at tt, ss and ff. It measures what the model takes on the schematic circuits at its corner: the tuning table of every band from settled oscillator points and the drive run (as the `vco` bench does), the capacitance on vctrl, the pump's current per code and its up-to-down ratio at 0.6, 0.9 and 1.2 V, the filter's R and C, and the line's span at the stored trim code and either side of it. Then the logic's own start-up in the model chooses the codes at 97.5, 100 and 102.5 MHz, and the linear view at each lock gives bandwidth and peaking. The bench prints the worst of the three. The model forces vctrl at once for the Icp calibration's counts, so its Icp codes leave out the forced vctrl's settling, which on the circuit makes the count difference short and the code high (see Logic). The clean-clone CI run of e45fa45 gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| Codes chosen at 3.12 GHz: band, Icp, trim | 3, 18, 43 | 4, 20, 79 | 1, 19, 26 |
| Codes chosen at 3.2 GHz | 4, 18, 46 | 5, 19, 88 | 3, 17, 28 |
| Codes chosen at 3.28 GHz | 5, 17, 50 | 6, 18, 96 | 4, 17, 30 |
| Kvco at lock, 3.12 / 3.2 / 3.28 GHz (MHz/V) | 162.5, 186.7, 199.8 | 135.3, 146.3, 175.1 | 159.2, 168.6, 172.2 |
| Icp at lock, 3.12 / 3.2 / 3.28 GHz (uA) | 180.5, 180.5, 170.4 | 162.3, 154.2, 146.1 | 236.8, 211.9, 211.9 |
| Bandwidth, least and greatest (row 1.5 to 4 MHz) | 2.53, 2.95 MHz | 2.21, 2.59 MHz | 2.57, 2.74 MHz |
| Peaking, greatest (row at most 1.5 dB) | 0.92 dB | 0.78 dB | 1.18 dB |
| Spur rejection, randomization on against off (stretch row 15 dB) | 50.9 dB | 40.5 dB | 44.8 dB |
| Bench CPU, the whole run without mismatch | 21.2 min | 21.1 min | 25.4 min |

The spur figures come from the model's per-cycle pump charge with the schematic pump's measured mismatch and no tap skew, so they are optimistic. The model keeps one net charge a cycle and not the shape of a mismatched pump's pulses, which is why the absolute spur levels (about -180 dBc at tt) mean nothing, while the rejection, a ratio set by where the taps fall, does. The bench's line runs at ff go through ngspice's transient operating point, and with the supply benches below it takes 19 to 28 CPU minutes a corner, over its 8 (`model_bench_cpu`).

The loop bench compares the model with its settling run on the same 0.3 ns step. The model starts from the settling run's codes, vctrl and first edges, with the fitted oscillator, the pump currents and the filter that the bench measured and the line span at its step, and the largest difference of the per-cycle phase error over the first 100 cycles is `model_error_pct` (row at most 20%).

## Jitter and supply

ngspice has no periodic noise analysis and its devices are silent in transient, so both figures are estimates from simulated device noise and sensitivities, and the bench prints them as such.

The integrated jitter is judged at tt, ss and ff with three mismatch seeds each, and each such sample of the `model` bench measures the jitter estimate alone (`doc/notes/jitter-estimate.md`). The oscillator's phase noise comes from its impulse sensitivity, read from charge kicks over one cycle of a settled transient, and `.noise` of its devices at eight points of the cycle. The pump, the filter resistor, the reference and divider paths, the line between a pair's two pulses and the clock buffer come from `.noise` at their bias points, and the tap skews from the sample's own run of the phase bench's measurement (16 skews, 20 ps step). The loop's linear view at the stored codes carries each source to the output, and the bench integrates it from 10 kHz to 50 MHz. Figures in ps rms (clean-clone CI run of e45fa45, seeds 1 to 3 at each corner):

| Source | tt | ss | ff |
|---|---|---|---|
| VCO | 0.32 to 0.38 | 0.13 to 0.16 | 0.41 to 0.53 |
| pump | 0.22 to 0.23 | 0.26 | 0.17 to 0.18 |
| filter resistor | 0.14 | 0.13 to 0.14 | 0.10 |
| reference path, divider path | 0.07 each | 0.10 each | 0.06 each |
| div32 | 0.03 | 0.03 to 0.04 | 0.03 |
| line between the pulses | 0.22 to 0.24 | 0.22 to 0.25 | 0.21 to 0.24 |
| clock buffer | 0.01 | 0.02 to 0.05 | 0.01 to 0.05 |
| tap skew, spread about each set's mean | 0.25 to 0.50 | 0.27 to 0.92 | 0.34 to 0.55 |
| the sets' offset, a line at fr/2 | 0.00 to 0.16 | 0.00 to 0.19 | 0.00 to 0.15 |
| **sum (row at most 1.5 ps)** | **0.58, 0.69, 0.67** | **0.52, 1.01, 0.72** | **0.71, 0.64, 0.80** |
| VCO L at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -74 to -75, -109 to -111, -140 to -141 | -83 to -86, -116 to -118, -139 to -140 | -71 to -73, -106 to -107, -140 to -142 |
| Bench CPU a sample | 15.6 to 17.9 min | 17.1 to 20.1 min | 20.7 to 29.7 min |

The clock buffer's term comes from its five-stage path timed in the block-noise run (`clkbuf_noise_term`).

Close in, the VCO's noise is the flicker of the bias cell's NMOS mirror (`xbias.xmn1`, `xmn3`, `xmn2`, 90% of L at 100 kHz at tt), which the tail copies about 340 times and the common node's mean sensitivity upconverts; at 10 MHz the cross-coupled pair leads. Under mismatch the two ping-pong sets differ by up to 67 ps (ff, seed 3), but that offset alternates every cycle and reaches the output only through |H(fr/2)|, so what the PRBS turns into noise is the spread about each set's own mean.

The plot shows the output phase noise by source of the tt sample with seed 1 in the clean-clone CI run of e45fa45, drawn by `make phase-noise-plot` from the table the bench writes (`phase_noise.txt` in its run folder).

![Output phase noise by source at tt, seed 1](doc/plots/phase-noise-tt.png)

The supply-induced jitter (row at most 5 ps pp for 20 mV pp, 10 to 100 MHz) misses by a wide margin (`doc/notes/supply-jitter.md`). The pushing decks ripple each block's own supply, and the loop model then sweeps the ripple over 10 to 100 MHz and at fr less the loop's peak frequency with the 97.5 and 102.5 MHz references (clean-clone CI run of e45fa45, no mismatch):

| Figure | tt | ss | ff |
|---|---|---|---|
| VCO pushing at 10 MHz (plan at most 10 MHz/V) | 13.5 MHz/V | 9.6 MHz/V | 10.9 MHz/V |
| Clock buffer and spine | -0.136 ps/mV | -0.158 ps/mV | -0.102 ps/mV |
| Divider path, reference path | -1.92, -1.41 ps/mV | -2.57, -1.84 ps/mV | -1.37, -1.02 ps/mV |
| Reference less divider | 0.51 ps/mV | 0.73 ps/mV | 0.35 ps/mV |
| Randomizer at the PFD, 10 / 99 MHz, worst of taps 3 and 7 (rule 0.6 ps pp) | 1.43 / 7.30 ps pp | 0.89 / 6.45 ps pp | 1.54 / 4.73 ps pp |
| Supply jitter at 10, 50 and 99 MHz | 4.2, 3.2, 21.7 ps pp | 4.3, 3.6, 24.7 ps pp | 3.0, 2.3, 14.7 ps pp |
| Bench CPU: pushing decks, ripple deck, the whole run | 6.0, 6.7, 21.2 min | 5.9, 7.0, 21.1 min | 6.1, 7.3, 25.4 min |
| Worst (row at most 5 ps pp) | 22.0 ps pp at 96.97 MHz, 97.5 MHz reference | 25.9 ps pp at 97.08 MHz, 97.5 MHz reference | 15.2 ps pp at 96.86 MHz, 97.5 MHz reference |

Against the circuits before the cold-end change of div32 and clkbuf (CI run of 74a7b27: 23.9, 27.0 and 16.8 ps pp) the worst fell by 1.1 to 1.9 ps pp.

The reference and divider paths both alias into the loop band, and their difference, not the buffer, sets the figure near fr. The divider path is about 1.4 times as sensitive as the reference path at every corner, so a longer reference path can balance them: in a bench study two more slow inverters on the reference path removed about 70% of the difference, and an RC filter of 10 ohm and 800 pF on the randomizer's supply took its residual to 0.66 ps pp, leaving 7.66 ps pp at ss on the plan's loop. Neither is in the product yet, and the local regulator of the plan's fallback is not built.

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

### Rows under mismatch

Every row judged under mismatch is a figure of the `model` bench, whose sample at each corner and seed runs its decks once, so the skews, the pair charges and the jitter's tap terms come from one run of the randomizer. A sample runs:

- one tap-skew run (`benches/phase/tap_skew.sp`: randomizer, PFD, pump and filter, both ping-pong sets at all eight taps at the corner's stored trim code, 16 cycles at a 20 ps step, `doc/notes/tap-skew-sample-run.md`), which give each pair's skew and, from the filter's node voltages and its measured capacitances, each pair's net charge and its line at fr (`doc/notes/sample-spur.md`);
- the PFD-and-pump offset at the vctrl where the sample's own oscillator puts 3.12, 3.2 and 3.28 GHz in the stored band, clamped to 0.4 to 1.4 V, as the zero of the pump's charge between refr-divr spacings (`benches/phase/pump_offset.sp`, `doc/notes/pump-offset.md`);
- the line trim as the logic makes it, from the stored code, one static run a code at a 10 ps step, read on the line's first pulse, with the sample's own sampler deciding every step, the stored code started from the tap-skew run's operating point (`benches/loop/line_trim.sp`, `doc/notes/line-trim.md`);
- the jitter estimate's runs (see Jitter and supply).

`phase_error_ps` is the largest |pump offset + tap skew| over the 16 pairs and the three lock points, before trim. `spur_dbc` is 20·log(Icp(fr)·|Zlp(fr)|·Kvco/2fr) with Icp(fr) composed from the pairs over two periods of the 127-cycle PRBS at the span after trim, once the loop's common shift has nulled the mean charge, and `spur_off_dbc` the same with every cycle on tap 0. A direct 48-cycle PRBS run of the tt sample with seed 1 (`make spur-check`, development run at 20 ps) gave 77.6 nA at fr against 66.8 nA composed over the same cycles, +1.30 dB, inside the 2 dB asked of the composition. The clean-clone CI run of e45fa45 gave:

| Sample | Span after trim | Pump offset at 3.12, 3.2, 3.28 GHz (ps) | Worst tap skew (ps) | Set means A, B (ps) | Spread about set means (ps rms) | Static phase error (ps, row 60) | Spur on, off (dBc, row -42) | Jitter (ps rms, row 1.5) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1 | -1.21% (code 47) | -8.1, -19.3, +1.8 | -28.4 | -27.4, -9.4 | 0.99 | **47.8** | -99.7, -81.7 | 0.584 | 17.9 |
| tt 2 | -1.95% (code 55) | -52.4, -52.2, -35.7 | -45.4 | -42.8, -43.2 | 1.99 | **97.9** | -94.2, -88.4 | 0.691 | 17.0 |
| tt 3 | -2.35% (code 46) | -2.8, -12.0, +2.2 | -108.0 | -104.7, -23.5 | 1.64 | **119.9** | -100.4, -71.4 | 0.674 | 15.6 |
| ss 1 | -2.93% (code 94) | -12.9, -8.5, +2.8 | -45.4 | -43.4, -10.6 | 1.07 | **58.3** | -94.0, -75.6 | 0.521 | 19.9 |
| ss 2 | -2.87% (code 99) | -68.4, -40.7, -41.2 | -89.3 | -80.7, -83.0 | 3.92 | **157.7** | -88.9, -78.9 | 1.009 | 20.1 |
| ss 3 | -2.69% (code 92) | -2.7, +4.6, +9.8 | -160.2 | -156.4, -40.3 | 2.38 | **162.9** | -89.0, -69.0 | 0.722 | 17.1 |
| ff 1 | -1.48% (code 28) | -29.7, +10.0, -5.1 | -20.5 | -18.0, -8.0 | 1.40 | **50.2** | -95.7, -84.9 | 0.707 | 20.7 |
| ff 2 | -0.69% (code 34) | -78.9, -16.2, -34.1 | -20.5 | -18.4, -18.0 | 1.47 | **99.4** | -66.4, -57.2 | 0.636 | 21.4 |
| ff 3 | -2.21% (code 26) | -11.4, +11.0, -3.7 | -81.0 | -78.5, -10.7 | 2.25 | **92.5** | -105.3, -88.7 | 0.796 | 29.7 |

The span after trim, the spur and the jitter meet their rows at all nine samples. The static phase error misses at six of nine, because the two ping-pong sets differ by up to 116 ps under mismatch and the pump's offset adds with the same sign; its repairs are not yet tried. tt seed 2 now prints its span, because the trim's stored code starts from the tap-skew run's operating point, where the trim deck's own starts left the line's bias dead (`doc/notes/line-trim.md`). A sample measures its 16 pairs in one tap-skew run of 16 cycles (`doc/notes/tap-skew-sample-run.md`). At ff seed 2 the first measured pair carries 115 fC against about 10 fC for most, so that sample's spur depends on the cycle order (`spur_after_trim`). Every one of the nine samples took more than the 15 CPU minutes a sample may take (`model_bench_cpu`).

`make lead-sweep` runs the randomizer, PFD, pump and filter with the divider 0 to 500 ps ahead at tt, ss and ff and fails on every randomized pair of the wrong sign. Without mismatch it found 62, 68 and 62 of 160 such pairs, from leads of 300, 250 and 300 ps (development run of 8274e27, `doc/notes/early-divider.md`). Four attempts at the guard are recorded in that note. The last one left no pair of the wrong sign at any corner, but in its CI run (4b1a6c3) the model bench gave no value at four of its runs at ss and ff (three operating-point or start-up failures and one tap decoded out of order), so it was reverted.

The old `line`, `phase` and `spur` benches stay make targets for study (`make line`, `phase`, `spur` with `CORNER=` and `SEED=`), and are not part of sign-off.

The `line`, `phase` and `spur` benches of `pllchar` were rebuilt for the rebuilt randomizer (`doc/notes/randomizer-signoff-benches.md`) and ran in sign-off once, in the CI run of commit de89225, at tt, ss and ff with three mismatch seeds each. That run failed: with them, sign-off ran up to 15 ngspice runs of about 2 GB at once on a 23 GB machine, the kernel's log shows its out-of-memory killer stopping two of them, and the loop's transistor start run at ff failed with an empty log, so `lock_corners` failed there. The three benches are make targets again (`make line`, `phase`, `spur` with `CORNER=` and `SEED=`, and `make randomizer-rows` for all 27 runs), and their rows stay in `signoff/pending`. Every ngspice run of `pllchar` now waits for one of a machine-wide set of slots (see Set-up and use), so memory no longer keeps them out, but each still takes more than its 6 CPU minutes (`randomizer_benches_cpu`). Their figures from that run:

| Figure, seeds 1 to 3 | tt | ss | ff |
|---|---|---|---|
| `spur_dbc` (row at most -42 dBc) | -95.8, -91.6, -95.4 | -99.2, -88.8, -87.6 | -84.2, -94.8, -100.2 |
| `error_ps` (row at most 60 ps) | 73.2, 145.5, 127.6 | 106.3, 224.1, 196.7 | 50.0, 93.9, 98.8 |
| Tap-skew spread over 16 pairs of tap and set, ps rms | 9.3, 8.6, 41.2 | 16.5, 14.9, 58.2 | 5.3, 5.6, 34.8 |
| `span_error_pct` (row ±5%) | -2.77, -2.95, -4.19 | -3.28, -3.20, no figure (bias in its slow state) | no figure, no figure (no convergence), -1.86 |
| CPU a run: line, phase, spur | 10.1 to 10.9, 20.2 to 20.5, 11.5 to 12.1 min | 9.1 to 9.5, 19.0 to 19.4, 10.6 to 11.2 min | 26.0, 24.2 to 25.0, 13.1 to 13.4 min |

The spur stays far below its row with randomization on. The static phase error misses its row at eight of nine samples, because under mismatch the two ping-pong sets differ by tens of ps and the pump's offset adds to the worst tap. All three benches cost more than their 6 CPU minutes a run.

The pump is the one of the previous landing. Its offset without mismatch stays within 7.3, 13.0 and 18.2 ps at tt, ss and ff over vctrl 0.4 to 1.4 V (`benches/blocks/pfd_cp_offset_window.sp`, commit 85dacef), and with mismatch seed 1 at tt it reads -31 to -57 ps.

## Set-up and use

The project needs `signoff`, the sign-off command installed on every machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The other tools are ngspice 45, Icarus Verilog and Verilator, which come with the machine like `signoff`, the sky130 PDK under `$PDK_ROOT`, and CMake, g++, Catch2 3 (Debian's `libcatch2-dev`), FFTW and gnuplot from Debian, which `tools/install-packages.sh` installs when they are missing.

On a fresh machine these two commands do all set-up, each installing the Debian packages first:

```
make lock     # builds everything and runs the loop at the typical corner (the loop bench took 28.8 minutes of wall time at tt in the clean-clone CI run of e45fa45)
make test     # builds everything and passes the measurement and logic tests
```

`make lock` prints the loop bench's figures and the rows it judges at tt (`lock_typical`, `lock_corners`, `model_agreement` and `power`).

`make signoff` runs `signoff run signoff/pll.toml` whole, and `.ci/run` does what CI does: installs the packages, runs `make test`, runs `signoff run` on each configuration with its wall and CPU time and the machine's peak used memory, and prints `signoff/pending`.

ngspice takes about 1 MB for every kit transistor instance, so a deck holding the randomizer takes about 2 GB. Every ngspice run that `pllchar` starts therefore holds one of a machine-wide set of slots, a `flock` on a file in `/tmp/kosi-strobe-ngspice-slots` (or `$KOSI_STROBE_NGSPICE_SLOTS`), and waits until one is free. There are as many slots as the machine's memory holds at 2.5 GiB a run, and no more than its cores, so on this 8-core, 23.5 GB machine eight runs share it whichever benches start them.

Two longer runs are make targets outside CI. `make loop-halfstep` runs the settling run alone at a 20 ps step, to check the loop's timing figures against the bench's 40 ps, and `make loop-full` runs the whole loop on transistors. Both write into `build/runs/` and take `CORNER=` (tt by default). For bring-up, `benches/run.sh loop CORNER FOLDER --transistor-only` runs the loop bench's ten-cycle transistor run (twelve reference periods) without the settling and line runs, and prints no locked figure.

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
| `model/` | `pllchar` (measurement code and the vco, model and loop benches), the loop model in `model/loop/` (`pllmodel`, `pllmodel-logic`) and their tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tools/` | the package installer that `make` and `.ci/run` share |
| `doc/` | the review table, the bring-up record, one note for each design failure, and the plots with their generator |
