randomizer select: tap jumps between 7 and 0, turn-on and turn-off, and the span 5% long at 102.5 MHz
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* line trim code, bit 6 is coarse; long selects the second stimulus
.param code=46
.param long=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* First stimulus, at the lock code: reference and divider aligned, edge n at 5 + 10n ns for
* cycles 0 to 11 and 9.756 ns apart from there. rnd_en is high at the operating point, falls
* after edge 0, rises after edges 2 and 11 and falls after edges 9 and 18, so cycles 2, 3, 11,
* 12 and 20 are bypassed and cycles 1, 10 and 19 dropped. The taps of cycles 4 to 9 and 13 to
* 18 are 0 7 7 0 0 7 (all three select bits together), each set 0.5 ns after the edge before
* its cycle.
* Second stimulus, at the code that makes the span 5% longer than 9.756 ns: 102.5 MHz with the
* randomizer on from the start, cycle 0 on the enables of the operating point, taps 7 0 7 0 in
* cycles 1 to 4 and the divider 100 ps ahead in cycles 1 and 2 and 100 ps behind in 3 and 4.
Vref_exact ref_exact 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 10n {vdd}
+ 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd}
+ 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0
+ 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 85n 0
+ 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0
+ 115.1n {vdd} 119.878n {vdd} 119.978n 0 124.756n 0 124.856n {vdd} 129.634n {vdd}
+ 129.734n 0 134.512n 0 134.612n {vdd} 139.39n {vdd} 139.49n 0 144.268n 0
+ 144.368n {vdd} 149.146n {vdd} 149.246n 0 154.024n 0 154.124n {vdd} 158.902n {vdd}
+ 159.002n 0 163.78n 0 163.88n {vdd} 168.658n {vdd} 168.758n 0 173.536n 0
+ 173.636n {vdd} 178.414n {vdd} 178.514n 0 183.292n 0 183.392n {vdd} 188.17n {vdd}
+ 188.27n 0 193.048n 0 193.148n {vdd} 197.926n {vdd} 198.026n 0 202.804n 0
+ 202.904n {vdd} 207.682n {vdd} 207.782n 0)
Vdiv_exact div_exact 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 10n {vdd}
+ 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd}
+ 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0
+ 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 85n 0
+ 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0
+ 115.1n {vdd} 119.878n {vdd} 119.978n 0 124.756n 0 124.856n {vdd} 129.634n {vdd}
+ 129.734n 0 134.512n 0 134.612n {vdd} 139.39n {vdd} 139.49n 0 144.268n 0
+ 144.368n {vdd} 149.146n {vdd} 149.246n 0 154.024n 0 154.124n {vdd} 158.902n {vdd}
+ 159.002n 0 163.78n 0 163.88n {vdd} 168.658n {vdd} 168.758n 0 173.536n 0
+ 173.636n {vdd} 178.414n {vdd} 178.514n 0 183.292n 0 183.392n {vdd} 188.17n {vdd}
+ 188.27n 0 193.048n 0 193.148n {vdd} 197.926n {vdd} 198.026n 0 202.804n 0
+ 202.904n {vdd} 207.682n {vdd} 207.782n 0)
Vsel_exact sel_exact 0 PWL(0 0 45.5n 0 45.6n {vdd} 65.5n {vdd} 65.6n 0 85.5n 0
+ 85.6n {vdd} 125.256n {vdd} 125.356n 0 135.012n 0 135.112n {vdd} 154.524n {vdd}
+ 154.624n 0 174.036n 0 174.136n {vdd})
Vrnd_exact rnd_exact 0 PWL(0 {vdd} 5.5n {vdd} 5.6n 0 25.5n 0 25.6n {vdd} 95.5n {vdd}
+ 95.6n 0 115.5n 0 115.6n {vdd} 183.792n {vdd} 183.892n 0)
Vref_long ref_long 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 9.878n {vdd}
+ 9.978n 0 14.756n 0 14.856n {vdd} 19.634n {vdd} 19.734n 0 24.512n 0
+ 24.612n {vdd} 29.39n {vdd} 29.49n 0 34.268n 0 34.368n {vdd} 39.146n {vdd}
+ 39.246n 0 44.024n 0 44.124n {vdd} 48.902n {vdd} 49.002n 0)
Vdiv_long div_long 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 4.9n 0 5n {vdd} 9.778n {vdd}
+ 9.878n 0 14.656n 0 14.756n {vdd} 19.534n {vdd} 19.634n 0 24.412n 0
+ 24.512n {vdd} 29.29n {vdd} 29.39n 0 34.368n 0 34.468n {vdd} 39.246n {vdd}
+ 39.346n 0 44.124n 0 44.224n {vdd} 49.002n {vdd} 49.102n 0)
Vsel_long sel_long 0 PWL(0 {vdd} 15.256n {vdd} 15.356n 0 25.012n 0 25.112n {vdd} 34.768n {vdd}
+ 34.868n 0)
Vrnd_long rnd_long 0 {vdd}
Vlong long_source 0 {vdd*long}
Xlong long_source 0 0 vdd_bench vdd_bench long_sel sky130_fd_sc_hd__buf_2

Xref_mux ref_exact ref_long long_sel 0 0 vdd_bench vdd_bench ref_source sky130_fd_sc_hd__mux2_1
Xdiv_mux div_exact div_long long_sel 0 0 vdd_bench vdd_bench div_source sky130_fd_sc_hd__mux2_1
Xsel_mux sel_exact sel_long long_sel 0 0 vdd_bench vdd_bench sel_source sky130_fd_sc_hd__mux2_1
Xrnd_mux rnd_exact rnd_long long_sel 0 0 vdd_bench vdd_bench rnd_source sky130_fd_sc_hd__mux2_1
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2
Xsel0 sel_source 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 sel_source 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 sel_source 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2
Xrnd rnd_source 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
Xtrim_mode 0 0 0 vdd_bench vdd_bench trim_mode sky130_fd_sc_hd__buf_2
Vtrim0 trim0_source 0 {vdd*bit0}
Vtrim1 trim1_source 0 {vdd*bit1}
Vtrim2 trim2_source 0 {vdd*bit2}
Vtrim3 trim3_source 0 {vdd*bit3}
Vtrim4 trim4_source 0 {vdd*bit4}
Vtrim5 trim5_source 0 {vdd*bit5}
Vcoarse coarse_source 0 {vdd*bit6}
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
save v(vdd_bench) v(ref) v(div) v(refr) v(divr) v(lost) v(xdut.tap0) v(xdut.tap8)
let fault_count = 0
let never = 1

* steady skews of the first run at 102.5 MHz, the reference for the long span
let steady_tap0_fast = 1e6
let steady_tap7_fast = 1e6

foreach run 0 1
  if $run eq 0
    set tag = "_exact"
    alterparam code = 46
    alterparam long = 0
  else
    set tag = "_long"
    alterparam code = 43
    alterparam long = 1
  end
  reset

  * Newton, gmin and source stepping take minutes on this operating point, so it comes from a
  * transient start.
  optran 0 0 0 100n 10u 0
  if $run eq 0
    tran 5p 204.5n 0 20p
    * path of each cycle (8 bypass, 9 dropped, else the tap) and its steady reference cycle
    compose path values 9 9 8 8 0 7 7 0 0 7 9 8 8 0 7 7 0 0 7 9 8
    compose steady values 0 0 2 2 8 6 6 8 8 6 0 2 2 17 15 15 17 17 15 0 2
  else
    tran 5p 47.5n 0 20p
    compose path values 9 7 0 7 0
    compose steady values 0 0 0 0 0
  end
  let half = 0.5 * v(vdd_bench)[0]
  let cycles = length(path)

  * rising edges at the pins
  foreach net ref div
    let rises = vector(64) * 0
    let count = 0
    let from = 0
    let more = 1
    while more
      let t_edge = -1
      meas tran t_edge when v($net)=$&half rise=1 td=$&from > /dev/null
      if (t_edge gt from) and (count lt 64)
        let rises[count] = t_edge
        let count = count + 1
        let from = t_edge + 1p
      else
        let more = 0
      end
    end
    let rises_$net = rises
    let count_$net = count
  end

  * Rising edges at the outputs and at lost. Cycle 0 runs on the enables of the operating
  * point, which can send it through any tap. In the first run nothing of it is left by edge 2,
  * and in the second everything before the middle of cycle 1 is left out (cycle 1 takes tap 7).
  let skip = rises_ref[2]
  if $run eq 1
    let skip = rises_ref[1] + 0.5 * 9.756n
  end
  foreach net refr divr lost
    let rises = vector(64) * 0
    let count = 0
    let from = skip
    let more = 1
    while more
      let t_edge = -1
      meas tran t_edge when v($net)=$&half rise=1 td=$&from > /dev/null
      if (t_edge gt from) and (count lt 64)
        let rises[count] = t_edge
        let count = count + 1
        let from = t_edge + 1p
      else
        let more = 0
      end
    end
    let rises_$net = rises
    let count_$net = count
  end
  if count_lost gt 0
    let fault_count = fault_count + 1
    echo "run$tag: lost rose $&count_lost times"
  end

  * span from the first pulse on the line
  let t_edge = -1
  meas tran t_edge when v(xdut.tap0)=$&half rise=1 > /dev/null
  let tap0_at = t_edge
  let t_edge = -1
  meas tran t_edge when v(xdut.tap8)=$&half rise=1 td=$&tap0_at > /dev/null
  let slot = (t_edge - tap0_at) / 8
  let span_ns = 1e9 * (t_edge - tap0_at)
  echo "span_ns$tag = $&span_ns"

  * Each refr with the divr beside it: the two pair when neither has a second edge of its own kind
  * before the other and they are less than 4 ns apart. An edge left alone is a fault, and refr
  * edge i belongs to the i-th cycle that is served.
  let refr_mate = vector(64) * 0 - 1
  let lone_refr = 0
  let lone_divr = 0
  let i = 0
  let j = 0
  while (i lt count_refr) or (j lt count_divr)
    let next_r = never
    let next_d = never
    let r = never
    let d = never
    if i lt count_refr
      let r = rises_refr[i]
    end
    if j lt count_divr
      let d = rises_divr[j]
    end
    if i + 1 lt count_refr
      let next_r = rises_refr[i + 1]
    end
    if j + 1 lt count_divr
      let next_d = rises_divr[j + 1]
    end
    if (r lt next_d) and (d lt next_r) and (abs(d - r) lt 4n)
      let refr_mate[i] = d
      let i = i + 1
      let j = j + 1
    else
      if r lt d
        let at_ns = 1e9 * r
        echo "run$tag: refr at $&at_ns ns has no divr beside it"
        let lone_refr = lone_refr + 1
        let i = i + 1
      else
        let at_ns = 1e9 * d
        echo "run$tag: divr at $&at_ns ns has no refr beside it"
        let lone_divr = lone_divr + 1
        let j = j + 1
      end
    end
  end
  let lone = lone_refr + lone_divr
  let fault_count = fault_count + lone

  * Refr edges go to the cycles that are not dropped, in order. A bypass refr must land within
  * 0.3 ns of the first bypass refr's delay, a decoded one within half a slot of the first
  * decoded refr's delay plus the tap difference in slots.
  let skew_ps = vector(cycles) * 0
  let good = vector(cycles) * 0
  let bypass_delay = -1
  let decoded_delay = -1
  let decoded_tap = 0
  let p = 0
  let c = 0
  while c lt cycles
    if path[c] lt 9
      if p lt count_refr
        let r = rises_refr[p]
        let d = refr_mate[p]
        let delay = r - rises_ref[c]
        let placed = 0
        if path[c] eq 8
          if bypass_delay lt 0
            let bypass_delay = delay
          end
          let placed = (abs(delay - bypass_delay) lt 0.3n) and (delay gt 0) and (delay lt 3n)
        else
          if decoded_delay lt 0
            let decoded_delay = delay
            let decoded_tap = path[c]
          end
          let placed = (abs(delay - decoded_delay - (path[c] - decoded_tap) * slot) lt 0.5 * slot) and (delay gt 0) and (delay lt 13n)
        end
        if placed and (d gt 0)
          let skew_ps[c] = 1e12 * ((d - r) - (rises_div[c] - rises_ref[c]))
          let good[c] = 1
        end
        if d lt 0
          echo "run$tag: cycle $&c gives refr without a divr"
        end
        if placed eq 0
          let delay_ns = 1e9 * delay
          echo "run$tag: cycle $&c gives refr $&delay_ns ns after its edge, off its path"
        end
      else
        echo "run$tag: cycle $&c has no pair"
      end
      let p = p + 1
    end
    let c = c + 1
  end
  if count_refr ne p
    let fault_count = fault_count + 1
    echo "run$tag: $&count_refr refr edges against $&p cycles that are not dropped"
  end

  * each cycle within 5 ps of its path's steady skew
  let right = vector(cycles) * 0
  let c = 0
  while c lt cycles
    if path[c] lt 9
      let skew = skew_ps[c]
      echo "skew_ps_cycle$&c$tag = $&skew"
      if $run eq 0
        let reference = skew_ps[steady[c]]
        let reference_good = good[steady[c]]
      else
        let reference = steady_tap0_fast
        if path[c] eq 7
          let reference = steady_tap7_fast
        end
        let reference_good = reference lt 1e5
      end
      let error_ps = skew - reference
      if good[c] and reference_good and (abs(error_ps) le 5)
        let right[c] = 1
      else
        if good[c]
          echo "run$tag: cycle $&c skew $&skew ps, $&error_ps ps off its steady skew"
        end
      end
    end
    let c = c + 1
  end

  if $run eq 0
    let steady_tap0_fast = skew_ps[17]
    let steady_tap7_fast = skew_ps[15]
    if (good[17] eq 0) or (good[15] eq 0)
      let steady_tap0_fast = 1e6
      let steady_tap7_fast = 1e6
    end
    let turn_on_pass_100mhz = right[2] and right[3] and right[4]
    let select_0to7_pass_100mhz = right[5] and right[9]
    let select_7to0_pass_100mhz = right[7]
    let steady_pass_100mhz = right[6] and right[8]
    let turn_off_pass_100mhz = right[9] and right[11]
    let turn_on_pass_102mhz5 = right[11] and right[12] and right[13]
    let select_0to7_pass_102mhz5 = right[14] and right[18]
    let select_7to0_pass_102mhz5 = right[16]
    let steady_pass_102mhz5 = right[15] and right[17]
    let turn_off_pass_102mhz5 = right[18] and right[20]
    echo "turn_on_pass_100mhz = $&turn_on_pass_100mhz"
    echo "turn_on_pass_102mhz5 = $&turn_on_pass_102mhz5"
    echo "select_0to7_pass_100mhz = $&select_0to7_pass_100mhz"
    echo "select_0to7_pass_102mhz5 = $&select_0to7_pass_102mhz5"
    echo "select_7to0_pass_100mhz = $&select_7to0_pass_100mhz"
    echo "select_7to0_pass_102mhz5 = $&select_7to0_pass_102mhz5"
    echo "steady_pass_100mhz = $&steady_pass_100mhz"
    echo "steady_pass_102mhz5 = $&steady_pass_102mhz5"
    echo "turn_off_pass_100mhz = $&turn_off_pass_100mhz"
    echo "turn_off_pass_102mhz5 = $&turn_off_pass_102mhz5"
    let failed = 0
    if turn_on_pass_100mhz eq 0
      let failed = failed + 1
      echo "case turn_on_100mhz failed"
    end
    if turn_on_pass_102mhz5 eq 0
      let failed = failed + 1
      echo "case turn_on_102mhz5 failed"
    end
    if select_0to7_pass_100mhz eq 0
      let failed = failed + 1
      echo "case select_0to7_100mhz failed"
    end
    if select_0to7_pass_102mhz5 eq 0
      let failed = failed + 1
      echo "case select_0to7_102mhz5 failed"
    end
    if select_7to0_pass_100mhz eq 0
      let failed = failed + 1
      echo "case select_7to0_100mhz failed"
    end
    if select_7to0_pass_102mhz5 eq 0
      let failed = failed + 1
      echo "case select_7to0_102mhz5 failed"
    end
    if steady_pass_100mhz eq 0
      let failed = failed + 1
      echo "case steady_100mhz failed"
    end
    if steady_pass_102mhz5 eq 0
      let failed = failed + 1
      echo "case steady_102mhz5 failed"
    end
    if turn_off_pass_100mhz eq 0
      let failed = failed + 1
      echo "case turn_off_100mhz failed"
    end
    if turn_off_pass_102mhz5 eq 0
      let failed = failed + 1
      echo "case turn_off_102mhz5 failed"
    end
    let fault_count = fault_count + failed
  else
    let select_7to0_pass_long_lead100 = right[2]
    let select_7to0_pass_long_lag100 = right[4]
    let select_0to7_pass_long = right[1] and right[3]
    echo "select_7to0_pass_long_lead100 = $&select_7to0_pass_long_lead100"
    echo "select_7to0_pass_long_lag100 = $&select_7to0_pass_long_lag100"
    echo "select_0to7_pass_long = $&select_0to7_pass_long"
    if select_7to0_pass_long_lead100 eq 0
      let fault_count = fault_count + 1
      echo "case select_7to0_long_lead100 failed"
    end
    if select_7to0_pass_long_lag100 eq 0
      let fault_count = fault_count + 1
      echo "case select_7to0_long_lag100 failed"
    end
    if select_0to7_pass_long eq 0
      let fault_count = fault_count + 1
      echo "case select_0to7_long failed"
    end
  end
end
echo "faults = $&fault_count"
.endc
.end
