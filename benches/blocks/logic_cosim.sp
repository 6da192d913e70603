logic_cosim: pll_ctrl in ngspice through d_cosim, warm start to lock
.include header.spice
.include cells.spice
* ngspice expands $ROOT, which run-deck.sh sets to the repository
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/logic.inc
.option method=trap

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Reference, 100 MHz with 100 ps edges, through 50 ohm and a kit inverter
vref ref_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
rref ref_src ref_in 50
xref ref_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* Reset released at 50 ns
vreset rst_src 0 PWL(0 0 50n 0 50.1n {vdd})
rreset rst_src rst_in 50
xreset rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Lock window flag high from 100 ns
vwin win_src 0 PWL(0 0 100n 0 100.1n {vdd})
rwin win_src win_in 50
xwin win_in vss vss vdd vdd win sky130_fd_sc_hd__buf_2

* Warm start strapped high through 1k
rwarm vdd warm_start 1k

* Controller
xlogic clk rst_n win warm_start sel0 sel1 sel2 rnd_en lock vdd vss pll_ctrl_spice

* Loads, one kit inverter a line in place of the randomizer's input gates
xload0 sel0 vss vss vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 sel1 vss vss vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 sel2 vss vss vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 rnd_en vss vss vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 lock vss vss vdd vdd load4 sky130_fd_sc_hd__inv_1
cwire0 sel0 vss 2f
cwire1 sel1 vss 2f
cwire2 sel2 vss 2f
cwire3 rnd_en vss 2f
cwire4 lock vss 2f

.control
set num_threads=1

* d_cosim loads the logic when the analysis starts, so linking it here is early enough
shell ln -sf $ROOT/build/logic/pll_ctrl.vvp pll_ctrl.vvp
tran 10p 1.5u 0 100p

* Lock and rnd_en
let half = v(vdd)[0] / 2
meas tran lock_rise when v(lock)=$&half rise=1
meas tran rnd_en_rise when v(rnd_en)=$&half rise=1

* Tap select over the first cycles of lock, sampled mid-cycle on a 10 ps grid
linearize v(sel0) v(sel1) v(sel2)
* Expected from x^7 + x^6 + 1 with seed 0x5b, three shifts a cycle
compose sel_expected values 3 6 6 1 5 1 3 5
let sel_matches = 0
let cycle = 0
while cycle < 8
  let index = floor((tran1.lock_rise + 5n + cycle * 10n) / (time[1] - time[0]) + 0.5)
  let sel_value = (v(sel0)[index] gt tran1.half) + 2 * (v(sel1)[index] gt tran1.half) + 4 * (v(sel2)[index] gt tran1.half)
  let expected_value = sel_expected[cycle]
  echo sel in lock cycle $&cycle is $&sel_value and should be $&expected_value
  if sel_value eq expected_value
    let sel_matches = sel_matches + 1
  end
  let cycle = cycle + 1
end
let sel_mismatches = 8 - sel_matches
print sel_mismatches
rusage time
.endc
.end
