kosi-strobe line: reference pulses through the randomizer's line, its ends, the sampler's trim walk and Ts
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supplies: the IP's own, and one for the bench's kit cells
Vsup vdd_s 0 {{SUPPLY}}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* Reference at 100 MHz, 100 ps edges through 100 ohm into a kit clock buffer. It sits high at
* the operating point and falls at ref_fall (0.5 ns in most runs), which loads the mode
* registers, so the first rising edge 5.05 ns later already sends a pulse down the line.
Vref ref_s 0 PULSE({vdd} 0 {{REF_FALL}} 100p 100p 4.9n 10n)
Rref ref_s ref_r 100
Xref_buffer ref_r vss vss vddb vddb ref sky130_fd_sc_hd__clkbuf_4
Cw_ref ref vss 20f

* The divider input gets the reference's edges in step, as in lock. Trim mode keeps them off the
* line, and with the randomizer on they follow each reference pulse by Ts.
Vdiv div_s 0 PULSE({vdd} 0 {{REF_FALL}} 100p 100p 4.9n 10n)
Rdiv div_s div_r 100
Xdiv_buffer div_r vss vss vddb vddb div sky130_fd_sc_hd__clkbuf_4
Cw_div div vss 30f

* Trim mode rises after the operating point and tap 0 is selected. The runs below can take trim
* mode down and turn the randomizer on, by the series source and rnd_s.
Vtrim_mode trim_mode_a 0 PWL(0 0 0.1n 0 0.2n {vdd})
Vtrim_mode_off trim_mode_s trim_mode_a 0
Vrnd rnd_s 0 0
Xb_trim_mode trim_mode_s vss vss vddb vddb trim_mode sky130_fd_sc_hd__buf_2
Xb_rnd rnd_s vss vss vddb vddb rnd_en sky130_fd_sc_hd__buf_2
Xb_sel0 vss vss vss vddb vddb sel0 sky130_fd_sc_hd__buf_2
Xb_sel1 vss vss vss vddb vddb sel1 sky130_fd_sc_hd__buf_2
Xb_sel2 vss vss vss vddb vddb sel2 sky130_fd_sc_hd__buf_2

* Trim code, the corner's stored code at the operating point. The sources are plain levels
* because the runs below alter them.
Vtrim0 trim0_s 0 {{TRIM0}}
Vtrim1 trim1_s 0 {{TRIM1}}
Vtrim2 trim2_s 0 {{TRIM2}}
Vtrim3 trim3_s 0 {{TRIM3}}
Vtrim4 trim4_s 0 {{TRIM4}}
Vtrim5 trim5_s 0 {{TRIM5}}
Vcoarse coarse_s 0 {{COARSE}}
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
* The pump drives the loop filter preset to mid-window, as in the loop's line deck. A stiff
* source on vctrl stopped the run at ff, and through 100 ohm it stalled the operating point at ss.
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

* The 1 Tohm shunt is the loop decks' own: with it ngspice's operating point finds the line's
* bias in its running state at tt, ss and ff.
.option method=trap klu rshunt=1e12

* Runs after the first start their operating point from its own, at the same stored code, which
* saves about 18 CPU s of gmin stepping a run at tt and ss. At ff every run still ends up in the
* transient start. The bias state is checked on every run all the same.
{{NODESET}}

.control
set num_threads=1
set filetype=binary
save v(ref) v(vdd) v(xdut.tap0) v(xdut.tap7) v(xdut.tap8) v(xdut.end_first) v(xdut.ref_late) v(bb)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(coarse)
+ v(xdut.nbias) v(xdut.pbias) v(xdut.xbias.xref) v(xdut.xbias.third)

let half = {{HALF}}
let bench_high = {{BENCH_HIGH}}
let tstop = {{TSTOP}}
let walk_codes = {{WALK_CODES}}
let rises = {{RISES}}
let after_event = {{AFTER_EVENT}}
let alter_time = {{ALTER_TIME}}

* Every run finds its operating point at the corner's stored code, where ngspice finds the running
* bias at tt, ss and ff (at ff through its transient start). At ff, codes 0 and 127 failed every
* stepping method, and seeded from the stored code's operating point the transient start failed
* too. So each run sets its own code afterwards by altering the trim sources, as the walk does.

* Schedule: the code and the mode change at their times (negative for never), and the run goes
* on past the rises-th rise at the stop node. A run that reaches the stop time first has lost a
* pulse, and says so after its waveforms are written, so that the bench can check the bias first.
if walk_codes eq 0
  let code = {{CODE}}
  let event_times = vector(2)
  let event_times[0] = alter_time
  let event_times[1] = {{MODE_TIME}}
  let never = 2 * tstop
  let index = 0
  while index lt 2
    if event_times[index] lt 0
      let event_times[index] = never
    end
    let index = index + 1
  end
  let seen = 0
  let next_event = vecmin(event_times)
  stop when time > $&next_event
  stop when {{STOP_NODE}} > {{HALF}}
  tran {{PRINT}} $&tstop 0 {{STEP}}
  while seen lt rises
    let last = length(time) - 1
    let now = time[last]
    if now ge tstop - 1p
      echo "line: {{STOP_NODE}} rose $&seen times by the stop time"
      echo "lost_pulse = 1"
      break
    end
    delete all
    if now ge next_event - 1p
      if event_times[0] le now + 1p
        let weight = 1
        foreach bit trim0 trim1 trim2 trim3 trim4 trim5 coarse
          let level = bench_high * (floor(code / weight) - 2 * floor(code / (2 * weight)))
          alter v$bit dc = $&level
          let weight = 2 * weight
        end
        let event_times[0] = never
      end
      if event_times[1] le now + 1p
        let off_level = -bench_high
        alter vtrim_mode_off dc = $&off_level
        alter vrnd dc = $&bench_high
        let event_times[1] = never
      end
    else
      let seen = seen + 1
      if seen lt rises
        stop when {{STOP_NODE}} < {{HALF}}
        resume
        delete all
      end
    end
    if seen lt rises
      let next_event = vecmin(event_times)
      if next_event lt never
        stop when time > $&next_event
      end
      stop when {{STOP_NODE}} > {{HALF}}
      resume
    end
  end
  if seen ge rises
    let stop_at = time[length(time) - 1] + after_event
    delete all
    stop when time > $&stop_at
    resume
  end
end

* Trim walk. Each code is held for two reference cycles: the first pulse leaves under the old
* code and is not used, the second is clean, and its sampler answer is read 2.5 ns after the
* next rising edge. The first code is set at alter_time and gets one cycle more to settle from
* the stored code. The walk steps toward the sampler's answer and stops at the first code whose
* answer differs from the first one, at the trim's end or after walk_codes codes. The sampler
* has not been clocked yet at the reading when the line is long, so that counts as long.
if walk_codes gt 0
  let code = {{CODE}}
  let decision = {{FIRST_DECISION}}
  let visited = 0
  let first = -1
  let direction = 0
  let walking = 1
  stop when time > $&alter_time
  tran {{PRINT}} $&tstop 0 {{STEP}}
  while walking
    let weight = 1
    foreach bit trim0 trim1 trim2 trim3 trim4 trim5 coarse
      let level = bench_high * (floor(code / weight) - 2 * floor(code / (2 * weight)))
      alter v$bit dc = $&level
      let weight = 2 * weight
    end
    delete all
    stop when time > $&decision
    resume
    let last = length(time) - 1
    if time[last] lt decision - 1p
      echo "line: the trim walk stopped short of its reading"
      quit 1
    end
    let clocked = v(xdut.end_first)[last] gt half
    let answer = (clocked eq 0) or (v(bb)[last] gt half)
    echo "walk reading at code $&code: clocked $&clocked, long $&answer"
    if visited eq 0
      let first = answer
      let direction = 2 * first - 1
    end
    let visited = visited + 1
    let next = code + direction
    if (visited gt 1) and (answer ne first)
      let walking = 0
    else
      if (next lt 0) or (next gt 127) or (visited ge walk_codes)
        let walking = 0
      else
        let code = next
        let decision = decision + {{DECISION_PERIOD}}
      end
    end
  end
  echo "walk_last_code = $&code"
  echo "walk_codes_visited = $&visited"
end

write line.raw
.endc
.end
