randomizer pairs: divider lead swept, pair at every tap and skew through every tap
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* lead_ps is how far div rises ahead of ref at the source, negative for a lag
.param lead_ps=0
.param lead={lead_ps*1p}

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* reference and divider through two kit inverters each
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Vdiv div_source 0 PULSE(0 {vdd} {5n-lead} 100p 100p 4.9n 10n)
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* randomizer on from the start, sel stepping 0 to 7 at 0.5 ns after each reference edge from 15 ns
Vrnd rnd_source 0 {vdd}
Xrnd rnd_source 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
Vsel0 sel0_source 0 PWL(0 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n {vdd})
Vsel1 sel1_source 0 PWL(0 0 25.5n 0 25.6n {vdd} 45.5n {vdd} 45.6n 0 65.5n 0 65.6n {vdd})
Vsel2 sel2_source 0 PWL(0 0 45.5n 0 45.6n {vdd})
Xsel0 sel0_source 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 sel1_source 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 sel2_source 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2

* trim code 56
Xtrim0 0 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2
Xtrim1 0 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
Xtrim2 0 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
Xtrim3 vdd_bench 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
Xtrim4 vdd_bench 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
Xtrim5 vdd_bench 0 0 vdd_bench vdd_bench trim5 sky130_fd_sc_hd__buf_2

Xdut ref div sel0 sel1 sel2 rnd_en trim0 trim1 trim2 trim3 trim4 trim5 refr divr bb vdd 0 randomizer

* PFD clock inputs and the logic's buffer
Xrefr_load refr vdd_bench vdd_bench 0 0 vdd_bench vdd_bench refr_q sky130_fd_sc_hd__dfrtp_1
Xdivr_load divr vdd_bench vdd_bench 0 0 vdd_bench vdd_bench divr_q sky130_fd_sc_hd__dfrtp_1
Cw_refr refr 0 10f
Cw_divr divr 0 10f
Xbb_load bb 0 0 vdd_bench vdd_bench bb_q sky130_fd_sc_hd__buf_2

.option method=trap klu

.control
set num_threads=1
set failures = 0

* cycle n starts at 5 + 10n ns. The operating point already has the randomizer on with tap 0, so
* cycles 0 and 1 use tap 0 too, and cycle k + 2 uses tap k because the select lags by one cycle.
foreach lead 0 50 100 150 -100
  alterparam lead_ps = $lead
  reset
  tran 5p 107n 0 20p
  if $lead ge 0
    set tag = "_lead$lead"
  else
    let lag = -($lead)
    set tag = "_lag$&lag"
  end
  set case_faults = 0

  * two separate pulses at each tap and the line end, cycles 2 to 8
  let min_width_ps = 1e6
  let min_gap_ps = 1e6
  let drift_ps = 0
  let drift_net = -1
  let end_shift_ps = 0
  let cycle = 2
  while cycle le 8
    let start = 5n + cycle * 10n
    let index = 0
    let separation0 = 0
    foreach net tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 line_end
      let td = start + index * 1.23n
      let r1 = -1
      let r2 = -1
      let r3 = -1
      let f1 = -1
      let f2 = -1
      meas tran r1 when v(xdut.$net)=0.9 rise=1 td=$&td > /dev/null
      meas tran r2 when v(xdut.$net)=0.9 rise=2 td=$&td > /dev/null
      meas tran r3 when v(xdut.$net)=0.9 rise=3 td=$&td > /dev/null
      meas tran f1 when v(xdut.$net)=0.9 fall=1 td=$&td > /dev/null
      meas tran f2 when v(xdut.$net)=0.9 fall=2 td=$&td > /dev/null
      let ordered = (r1 gt 0) and (f1 gt r1) and (r2 gt f1) and (f2 gt r2) and (r2 lt r1 + 2n)
      let alone = (r3 lt 0) or (r3 gt td + 5n)
      if ordered and alone
        let width_ps = 1e12 * (f1 - r1)
        if width_ps lt min_width_ps
          let min_width_ps = width_ps
        end
        let width_ps = 1e12 * (f2 - r2)
        if width_ps lt min_width_ps
          let min_width_ps = width_ps
        end
        let gap_ps = 1e12 * (r2 - f1)
        if gap_ps lt min_gap_ps
          let min_gap_ps = gap_ps
        end
        let separation = r2 - r1
        if index eq 0
          let separation0 = separation
        end
        let shift_ps = 1e12 * abs(separation - separation0)
        if shift_ps gt drift_ps
          let drift_ps = shift_ps
          let drift_net = index
        end
        if index eq 8
          let end_shift_ps = end_shift_ps + 1e12 * (separation - separation0) / 7
        end
      else
        let faults = $case_faults + 1
        set case_faults = "$&faults"
        echo "case$tag: cycle $&cycle at $net does not carry two ordered pulses"
      end
      let index = index + 1
    end
    let cycle = cycle + 1
  end

  * one refr and one divr edge in each cycle's window, skew against the pins
  let refr_up = v(refr) gt 0.9
  let divr_up = v(divr) gt 0.9
  let len = length(refr_up)
  let refr_rise = (refr_up[1,len-1] - refr_up[0,len-2]) gt 0
  let divr_rise = (divr_up[1,len-1] - divr_up[0,len-2]) gt 0
  let later = time[1,len-1]
  let expected = vector(11)
  let cycle = 0
  while cycle le 10
    let expected[cycle] = 5n + cycle * 10n + 1.97n
    if cycle ge 2
      let expected[cycle] = expected[cycle] + (cycle - 2) * 1.24n
    end
    let cycle = cycle + 1
  end
  let skews = vector(8)
  let cycle = 1
  while cycle le 9
    let start = 5n + cycle * 10n
    let td_pin = start - 1n
    let td_out = expected[cycle] - 0.6n
    let td_next = expected[cycle + 1] - 0.6n
    let window = (later gt td_out) * (later lt td_next)
    let refr_count = mean(refr_rise * window) * (len - 1)
    let divr_count = mean(divr_rise * window) * (len - 1)
    let t_ref = -1
    let t_div = -1
    let t_refr = -1
    let t_divr = -1
    meas tran t_ref when v(ref)=0.9 rise=1 td=$&td_pin > /dev/null
    meas tran t_div when v(div)=0.9 rise=1 td=$&td_pin > /dev/null
    meas tran t_refr when v(refr)=0.9 rise=1 td=$&td_out > /dev/null
    meas tran t_divr when v(divr)=0.9 rise=1 td=$&td_out > /dev/null
    let once = (abs(refr_count - 1) lt 0.5) and (abs(divr_count - 1) lt 0.5)
    let placed = (t_ref gt 0) and (t_div gt 0) and (t_refr gt 0) and (t_divr gt 0) and (t_refr lt td_next) and (t_divr lt td_next)
    if once and placed
      let skew_ps = 1e12 * ((t_divr - t_refr) - (t_div - t_ref))
      if cycle eq 1
        echo "skew_ps_tap0_repeat$tag = $&skew_ps"
      else
        let tap = cycle - 2
        let skews[tap] = skew_ps
        echo "skew_ps_tap$&tap$tag = $&skew_ps"
      end
    else
      if cycle ge 2
        let skews[cycle - 2] = 1e6
      end
      let faults = $case_faults + 1
      set case_faults = "$&faults"
      echo "case$tag: cycle $&cycle gives $&refr_count refr and $&divr_count divr edges in its window"
    end
    let cycle = cycle + 1
  end

  let skew_mean = mean(skews)
  let skew_rms_ps = sqrt(mean((skews - skew_mean) * (skews - skew_mean)))
  let skew_span_ps = vecmax(skews) - vecmin(skews)
  if abs(vecmin(skews)) gt vecmax(skews)
    let worst_skew_ps = vecmin(skews)
  else
    let worst_skew_ps = vecmax(skews)
  end
  let pass = ($case_faults eq 0) and (skew_span_ps le 5)
  echo "min_width_ps$tag = $&min_width_ps"
  echo "min_gap_ps$tag = $&min_gap_ps"
  echo "separation_drift_ps$tag = $&drift_ps"
  echo "separation_drift_net$tag = $&drift_net"
  echo "separation_shift_ps_line_end$tag = $&end_shift_ps"
  echo "worst_skew_ps$tag = $&worst_skew_ps"
  echo "skew_rms_ps$tag = $&skew_rms_ps"
  echo "skew_spread_ps$tag = $&skew_span_ps"
  echo "edge_faults$tag = $case_faults"
  echo "pass$tag = $&pass"
  let total = $failures + $case_faults
  set failures = "$&total"
end
echo "edge_faults = $failures"
.endc
.end
