# Loop model

The loop model runs the PLL one event at a time: reference edges, the randomizer's delayed edges, divider edges and the PFD's reset. Between two events the pump's current is constant, so the charge on Cp and Cz follows its closed-form solution and no time step is involved. The VCO's phase is the integral of the band's tuning curve over vctrl on Cp, and a divider edge falls where that phase has gained another 32 cycles. The logic is `rtl/pll_ctrl.sv` itself, built by Verilator and clocked by the model's reference and divider edges, so the model goes through the same bias wait, line trim, band search, Icp calibration and acquisition as the chip.

A linear view works from the same parameters. It gives the closed loop's bandwidth, peaking and noise bandwidth and the step response that the event model is checked against.

## Parameter file

A parameter file holds one `name = value` line per parameter in SI units, and `#` starts a comment. `fr`, `N`, `n`, `R`, `Cz`, `Cp`, `kvco`, `span`, `skews` and one of `icp` and `icp_per_code` must be given. An unknown or repeated name, a value that is not a number and a count of skews other than `n` make the reader fail. `tests/cases/model/nominal.txt` holds the nominal loop.

| Name | Unit | Default | Meaning |
|---|---|---|---|
| `fr`, `N`, `n` | Hz, –, – | 100e6, 32, 8 | reference, division ratio, tap positions a period |
| `icp`, `icp_per_code` | A | 200e-6, 10e-6 | up current of the linear view and of fixed runs, and per code for the logic; either follows from the other at code 20 |
| `down_over_up` | – | 1 | pump's down current over its up current |
| `offset_current` | A | 0 | steady current into vctrl (positive raises vctrl) |
| `R`, `Cz`, `Cp` | Ω, F | 11e3, 80e-12, 3.2e-12 | filter, with the varactors counted in Cp |
| `kvco`, `lock_vctrl` | Hz/V, V | 150e6, 0.9 | the oscillator without a tuning table runs at N·fr at `lock_vctrl` |
| `span`, `span_code`, `span_per_code` | s, –, s | 10e-9, 64, -75e-12 | line span at one trim code and its change per code |
| `skews` | s | 0 (n values) | divider edge's delay against the reference edge's, per tap |
| `odd_offset`, `even_offset` | s | 0 | the same for the ping-pong set of odd and of even cycles |
| `reset_delay`, `window` | s | 100e-12, 60e-12 | PFD reset delay and half width of its lock window |
| `sampling_delay`, `randomizer_delay` | s | 5e-9, 4.4e-9 | delays of the linear view |
| `vdd` | V | 1.8 | vctrl is held between 0 and vdd |

## Event model

Each reference cycle the randomizer delays the reference edge by tap × span / n when `rnd_en` is high. The divider edge nearest that reference edge takes the same tap, plus the tap's skew and the offset of the cycle's set. In bypass neither edge is delayed. The tri-state PFD sets up on the delayed reference edge and down on the delayed divider edge, and clears both after the reset delay. `win` is high when the last pair of PFD edges lay within the window, and `bb` is high when the span at the logic's trim code is longer than a reference period. `lost` and `early` stay low unless a run pulses them in chosen cycles.

While `force_level` is non-zero, vctrl sits on both capacitors at 0.6, 0.9 or 1.2 V. While `trim_mode` is high the line passes no pair, and we keep the pump idle, because band search forces vctrl straight afterwards.

A run records every reference cycle:

| Field | Contents |
|---|---|
| `time` | reference edge, from the first at 0 |
| `error` | divider edge minus reference edge, before the randomizer, wrapped into ±T/2 |
| `vctrl` | vctrl on Cp at the reference edge |
| `charge` | net charge of the PFD pulse that the cycle's edges started, offset current excluded |
| `tap`, `randomized` | tap of the cycle and whether `rnd_en` was high |
| `lock`, `state`, `band`, `icp`, `trim` | the logic's outputs and codes in use at the edge |

`run_fixed` runs with fixed codes and no logic, from a given vctrl on each capacitor and a given error of the first divider edge, with the taps of a list or of the logic's PRBS. `run_startup` runs the logic from reset until it has held lock with the randomizer on for a given number of cycles, and returns the codes it chose, the lock vctrl and the cycle records.

`run_warm_start` starts the logic as the loop bench's settling run does, with `warm_start` high from reset and `rst_n` held low over the first few reference edges (two in the settling run). The logic then goes straight to acquisition with a lock count of 16. The pin's warm start loads the override registers on its first edge, while they still hold their reset values, so the model writes the stored codes through the register port on the next three edges with every override set. The loop's own blocks run on the stored codes from the first cycle, as the settling run's buffers give them, and the table needs only the stored band. The run returns the cycle records, the reference edge at which `rnd_en` rose and the logic's own codes after the last edge. The loop bench runs it from its settling run's start and prints the largest difference of the two runs' errors over the first 100 cycles as `model_error_pct`, in percent of the first error.

`locked_parameters` turns the codes and the band's slope at lock into parameters for the linear view.

## Linear view

The open loop is G(f) = (Icp/2π) Z(f) (2π Kvco / j2πf) / N e^(−j2πf(sampling delay + randomizer delay)), and H = G/(1 + G). The bandwidth is where |H| falls through −3 dB above its peak, and the peaking is the largest 20 log |H|. Both are bracketed on a log grid and closed by bisection and golden section. The step response comes from the residues of the closed loop with the delay as its first-order Padé approximant.

With the nominal parameters `pllmodel tests/cases/model/nominal.txt` gives:

| Figure | Value |
|---|---|
| Bandwidth (−3 dB) | 2.583 MHz |
| Peaking | 0.909 dB |
| Noise bandwidth | 3.186 MHz |
| Output jitter of a 0 to 15 ps skew ramp, white taps | 1.24 ps (closed form), 1.20 ps (event model, 19000 cycles) |
| Same ramp with the logic's PRBS taps | 0.95 ps (event model) |

The event model follows a phase step of the linear view most closely with no delay at all, because the PFD's charge is delivered at the sampling instant. With 200 ps of step it stays within 7 ps of the linear view without delay and within 13 ps of the one with the 5 ns sampling delay. The PRBS taps give less jitter than white taps because the tap sequence repeats every 127 cycles. Its power lies in lines at multiples of fr/127 (787 kHz), none below the first, and the first two lines carry about a third of a white sequence's share. Summing those lines through |H| gives 0.92 ps, close to the event model's 0.95 ps.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is estimated from noise densities through the linear view. Each source is a one-sided density on an ascending grid of positive frequencies, and it enters the loop at one of five points. Its timing density at the 3.2 GHz output, S_out(f) in s²/Hz, follows from where it enters, with H = G/(1 + G) (1 in band, the reference's timing error to the output's) and f_vco = N·fr:

| Entry | Density | S_out |
|---|---|---|
| `input_time` | s²/Hz at the PFD input | \|H\|² S |
| `pump_current` | A²/Hz into vctrl, averaged over a period | \|H\|² S / (Icp·fr)² |
| `vctrl_voltage` | V²/Hz on vctrl with the loop open | S (Kvco / 2π f f_vco)² / \|1 + G\|² |
| `vco_phase` | rad²/Hz of the free-running oscillator, twice L(f) | S / (2π f_vco)² / \|1 + G\|² |
| `output_time` | s²/Hz after the loop | S |

The pump's entry uses `icp`, because a timing error dt at the PFD gives an average current Icp·dt·fr. The rms jitter of a source is the square root of S_out integrated from 10 kHz to 50 MHz, and the variances of the sources add. We integrate by Simpson's rule in ln f at 200 panels a decade, with a break at every point of the source's grid, and take the density log-log between its points. A source whose grid does not reach from 10 kHz to 50 MHz, a grid out of order, and a density or frequency that is not positive and finite make the estimate fail with the source's name.

A white per-cycle timing error of rms σ at the PFD is the density 2σ²/fr from 1 kHz to fr/2 (`white_input_timing`). The tap skews come as the 8 measured skews of each ping-pong set (`tap_skew_source`). The PRBS picks a tap every cycle, so the skews about their own set's mean are a white per-cycle error, with both sets weighted equally. The difference of the two sets' means alternates every cycle. It is a line at fr/2, not noise, so it is returned apart as `set_offset` and left out of the density. Skews with no spread about their set means make the helper fail instead of giving a zero density.

For example, odd skews of 7 ± 1 ps and even skews of 3 ± 3 ps give a spread of √5 = 2.24 ps, a set offset of 4 ps and a density of 1.0e-31 s²/Hz with fr at 100 MHz.

### Sources file

A sources file lists the sources, one keyword line each, and `#` starts a comment. Names take letters, digits, `_`, `-` and `.`, each name is used once, and `sum` is kept for the total.

| Line | Source |
|---|---|
| `source NAME ENTRY`, then `FREQUENCY DENSITY` lines | a density on its own grid, with ENTRY one of the five above |
| `white NAME SIGMA` | a white per-cycle error of SIGMA seconds rms at the PFD |
| `tap_skew NAME` and 2n skews | the tap-skew source, the odd set's n skews first, in seconds |

Any other line, a garbled number or an unknown entry makes the reader fail with the file and line. `tests/cases/model/noise_sources.txt` holds a made-up list for the tests and the plot.

### Command and plot

```
pllmodel noise PARAMETERS SOURCES TABLE [--from HZ] [--to HZ] [--points-per-decade COUNT]
```

It prints `jitter_fs_NAME` for each source and `jitter_fs` for the sum, over 10 kHz to 50 MHz. TABLE receives the output phase noise L(f) = 10 log (S_φ/2) in dBc/Hz, with S_φ = (2π f_vco)² S_out, one column per source and `sum` last, on a log grid from 10 kHz to 50 MHz at 20 points a decade unless told otherwise. Every source must cover the table's range, and the table is not written when one does not. `tools/plot-phase-noise.sh TABLE OUT.png` draws it.

With the nominal parameters and the made-up sources, `pllmodel noise tests/cases/model/nominal.txt tests/cases/model/noise_sources.txt TABLE` gives:

| Source | Entry | rms jitter (fs) |
|---|---|---|
| `reference` | white, 100 fs per cycle | 25.2 |
| `taps` | tap skews, 1.12 ps spread | 281.8 |
| `pump` | 10 pA/√Hz, 100 kHz flicker corner | 910.7 |
| `vctrl` | 10 nV/√Hz | 92.0 |
| `vco` | −110 dBc/Hz at 1 MHz | 274.1 |
| `spine` | 1e-36 s²/Hz | 7.1 |
| sum | | 996.5 |

## Supply ripple

Supply-induced jitter is an estimate from block sensitivities, not a transistor run. `run_ripple` is a fixed run with one tone of ripple v(t) = (ripple_pp/2) sin(2πft + θ) on the supply. The tone moves the loop in four places:

| Sensitivity | Unit | Effect of v(t) |
|---|---|---|
| `vco_hz_per_v` | Hz/V | the oscillator's frequency, whose phase is integrated in closed form |
| `reference_s_per_v` | s/V | delay of the reference edge to the PFD, v taken at the reference edge |
| `divider_s_per_v` | s/V | delay of the divider edge to the PFD, v taken at the oscillator edge that makes it |
| `randomizer` | s pp | skew of divr against refr on randomized cycles, a sinusoid taken at the cycle's reference edge |
| `buffer_s_per_v` | s/V | delay of each output edge after the loop |

The randomizer's skew is given as `frequency skew_pp` pairs, linear in frequency between them and held beyond. The bench gives its size and not its phase, so we add it to the residual of the reference path over the divider path, which is the worse sign. Both PFD edges take a common insertion delay as large as ripple can take away, so no edge leaves ahead of the edge that launched it. With no ripple the run is `run_fixed` itself, and the test suite holds the two equal.

`supply_tie` starts a loop at its lock point with the PRBS taps from the logic's seed and returns the output's time interval error pp: every output edge (oscillator edge plus the buffer's delay) against an ideal clock at N·fr. The loop first settles for 12 time constants of its slowest closed-loop pole (926 cycles at the nominal loop, e^−12 of any start transient left). The error is then read over whole PRBS periods of 127 cycles that hold at least two periods of the ripple's alias at fr. That is 127 cycles from 10 to 90 MHz and at 100 MHz (alias at DC), and 254 cycles at 99 MHz (1 MHz alias). A window that does not hold N edges a cycle means that the loop slipped, and the run fails. `supply_point` keeps the larger of θ = 0 and 90 degrees.

`supply_sweep` runs 10 to 100 MHz in 10 MHz steps and 99 MHz at fr = 100 MHz. At 97.5 and 102.5 MHz it runs fr less the loop's peak frequency (1 MHz below fr without peaking), where the aliased ripple meets the loop's peaking. It returns every point and the worst with its frequency and reference, and counts cycles and frequency evaluations. An evaluation costs about 40 ns, so its ceiling of 1 µs bounds the sweep's CPU by count.

A sensitivities file holds one `name = value` line for each row of the table above and `ripple_pp` (V pp), with `#` starting a comment. Every name is required, and a missing, unknown or repeated name, a garbled number, an odd count of randomizer values, falling randomizer frequencies, a negative skew or negative ripple make the reader fail. `tests/cases/model/supply-made-up.txt` holds made-up figures for the model's own runs. With it and the nominal loop, `pllmodel supply` gives:

| Point | Supply jitter (ps pp) |
|---|---|
| 100 MHz, ripple at 10 MHz | 1.94 |
| 100 MHz, ripple at 20 to 90 MHz | 1.76 to 1.85 |
| 100 MHz, ripple at 99 MHz | 3.42 |
| 100 MHz, ripple at 100 MHz | 1.72 |
| 97.5 MHz, ripple at 96.96 MHz | 3.49 |
| 102.5 MHz, ripple at 101.96 MHz | 3.49 |

The buffer's 1.72 ps pp reaches the output directly at every point. Near fr the reference and divider residual (1 ps pp) and the randomizer's 0.6 ps pp alias into the loop's band, where the peaking raises them by about 10%.

## Command line

```
pllmodel PARAMETERS [--step PS [--cycles COUNT]] [--startup TABLE]
pllmodel supply PARAMETERS SENSITIVITIES
```

It prints `bandwidth_mhz`, `peaking_db` and `noise_bandwidth_mhz`. `--step` adds a phase step of the event model in bypass at `icp`, one line a cycle with the event model's error and the linear view's. `--startup` runs the logic from reset on a tuning table as the vco and model benches write it (`band vctrl_v frequency_ghz` lines) and prints the codes, the lock vctrl and the linear view at the chosen codes, and exits with an error when the loop does not lock.

`pllmodel supply` runs the supply sweep with the linear oscillator at 97.5, 100 and 102.5 MHz and prints `supply_jitter_ps_` + reference + ripple frequency for every point (`peak` for the peak alias, whose ripple frequency is printed beside it), then `supply_jitter_ps` with its ripple frequency and reference, the cycles and evaluations run and the CPU seconds.

## Logic bench

`pllmodel-logic` runs the logic's own cases around the event model and checks each one from what the logic shows: its status, codes, trim, events and lost-count registers, read through the register port before every reference edge. The vctrl at lock is the one analog figure it judges, as the mean over the cycles after lock. Each case prints `PASS name` or `FAIL name: reason`, and the last line is `failures = N`. There are no random inputs, the LFSR runs from its reset seed, and every run is limited by a count of reference cycles.

```
pllmodel-logic PARAMETERS TT_TABLE SS_TABLE FF_TABLE [--case NAME]...
pllmodel-logic --list
```

The tables are the vco bench's (`band vctrl_v frequency_ghz`), and every band from 0 to 7 must have at least two points with rising vctrl. A missing or garbled file stops the bench with an error and no `failures` line. `tb/logic-bench.sh` runs the Icarus reset test and then this bench on `tests/cases/model/`, and prints `reset_unknowns` and `failures`, with the case lines on stderr. A failing case stays in the bench and is listed by name with its reason in `tb/logic-misses`, and it still counts in `failures`.

| Case | Run | Passes when |
|---|---|---|
| `start_tt`, `start_ss`, `start_ff` | the corner's table from reset at 100 MHz, vctrl starting at 0 V | lock with `rnd_en` held for 100 cycles, vctrl at lock from 0.45 to 1.35 V, neither flag and an events register of 0 |
| `band_sweep_tt` | tt, N·fr from band 4's frequency at 0.9 V to band 5's in 5 MHz steps (3.185 to 3.260 GHz) | every step passes as a start, and the logic moves from band 4 to band 5 on the way |
| `band_sweep_unreachable` | tt at 120 MHz, above band 7 at vdd | `band_fail` on the third acquisition timeout, restarts reading 3, band 7, never a lock |
| `icp_kvco_100` to `icp_kvco_220` | linear bands 70 MHz apart at 100 to 220 MHz/V in 10 MHz/V steps, the reference stepped by ±0.625 to ±4.375 ns at the start of Icp calibration | Icp·Kvco of the chosen code within 6% of 200 µA × 150 MHz/V (or the code at its end of 8 to 31 where the ideal code lies outside), then a normal lock |
| `trim_fail_short_line` | a line 5 ns long at code 64, so it is under a period at every code | `trim_fail` at the end of the trim, line code 0 |
| `band_fail_fast_vco` | every tt band 20% fast, so band 0 at 0 V is above the target | as `band_sweep_unreachable`, in band 0 |
| `icp_fail_flat_vco` | bands that do not tune, band 4 on the target | `band_fail` on leaving Icp calibration, the Icp code left at 20 |
| `lock_loss_recovery` | tt, the reference 1 ns later from 200 cycles into lock | back to acquisition within 20 cycles, bypass throughout, lock with `rnd_en` again, lock lost in the events register, no band restart |
| `lost_pulse` | tt, `lost` high for one cycle 50 and 60 cycles into lock | lock and `rnd_en` held, lost count 2 and lost seen until they are cleared through the port |

The loop is phase locked during the bias wait, so a run's start phase is lost before calibration. The Icp cases therefore set the divider's phase against the reference with a reference step in the settling time ahead of the first count, and the 140 MHz/V case shows it: the code is 21 at four of the eight steps and 22 at the others.

For the bench the event model takes reference steps (`StartupRun::reference_steps`, each under half a period) and a function that is called with the logic at every reference edge before the edge, which reads registers at once and writes them at that edge (`StartupRun::port`, `Logic::read`, `Logic::write`).

## Model bench

`pllchar model` measures the model's inputs on the schematic circuits at one corner and writes them to `model_inputs.txt` and `tuning.txt` in its folder. It then runs the model on those figures alone. At 97.5, 100 and 102.5 MHz the logic starts the loop from reset with vctrl at 0 V, and the linear view is taken at each lock with half a reference period of sampling delay and 3.5/8 of the line's span at the chosen trim code as the randomizer's delay. `bandwidth_mhz` is the bandwidth of the three that lies nearest either limit of 1.5 to 4.0 MHz, printed beside the least and greatest, and `peaking_db` is the greatest peaking. A start-up that has not locked after 80000 cycles, or that raises `band_fail` or `trim_fail`, stops the bench with an error and no model figure.

The reference spur comes from two fixed runs at 100 MHz on the codes of that start-up, one in bypass and one with the PRBS taps from the logic's seed. Both start at the band's own lock vctrl with the static error that balances the pump's mismatch and offset current. They settle over 2032 cycles and are read over the next 2032. Both counts are whole periods of the 127-cycle PRBS, so the sequence's own lines fall clear of fr, and 20 µs is over 20 of the loop's slowest time constants. Each spur is 20 log(Icp(fr) |Zlp(fr)| Kvco / 2fr), with Icp(fr) from the run's charges and taps, and `spur_rejection_db` is the bypass spur less the randomized one.

Note that a cycle's charge enters the model as one number. The line at fr is then that of the net charge a cycle, which the loop sets to cancel the offset current, and the pulse shape of a mismatched pump is not in it. The mismatch and offset current come from the bench's own pump runs, but no tap skew is measured yet, so every skew is zero and the rejection is optimistic until the skews are measured.

| Figure | Meaning |
|---|---|
| `model_band_`, `model_icp_code_`, `model_trim_code_` + reference | codes the logic chose (`97p5mhz`, `100mhz`, `102p5mhz`) |
| `model_lock_vctrl_v_`, `model_kvco_mhz_per_v_`, `model_icp_ua_` + reference | mean vctrl after lock, Kvco there and Icp of the chosen code |
| `model_bandwidth_mhz_`, `model_peaking_db_` + reference | linear view at that lock |
| `bandwidth_mhz`, `peaking_db` | worst over the three references |
| `reference_spur_bypass_dbc`, `reference_spur_randomized_dbc`, `spur_rejection_db` | spur runs at 100 MHz |
| `cpu_minutes` | ngspice runs and the model together |

The planted fault `tests/faults/lpf_resistor_length.patch` draws the filter resistor a tenth as long, and the bench must then print `bandwidth_mhz` and `peaking_db` outside their limits.
