# Pump offset at the lock points

The static phase error has two parts that do not trim away: the PFD-and-pump offset and the randomizer's tap skew. The offset is the time t(refr) − t(divr) at which the pump's net charge per correction is zero, read with the stored Icp code. It has the sign of the tap skew, so an offset and a skew of one sign add at the PFD.

## Where it is read

The loop locks anywhere in the 97.5 to 102.5 MHz reference range, so every mismatch sample of the model bench reads the offset at the vctrl of 3.12, 3.2 and 3.28 GHz on its own oscillator. Those points lie on the line through the oscillator's noise point with the chord's Kvco, clamped to the 0.4 to 1.4 V window. Where a point is clamped the logic would move to the next band, and the window end is the pessimistic side. The bench prints `pump_vctrl_v_3p12ghz`, `pump_vctrl_clamped_3p12ghz` and `pump_offset_ps_3p12ghz` for each point and `pump_offset_worst_ps`.

## How it is measured

`benches/phase/pump_offset.sp` drives refr and divr through kit inverters into the PFD, the pump and the filter, with vctrl started at each point. Six reference periods are run per point: the first settles, the other five place divr 0, 0, −40, +40, −100 and +100 ps after refr. The charge of each cycle is integrated from the pump's output current, the spacing is read at the PFD's pins, and the zero is interpolated between the two spacings that bracket it. The charge must rise with the spacing and change sign inside ±100 ps, otherwise the run fails.

The zero is not the charge at zero spacing over Icp. In the pulses of 100 to 300 ps that a correction makes, the pump delivers 180 to 230 µA of charge per second of spacing at tt seed 1 against 150 to 163 µA of static current, so dividing by Icp overstates the offset by up to half.

## Results at tt, seed 1

The line was drawn through the stored vctrl (0.983 V at 3.2 GHz) with 182 MHz/V (`pllchar pump-offsets --kvco 182`), not through the sample's own oscillator.

| Point | vctrl | Offset | Charge per spacing | Change at half step |
|---|---|---|---|---|
| 3.12 GHz | 0.543 V | −13.7 ps | 182 µA | −0.49 ps |
| 3.2 GHz | 0.983 V | −20.2 ps | 226 µA | +0.61 ps |
| 3.28 GHz | 1.4 V (clamped) | +1.8 ps | 199 µA | +0.01 ps |

The run took 22.6 CPU s at a 20 ps step and 34.8 CPU s at 10 ps.

## Mismatch samples differ between decks

ngspice draws each device's mismatch in netlist order, so one seed gives another sample of the same device in a deck with other devices ahead of it. `benches/blocks/pfd_cp_offset_window.sp` at tt seed 1 with code 16 put the zero at −21.7 ps of t(divr) − t(refr) at 0.983 V, and at +19.9 ps with seven kit buffers placed ahead of the PFD, as in `pump_offset.sp` (development runs). The second figure agrees with the 20.2 ps above. The offset and the tap skew of one model bench sample therefore come from independent samples of the PFD, the pump and the randomizer.
