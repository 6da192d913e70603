kosi-strobe loop line span: the randomizer's line in trim mode at the settling run's maximum step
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

* line trim code
Xb_trim0 {{TRIM0}} vss vss vddb vddb trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 {{TRIM1}} vss vss vddb vddb trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 {{TRIM2}} vss vss vddb vddb trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 {{TRIM3}} vss vss vddb vddb trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 {{TRIM4}} vss vss vddb vddb trim4 sky130_fd_sc_hd__buf_2
Xb_trim5 {{TRIM5}} vss vss vddb vddb trim5 sky130_fd_sc_hd__buf_2
Xb_coarse {{COARSE0}} vss vss vddb vddb coarse sky130_fd_sc_hd__buf_2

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

* A run at a code next to another run's may start its operating point from that run's.
{{NODESET}}

.control
set num_threads=1
set filetype=binary

* OPTRAN is empty for ngspice's own sequence. An unseeded run at ff skips its gmin stepping,
* which fails there before source stepping and the transient start.
{{OPTRAN}}

* Pulse k leaves tap 0 about 5.6 + 10k ns and reaches tap 8 one span later. The first pulse
* lets the bias take up the line's load and the pulses from 1 to the last are measured, two of
* them in about 130 CPU s at tt and a 20 ps step. The span still creeps by 0.03 to 0.1% a cycle
* (ss to ff), so two runs of this deck compare like cycles but the span itself reads a little
* short.
let first = 1
let last = {{LAST}}
let period = 10n
let tstop = 5.55n + (last + 1) * period + 2n

* A transient start with the supplies ramped over 5 us (optran) left the bias in its slow state
* at ff, code 28 (nbias 0.83 V, pbias 0.69 V), so the operating point is ngspice's own sequence.
save v(xdut.tap0) v(xdut.tap8) v(xdut.nbias) v(xdut.pbias)
let reached = 0
tran 5p $&tstop 0 {{TMAX}}
let reached = time[length(time) - 1]
if reached lt tstop - 1p
  echo "line_step: the transient stopped at $&reached s"
  quit 1
end

let nbias_op_v = v(xdut.nbias)[0]
let pbias_op_v = v(xdut.pbias)[0]
echo "nbias_op_v = $&nbias_op_v"
echo "pbias_op_v = $&pbias_op_v"

* The line is idle until the first pulse and carries one pulse at a time past a tap, so rise
* k + 1 at tap 0 and at tap 8 is pulse k. Any edge too few or out of place voids the run.
let spans = vector(last + 1) * 0
let cycle = 0
while cycle le last
  let rise = cycle + 1
  let t_tap0 = -1
  let t_tap8 = -1
  meas tran t_tap0 when v(xdut.tap0)={{HALF}} rise=$&rise > /dev/null
  meas tran t_tap8 when v(xdut.tap8)={{HALF}} rise=$&rise > /dev/null
  let expected = 5.55n + cycle * period
  if (t_tap0 lt expected) or (t_tap0 gt expected + 2n) or (t_tap8 lt t_tap0 + 0.5 * period) or (t_tap8 gt t_tap0 + 1.5 * period)
    echo "line_step: no pulse $&cycle at tap 0 or tap 8 where expected (tap 0 $&t_tap0 s, tap 8 $&t_tap8 s)"
    quit 1
  end
  let spans[cycle] = t_tap8 - t_tap0
  let span_cycle_ns = 1e9 * spans[cycle]
  echo "span_ns_cycle$&cycle = $&span_cycle_ns"
  if cycle eq first
    let window_from = t_tap0
  end
  let window_to = t_tap8
  let cycle = cycle + 1
end

let measured = spans[first,last]
let span_ns = 1e9 * mean(measured)
let span_spread_ps = 1e12 * (vecmax(measured) - vecmin(measured))
echo "span_ns = $&span_ns"
echo "span_spread_ps = $&span_spread_ps"

* bias over the measured cycles
let nbias_v = -1
let pbias_v = -1
meas tran nbias_v avg v(xdut.nbias) from=$&window_from to=$&window_to > /dev/null
meas tran pbias_v avg v(xdut.pbias) from=$&window_from to=$&window_to > /dev/null
if (nbias_v lt 0) or (pbias_v lt 0)
  echo "line_step: bias meas failed"
  quit 1
end
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
.endc
.end
