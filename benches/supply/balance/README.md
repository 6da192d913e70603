# Balancing the sampled paths

This is a study in the bench deck `benches/supply/sampled.sp` only. The product's reference path in `circuits/randomizer.spice` is unchanged, and `pllchar pushing` without `--reference-stages` runs the same deck as before and gives the same figures.

The reference and divider paths are both sampled at the reference edge, so the difference of their supply sensitivities aliases into the loop band. The divider path moves about 1.4 times as much as the reference path at every corner, because both are chains of CMOS gates on the same supply. We therefore lengthen the reference path with more of its own gates and look for the count that cancels the difference.

`pllchar pushing --reference-stages N` places N copies of the bypass's slow inverter (`randomizer_slow`) between the kit `buf_2` and the randomizer's reference input, on the rippled supply. Each copy carries its cell's own 2 fF of wire, as the bypass's inner nodes do. N must be even, from 0 to 16, so that the reference keeps its polarity. With the option given, the bench also prints `reference_stages` and `reference_delay_ps`, the mean delay from the buffer's output to the PFD's reference input.

## Results

Every run is schematic, seed 0, at a 4 ps step, with 20 mV pp of ripple at 10 MHz (`benches/run.sh pushing CORNER /work/runs/balance-CORNER-N --reference-stages N`). Sensitivities are in ps/mV. The added delay is the reference delay against the run with no stages at the same corner, and CPU is the whole bench's (`cpu_s`).

| Corner | N | Reference | Divider | Difference | Reference delay, ps | Added delay, ps | CPU, s | Supply jitter, ps pp |
|---|---|---|---|---|---|---|---|---|
| ss | 0 | -1.846 | -2.598 | 0.752 | 1908.7 | | 291 | 25.48 |
| ss | 2 | -2.364 | -2.597 | 0.234 | 2414.3 | 505.6 | 304 | 14.03 |
| ss | 4 | -3.005 | -2.598 | -0.407 | 3002.8 | 1094.1 | 303 | 17.86 |
| tt | 0 | -1.405 | -1.965 | 0.560 | 1387.4 | | 321 | 22.07 |
| tt | 2 | -1.780 | -1.965 | 0.185 | 1751.7 | 364.3 | 329 | 13.78 |
| ff | 0 | -1.024 | -1.401 | 0.377 | 1013.5 | | 444 | 18.01 |
| ff | 2 | -1.295 | -1.401 | 0.106 | 1275.3 | 261.8 | 447 | 12.03 |

The runs with no stages repeat the earlier 4 ps run at ss to the last printed digit. At tt and ff the earlier runs used a 2 ps step, and their reference and divider figures agree with these within 0.03%.

Two stages bring the difference nearest zero at ss (0.234 against -0.407 ps/mV for four), so the same count was run at tt and ff. It removes 69%, 67% and 72% of the difference at ss, tt and ff. The chain's share of the reference path's sensitivity is nearly the same at every corner (it raises the reference path by 28%, 27% and 26%), so one count serves every corner. The step is too coarse, however. A pair of stages adds 0.52 ps/mV at ss and the second pair adds 0.64 ps/mV, so no even count comes within the 1.0 ps pp budget for the two paths at the PFD (0.05 ps/mV for 20 mV). The residual at ss with two stages is 4.7 ps pp at the PFD. A finer step would need a smaller delay cell, which is a circuit change that this study does not make.

## Supply jitter in the loop model

The jitter column is `build/bin/pllmodel supply tests/cases/model/nominal.txt FILE` on the files in this folder (`CORNER-stages-N.txt`). This is the linear oscillator of the nominal parameters, not the corner's own tuning table. The worst point is at 96.96 MHz of ripple with the 97.5 MHz reference in every run. The randomizer's residual is a stand-in at every corner, the worst tap at 99 MHz of the ss ripple deck (6.42 ps pp), held at 10 MHz too. The model adds it in the sense that worsens the difference, so it sets a floor that the balance cannot remove.
