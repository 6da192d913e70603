randomizer line: span against trim code, tap delays, half-step check and the bang-bang sampler
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* zero holds the trim code at 0 from the start
.param zero=0

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* Reference at 100 MHz with rising edges at 2 + 10n ns, starting high and falling once, which
* loads trim mode before the first edge. The trim code steps in the run: the lock code in
* cycles 0 to 2, 4 codes below in 3 to 6, 4 codes above in 7 to 10 and 127 in 11 to 13, each
* set 1.5 ns after the first edge of its cycles. One operating point then serves these codes.
* The bias takes more than a cycle to settle, so the last cycle of each code is measured and
* the one before shows how far it had still to go. Code 0, whose span is near two periods,
* gets its own run and operating point.
Vref ref_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 2n 0 2.1n {vdd} 7n {vdd}
+ 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0
+ 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd}
+ 37.1n 0 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0 52n 0
+ 52.1n {vdd} 57n {vdd} 57.1n 0 62n 0 62.1n {vdd} 67n {vdd}
+ 67.1n 0 72n 0 72.1n {vdd} 77n {vdd} 77.1n 0 82n 0
+ 82.1n {vdd} 87n {vdd} 87.1n 0 92n 0 92.1n {vdd} 97n {vdd}
+ 97.1n 0 102n 0 102.1n {vdd} 107n {vdd} 107.1n 0 112n 0
+ 112.1n {vdd} 117n {vdd} 117.1n 0 122n 0 122.1n {vdd} 127n {vdd}
+ 127.1n 0 132n 0 132.1n {vdd} 137n {vdd} 137.1n 0 142n 0
+ 142.1n {vdd} 147n {vdd} 147.1n 0)
Vtrim0 trim0_source 0 PWL(0 0 113.5n 0 113.6n {vdd*(1-zero)})
Vtrim1 trim1_source 0 PWL(0 {vdd*(1-zero)})
Vtrim2 trim2_source 0 PWL(0 {vdd*(1-zero)} 33.5n {vdd*(1-zero)} 33.6n 0 113.5n 0 113.6n {vdd*(1-zero)})
Vtrim3 trim3_source 0 PWL(0 {vdd*(1-zero)} 73.5n {vdd*(1-zero)} 73.6n 0 113.5n 0 113.6n {vdd*(1-zero)})
Vtrim4 trim4_source 0 PWL(0 0 73.5n 0 73.6n {vdd*(1-zero)})
Vtrim5 trim5_source 0 PWL(0 {vdd*(1-zero)})
Vcoarse coarse_source 0 PWL(0 0 113.5n 0 113.6n {vdd*(1-zero)})
Vdiv div_source 0 0
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* trim mode with the randomizer on: the line carries reference pulses alone
Xrnd vdd_bench 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
Xtrim_mode vdd_bench 0 0 vdd_bench vdd_bench trim_mode sky130_fd_sc_hd__buf_2
Xsel0 0 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 0 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 0 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2
Xtrim0 trim0_source 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2
Xtrim1 trim1_source 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
Xtrim2 trim2_source 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
Xtrim3 trim3_source 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
Xtrim4 trim4_source 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
Xtrim5 trim5_source 0 0 vdd_bench vdd_bench trim5 sky130_fd_sc_hd__buf_2
Xcoarse coarse_source 0 0 vdd_bench vdd_bench coarse sky130_fd_sc_hd__buf_2

Xdut ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd 0 randomizer

* the PFD with the pump's switch gates on its outputs, and the logic's input buffers
Xpfd refr divr up upb dn dnb win vdd 0 pfd
Cw_refr refr 0 4f
Cw_divr divr 0 4f
Cgate_up up 0 90f
Cgate_upb upb 0 90f
Cgate_dn dn 0 90f
Cgate_dnb dnb 0 90f
Xwin_load win 0 0 vdd_bench vdd_bench win_q sky130_fd_sc_hd__buf_2
Xbb_load bb 0 0 vdd_bench vdd_bench bb_q sky130_fd_sc_hd__buf_2
Xlost_load lost 0 0 vdd_bench vdd_bench lost_q sky130_fd_sc_hd__buf_2

.option method=trap klu

.control
set num_threads=1
let fault_count = 0
let lock = 46

* the codes of the four segments and the last cycle of each, which is measured with the one
* before, and code 0 in a run of its own
let codes = vector(5) * 0 + lock
compose last_cycle values 2 6 10 13
let codes[1] = lock - 4
let codes[2] = lock + 4
let codes[3] = 127
let codes[4] = 0
let spans = vector(5) * 0 - 1
let answers = vector(5) * 0 - 1
let sampler_lead = 0
let span_cycle0 = -1

foreach run 0 1 2
  if $run eq 1
    alterparam zero = 1
    reset
  end
  if $run eq 2
    alterparam zero = 0
    reset
  end

  save v(vdd_bench) v(ref) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4)
  + v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.end_first)
  + v(xdut.ref_late) v(bb)

  * Newton, gmin and source stepping take minutes on this operating point, so it comes from a
  * transient start.
  optran 0 0 0 100n 10u 0
  if $run eq 0
    tran 5p 144n 0 20p
  end
  if $run eq 1
    tran 5p 24n 0 20p
  end
  if $run eq 2
    tran 5p 14n 0 10p
  end
  let half = 0.5 * v(vdd_bench)[0]

  * Rising edges in order at the reference pin and at every tap. The line is idle before the
  * first edge and carries one pulse a cycle, so rise n at a tap is cycle n's pulse.
  foreach tap 0 1 2 3 4 5 6 7 8 9
    let rises = vector(32) * 0 - 1
    let count = 0
    let from = 0
    let more = 1
    while more
      let t_edge = -1
      meas tran t_edge when v(xdut.tap$tap)=$&half rise=1 td=$&from > /dev/null
      if (t_edge gt from) and (count lt 32)
        let rises[count] = t_edge
        let count = count + 1
        let from = t_edge + 1p
      else
        let more = 0
      end
    end
    let rises_tap$tap = rises
  end
  let edges = vector(32) * 0 - 1
  let count = 0
  let from = 0
  let more = 1
  while more
    let t_edge = -1
    meas tran t_edge when v(ref)=$&half rise=1 td=$&from > /dev/null
    if (t_edge gt from) and (count lt 32)
      let edges[count] = t_edge
      let count = count + 1
      let from = t_edge + 1p
    else
      let more = 0
    end
  end

  * code 0, cycle 0 only
  if $run eq 1
    if (rises_tap0[0] gt 0) and (rises_tap8[0] gt 0)
      let spans[4] = 1e9 * (rises_tap8[0] - rises_tap0[0])
      let span_ns = spans[4]
      echo "span_ns_code0 = $&span_ns"
    else
      let fault_count = fault_count + 1
      echo "case span_code0 failed: the pulse did not reach tap 8"
    end
  end

  * the 10 ps run measures cycle 0 only
  if $run eq 2
    if (rises_tap0[0] gt 0) and (rises_tap8[0] gt 0) and (span_cycle0 gt 0)
      let span_ns = 1e9 * (rises_tap8[0] - rises_tap0[0])
      let half_step_pct = 100 * (span_ns - span_cycle0) / span_cycle0
      echo "span_ns_step10ps = $&span_ns"
      echo "span_change_pct_half_step = $&half_step_pct"
      if abs(half_step_pct) ge 0.2
        let fault_count = fault_count + 1
        echo "case half step failed: the span moves $&half_step_pct % from a 20 to a 10 ps step"
      end
    else
      let fault_count = fault_count + 1
      echo "case half step failed: span meas failed"
    end
  end

  if $run eq 0
    let segment = 0
    while segment lt 4
      let this_code = codes[segment]
      set tag = "_code$&this_code"
      let settled = last_cycle[segment]
      let earlier = settled - 1
      let t_cycle = edges[settled]
      let span_a = rises_tap8[earlier] - rises_tap0[earlier]
      let span_b = rises_tap8[settled] - rises_tap0[settled]
      let plausible = (rises_tap8[settled] gt 0) and (span_b gt 2n) and (span_b lt 30n) and (span_a gt 2n) and (span_a lt 30n)
      if plausible
        let span_ns = 1e9 * span_b
        let settle_ps = 1e12 * (span_b - span_a)
        let spans[segment] = span_ns
        echo "span_ns$tag = $&span_ns"
        echo "span_settle_ps$tag = $&settle_ps"
        if segment eq 0
          let span_cycle0 = 1e9 * (rises_tap8[0] - rises_tap0[0])
        end
      else
        let fault_count = fault_count + 1
        echo "case span$tag failed: no pulse of cycle $&settled reached tap 8"
      end

      * The sampler is cleared on the falling edge, then clocked by the first pulse at tap 8
      * and fed the next edge through its matched path.
      if plausible
        let t_caught = -1
        let t_late = -1
        let bb_level = -1
        let from = t_cycle + 5.5n
        meas tran t_caught when v(xdut.end_first)=$&half rise=1 td=$&from > /dev/null
        meas tran t_late when v(xdut.ref_late)=$&half rise=1 td=$&from > /dev/null
        if t_caught gt 0
          let t_read = t_caught + 1n
          meas tran bb_level find v(bb) at=$&t_read > /dev/null
        end
        if (t_caught lt 0) or (t_late lt 0) or (bb_level lt -0.5)
          let fault_count = fault_count + 1
          echo "case sampler$tag failed: meas failed"
        else
          let answers[segment] = bb_level gt half
          let bb_bit = answers[segment]
          let clock_lead_ps = 1e12 * (t_late - t_caught)
          echo "bb$tag = $&bb_bit"
          echo "sampler_clock_lead_ps$tag = $&clock_lead_ps"
          if segment eq 0
            let sampler_lead = t_late - t_caught
          end
        end
      end
      let segment = segment + 1
    end

    * tap delays and pulse widths of cycle 2, at the lock code
    let t_tap0 = rises_tap0[2]
    let t_tap8 = rises_tap8[2]
    let t_fall0 = -1
    let t_fall8 = -1
    meas tran t_fall0 when v(xdut.tap0)=$&half fall=1 td=$&t_tap0 > /dev/null
    meas tran t_fall8 when v(xdut.tap8)=$&half fall=1 td=$&t_tap8 > /dev/null
    if (t_tap0 lt 0) or (t_tap8 lt 0) or (t_fall0 lt 0) or (t_fall8 lt 0)
      let fault_count = fault_count + 1
      echo "case pulse width failed: meas failed"
    else
      let width_tap0_ps = 1e12 * (t_fall0 - t_tap0)
      let width_tap8_ps = 1e12 * (t_fall8 - t_tap8)
      echo "width_ps_tap0 = $&width_tap0_ps"
      echo "width_ps_tap8 = $&width_tap8_ps"
    end
    foreach tap 1 2 3 4 5 6 7 9
      let tap_rises = rises_tap$tap
      let t_tap = tap_rises[2]
      if (t_tap lt 0) or (t_tap0 lt 0)
        let fault_count = fault_count + 1
        echo "case tap delay failed: no pulse at tap $tap"
      else
        let delay_ns = 1e9 * (t_tap - t_tap0)
        echo "delay_ns_tap$tap = $&delay_ns"
      end
    end
  end
end

* Span against code near the lock code: the codes for 10 ns and for 10.24 ns (102.5 MHz with the
* span 5% long), the step a code, and the span at which the sampler turns over
let measured = (spans[0] gt 0) and (spans[1] gt 0) and (spans[2] gt 0)
let span_pass = measured and (spans[1] gt spans[0]) and (spans[0] gt spans[2])
if span_pass
  let lowest = codes[1]
  let highest = codes[2]
  let wants = vector(2) * 0 + 10
  let wants[1] = 10.24
  let index = 0
  while index lt 2
    let want = wants[index]
    let found = -1
    if (spans[1] ge want) and (spans[0] le want)
      let found = lock - 4 + 4 * (spans[1] - want) / (spans[1] - spans[0])
    end
    if (spans[0] ge want) and (spans[2] le want)
      let found = lock + 4 * (spans[0] - want) / (spans[0] - spans[2])
    end
    set name = "code_for_span_10ns"
    if index eq 1
      set name = "code_for_span_10p24ns"
    end
    if found ge 0
      echo "$name = $&found"
    else
      echo "$name: the span is outside codes $&lowest to $&highest"
    end
    let index = index + 1
  end
  let step_pct = 100 * (spans[1] - spans[2]) / 8 / spans[0]
  echo "trim_step_pct = $&step_pct"
  if step_pct gt 1.5
    let span_pass = 0
    echo "case trim step failed: $&step_pct % a code near the lock code"
  end
  let threshold_ns = spans[0] + 1e9 * sampler_lead
  let offset_pct = 100 * (threshold_ns - 10) / spans[0]
  echo "bb_threshold_span_ns = $&threshold_ns"
  echo "sampler_offset_pct = $&offset_pct"
else
  echo "case span against code failed: the span does not fall with the code near the lock code"
end
let reach_pass = (spans[4] gt 1.1 * 10.256) and (spans[3] gt 0) and (spans[3] lt 0.9 * 9.756)
let bb_pass = (answers[1] eq 1) and (answers[2] eq 0)
echo "span_pass = $&span_pass"
echo "reach_pass = $&reach_pass"
echo "bb_pass = $&bb_pass"
if span_pass eq 0
  let fault_count = fault_count + 1
end
if reach_pass eq 0
  let fault_count = fault_count + 1
  echo "case range failed: codes 0 and 127 do not reach 97.5 and 102.5 MHz with 10% to spare"
end
if bb_pass eq 0
  let fault_count = fault_count + 1
  echo "case sampler failed: bb does not answer late 4 codes below and early 4 codes above the lock code"
end
echo "faults = $&fault_count"
.endc
.end
