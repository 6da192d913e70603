kosi-strobe line codes: the randomizer's line in trim mode at the stored code, one code either side and the stored code again
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's own, and one for the bench's kit cells
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* Reference at 100 MHz, 100 ps edges through 100 ohm into a kit clock buffer. It sits high at
* the operating point and falls at 0.5 ns, which loads trim mode, so the first rising edge
* (5.55 ns) already sends a pulse down the line.
Vref ref_s 0 PULSE({vdd} 0 0.5n 100p 100p 4.9n 10n)
Rref ref_s ref_r 100
Xref_buffer ref_r vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_4
Cw_ref ref vss 20f

* The divider input gets the reference's edges in step, as in lock. Trim mode keeps them off
* the line, but they still run the Ts cell on the line's bias and reset the PFD every cycle.
Vdiv div_s 0 PULSE({vdd} 0 0.5n 100p 100p 4.9n 10n)
Rdiv div_s div_r 100
Xdiv_buffer div_r vss vss vddb vddb div sky130_fd_sc_hd__clkbuf_4
Cw_div div vss 30f

* Trim mode rises after the operating point, as rnd_en does in the settling run, and rnd_en
* stays low.
Vtrim_mode trim_mode_s 0 PWL(0 0 0.1n 0 0.2n {vdd})
Xb_trim_mode trim_mode_s vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2
Xb_rnd vss vss vss vddb vddb rnd_en sky130_fd_sc_hd__buf_2
Xb_sel0 vss vss vss vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xb_sel1 vss vss vss vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xb_sel2 vss vss vss vddb vddb sel2 sky130_fd_sc_hd__buf_2

* Line trim code through kit buffers. It starts at the stored code, where the operating point
* is found, and steps between the measured pulses.
Vtrim0 trim0_s 0 {{TRIM0}}
Vtrim1 trim1_s 0 {{TRIM1}}
Vtrim2 trim2_s 0 {{TRIM2}}
Vtrim3 trim3_s 0 {{TRIM3}}
Vtrim4 trim4_s 0 {{TRIM4}}
Vtrim5 trim5_s 0 {{TRIM5}}
Vcoarse coarse_s 0 {{COARSE0}}
Xb_trim0 trim0_s vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 trim1_s vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 trim2_s vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 trim3_s vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 trim4_s vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 trim5_s vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_coarse coarse_s vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2

Xdut ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd vss randomizer

* loads as in the loop core: PFD, then the pump at the stored code with force off
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xb_icp0 {{ICP0}} vss vss vddb vddb icp0 sky130_fd_sc_hd__buf_2
Xb_icp1 {{ICP1}} vss vss vddb vddb icp1 sky130_fd_sc_hd__buf_2
Xb_icp2 {{ICP2}} vss vss vddb vddb icp2 sky130_fd_sc_hd__buf_2
Xb_icp3 {{ICP3}} vss vss vddb vddb icp3 sky130_fd_sc_hd__buf_2
Xb_icp4 {{ICP4}} vss vss vddb vddb icp4 sky130_fd_sc_hd__buf_2
Xb_force0 vss vss vss vddb vddb force0 sky130_fd_sc_hd__buf_2
Xb_force1 vss vss vss vddb vddb force1 sky130_fd_sc_hd__buf_2
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
* The pump drives the loop filter, preset to mid-window. A stiff source holding vctrl stopped
* the run at ff with a time step too small on it, and through 100 ohm it left ngspice's
* operating point stalled at ss.
Xlpf vctrl vss lpf
.ic v(vctrl)=0.9 v(xlpf.zero)=0.9
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
Cw_vctrl vctrl vss 15f
Xwin_load win vss vss vddb vddb win_q sky130_fd_sc_hd__buf_2
Xbb_load bb vss vss vddb vddb bb_q sky130_fd_sc_hd__buf_2
Xlost_load lost vss vss vddb vddb lost_q sky130_fd_sc_hd__buf_2

* The 1 Tohm shunt on every node is the loop decks' own: with it ngspice's operating point finds
* the line's bias in its running state at tt, ss and ff.
.option method=trap klu rshunt=1e12

.control
set num_threads=1

* Pulse k leaves tap 0 about 5.6 + 10k ns and reaches tap 8 one span later. Pulse 0 lets the
* bias take up the line's load, and pulses 1, 3, 5 and 7 are measured, at the stored code, one
* code up, one code down and the stored code again. The code steps a little after the reference
* edge that follows each measured pulse, once that pulse has arrived, so the even pulses carry
* the step and the bias has a whole cycle to follow it before the next measured pulse leaves.
let period = 10n
let last = 7
let tstop = 5.55n + (last + 1) * period + 2n

* One operating point serves all four codes, which is about half the CPU of a run of its own.
save v(xdut.tap0) v(xdut.tap8)
let reached = 0
tran 5p $&tstop 0 {{TMAX}}
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "line_codes: the transient stopped at $&reached s"
  quit 1
end

* The line carries one pulse at a time past a tap, so rise k + 1 at tap 0 and at tap 8 is pulse k.
* Any edge too few or out of place voids the run, and so does a measured pulse that arrives after
* the code has stepped.
let cycle = 0
while cycle le last
  let rise = cycle + 1
  let t_tap0 = -1
  let t_tap8 = -1
  meas tran t_tap0 when v(xdut.tap0)={{HALF}} rise=$&rise > /dev/null
  meas tran t_tap8 when v(xdut.tap8)={{HALF}} rise=$&rise > /dev/null
  let expected = 5.55n + cycle * period
  if (t_tap0 lt expected) or (t_tap0 gt expected + 2n) or (t_tap8 lt t_tap0 + 0.5 * period) or (t_tap8 gt t_tap0 + 1.5 * period)
    echo "line_codes: no pulse $&cycle at tap 0 or tap 8 where expected (tap 0 $&t_tap0 s, tap 8 $&t_tap8 s)"
    quit 1
  end
  let step_time = 5.55n + (cycle + 1) * period + {{CHANGE_LAG}}
  if ((cycle eq 1) or (cycle eq 3) or (cycle eq 5)) and (t_tap8 gt step_time)
    echo "line_codes: pulse $&cycle arrived at $&t_tap8 s, after its code stepped"
    quit 1
  end
  let span_cycle_ns = 1e9 * (t_tap8 - t_tap0)
  echo "span_ns_pulse$&cycle = $&span_cycle_ns"
  let cycle = cycle + 1
end
.endc
.end
