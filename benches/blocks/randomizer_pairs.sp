randomizer pairs: two ordered pulses at every tap and the skew through every tap, divider lead stepped
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* line trim code, bit 6 is coarse
.param code=46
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

* Reference and divider at 100 MHz, edge n at 5 + 10n ns. Both start high and fall once, so the
* registers clocked on the falling edge hold defined values before the first rising edge.
* Cycle 0 runs on the enables of the operating point and is not measured. Cycles 1 to 8 take
* taps 7, 0, 1 to 6 with the edges aligned, then taps 4, 3, 0 and 7 come with the divider 50,
* 100 and 150 ps ahead and 100 ps behind, each tap on the other set than in the aligned run.
* The select for cycle n is set 0.5 ns after edge n - 1.
Vref ref_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 10n {vdd}
+ 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd}
+ 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0
+ 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 85n 0
+ 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0
+ 115.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 130n {vdd}
+ 130.1n 0 135n 0 135.1n {vdd} 140n {vdd} 140.1n 0 145n 0
+ 145.1n {vdd} 150n {vdd} 150.1n 0 155n 0 155.1n {vdd} 160n {vdd}
+ 160.1n 0 165n 0 165.1n {vdd} 170n {vdd} 170.1n 0 175n 0
+ 175.1n {vdd} 180n {vdd} 180.1n 0 185n 0 185.1n {vdd} 190n {vdd}
+ 190.1n 0 195n 0 195.1n {vdd} 200n {vdd} 200.1n 0 205n 0
+ 205.1n {vdd} 210n {vdd} 210.1n 0 215n 0 215.1n {vdd} 220n {vdd}
+ 220.1n 0 225n 0 225.1n {vdd} 230n {vdd} 230.1n 0 235n 0
+ 235.1n {vdd} 240n {vdd} 240.1n 0 245n 0 245.1n {vdd} 250n {vdd}
+ 250.1n 0)
Vdiv div_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 10n {vdd}
+ 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd}
+ 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0
+ 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 85n 0
+ 85.1n {vdd} 90n {vdd} 90.1n 0 94.95n 0 95.05n {vdd} 99.95n {vdd}
+ 100.05n 0 104.95n 0 105.05n {vdd} 109.95n {vdd} 110.05n 0 114.95n 0
+ 115.05n {vdd} 119.95n {vdd} 120.05n 0 124.95n 0 125.05n {vdd} 129.95n {vdd}
+ 130.05n 0 134.9n 0 135n {vdd} 139.9n {vdd} 140n 0 144.9n 0
+ 145n {vdd} 149.9n {vdd} 150n 0 154.9n 0 155n {vdd} 159.9n {vdd}
+ 160n 0 164.9n 0 165n {vdd} 169.9n {vdd} 170n 0 174.85n 0
+ 174.95n {vdd} 179.85n {vdd} 179.95n 0 184.85n 0 184.95n {vdd} 189.85n {vdd}
+ 189.95n 0 194.85n 0 194.95n {vdd} 199.85n {vdd} 199.95n 0 204.85n 0
+ 204.95n {vdd} 209.85n {vdd} 209.95n 0 215.1n 0 215.2n {vdd} 220.1n {vdd}
+ 220.2n 0 225.1n 0 225.2n {vdd} 230.1n {vdd} 230.2n 0 235.1n 0
+ 235.2n {vdd} 240.1n {vdd} 240.2n 0 245.1n 0 245.2n {vdd} 250.1n {vdd}
+ 250.2n 0)
Vsel0 sel0_source 0 PWL(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0
+ 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd}
+ 55.6n 0 65.5n 0 65.6n {vdd} 75.5n {vdd} 75.6n 0 95.5n 0
+ 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0 115.6n {vdd} 125.5n {vdd}
+ 125.6n 0 135.5n 0 135.6n {vdd} 145.5n {vdd} 145.6n 0 155.5n 0
+ 155.6n {vdd} 165.5n {vdd} 165.6n 0 175.5n 0 175.6n {vdd} 185.5n {vdd}
+ 185.6n 0 195.5n 0 195.6n {vdd} 205.5n {vdd} 205.6n 0 215.5n 0
+ 215.6n {vdd} 225.5n {vdd} 225.6n 0 235.5n 0 235.6n {vdd})
Vsel1 sel1_source 0 PWL(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0 35.5n 0
+ 35.6n {vdd} 55.5n {vdd} 55.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd}
+ 85.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0
+ 115.6n {vdd} 125.5n {vdd} 125.6n 0 135.5n 0 135.6n {vdd} 145.5n {vdd}
+ 145.6n 0 155.5n 0 155.6n {vdd} 165.5n {vdd} 165.6n 0 175.5n 0
+ 175.6n {vdd} 185.5n {vdd} 185.6n 0 195.5n 0 195.6n {vdd} 205.5n {vdd}
+ 205.6n 0 215.5n 0 215.6n {vdd} 225.5n {vdd} 225.6n 0 235.5n 0
+ 235.6n {vdd})
Vsel2 sel2_source 0 PWL(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0 55.5n 0
+ 55.6n {vdd} 95.5n {vdd} 95.6n 0 115.5n 0 115.6n {vdd} 135.5n {vdd}
+ 135.6n 0 155.5n 0 155.6n {vdd} 175.5n {vdd} 175.6n 0 195.5n 0
+ 195.6n {vdd} 215.5n {vdd} 215.6n 0 235.5n 0 235.6n {vdd})
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2
Xsel0 sel0_source 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 sel1_source 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 sel2_source 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2

* randomizer on and trim mode off throughout
Xrnd vdd_bench 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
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
save v(vdd_bench) v(ref) v(div) v(refr) v(divr) v(lost) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2)
+ v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9)

* Newton, gmin and source stepping take minutes on this operating point, so it comes from a
* transient start.
optran 0 0 0 100n 10u 0
tran 5p 257.5n 0 20p

let fault_count = 0
let half = 0.5 * v(vdd_bench)[0]
let tstop = time[length(time) - 1]
let period = 10n
let never = 1

* schedule
compose taps values 0 7 0 1 2 3 4 5 6 4 3 0 7 4 3 0 7 4 3 0 7 4 3 0 7
compose case_first values 1 9 13 17 21
compose case_last values 8 12 16 20 24
let case_lead = vector(5) * 0
let case_lead[1] = 50
let case_lead[2] = 100
let case_lead[3] = 150
let case_lead[4] = -100
let cycles = length(taps)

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

* Rising edges at the outputs and at lost. Cycle 0 runs on the enables of the operating point,
* which can send it through any tap, so everything before the middle of cycle 1 is left out.
* Cycle 1 takes tap 7 and lands well after that.
let skip = rises_ref[1] + 0.5 * period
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
  echo "lost rose $&count_lost times in a run without a lost edge"
end

* line pulses: one group of pulses a cycle at each tap, split where the line is idle for over 3 ns
let cycle_width = vector(cycles) * 0 + 1
let cycle_gap = vector(cycles) * 0 + 1
let cycle_drift = vector(cycles) * 0
let cycle_drift_tap = vector(cycles) * 0 - 1
let separation0 = vector(cycles) * 0
let cycle_bad = vector(cycles) * 0
let tap_first = vector(10) * 0
let pulses_tap9 = 2
let width_tap9 = 1
let k = 0
foreach tap tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9
  let rises = vector(64) * 0
  let falls = vector(64) * 0
  let count_r = 0
  let count_f = 0
  let from = 0
  let more = 1
  while more
    let t_edge = -1
    meas tran t_edge when v(xdut.$tap)=$&half rise=1 td=$&from > /dev/null
    if (t_edge gt from) and (count_r lt 64)
      let rises[count_r] = t_edge
      let count_r = count_r + 1
      let from = t_edge + 1p
      let t_edge = -1
      meas tran t_edge when v(xdut.$tap)=$&half fall=1 td=$&from > /dev/null
      if t_edge gt from
        let falls[count_f] = t_edge
        let count_f = count_f + 1
        let from = t_edge + 1p
      else
        let more = 0
      end
    else
      let more = 0
    end
  end

  let pulses = vector(cycles) * 0
  let r1 = vector(cycles) * 0
  let f1 = vector(cycles) * 0
  let r2 = vector(cycles) * 0
  let f2 = vector(cycles) * 0
  let group = -1
  let last = -1
  let j = 0
  while j lt count_f
    let r = rises[j]
    if r - last gt 3n
      let group = group + 1
    end
    let last = r
    if group lt cycles
      if pulses[group] eq 0
        let r1[group] = r
        let f1[group] = falls[j]
      end
      if pulses[group] eq 1
        let r2[group] = r
        let f2[group] = falls[j]
      end
      let pulses[group] = pulses[group] + 1
    end
    let j = j + 1
  end
  let tap_first[k] = r1[1]
  let tap_width = 1

  * cycles whose pair has left the line before the run ends
  let c = 1
  while c lt cycles
    if (c lt count_ref) and (rises_ref[c] + 1.3 * period lt tstop)
      let n = pulses[c]
      let arrival = r1[c] - rises_ref[c]
      if k eq 9
        if n lt pulses_tap9
          let pulses_tap9 = n
        end
        if (n ge 1) and (f1[c] - r1[c] lt width_tap9)
          let width_tap9 = f1[c] - r1[c]
        end
      else
        if (n eq 2) and (arrival gt 0) and (arrival lt 1.5 * period)
          let width = f1[c] - r1[c]
          if f2[c] - r2[c] lt width
            let width = f2[c] - r2[c]
          end
          if width lt cycle_width[c]
            let cycle_width[c] = width
          end
          if width lt tap_width
            let tap_width = width
          end
          if r2[c] - f1[c] lt cycle_gap[c]
            let cycle_gap[c] = r2[c] - f1[c]
          end
          if k eq 0
            let separation0[c] = r2[c] - r1[c]
          end
          let drift = abs(r2[c] - r1[c] - separation0[c])
          if drift gt cycle_drift[c]
            let cycle_drift[c] = drift
            let cycle_drift_tap[c] = k
          end
        else
          let cycle_bad[c] = cycle_bad[c] + 1
          echo "cycle $&c: $tap carries $&n pulses"
        end
      end
    end
    let c = c + 1
  end
  if (k lt 9) and (tap_width lt 1)
    let width_ps = 1e12 * tap_width
    echo "min_width_ps_$tap = $&width_ps"
  end
  let k = k + 1
end
let slot = (tap_first[8] - tap_first[0]) / 8
let separation_ps = 1e12 * separation0[1]
echo "separation_ps_tap0_cycle1 = $&separation_ps"
let span_ns = 1e9 * (tap_first[8] - tap_first[0])
let slot_ns = 1e9 * slot
echo "span_ns = $&span_ns"
echo "slot_ns = $&slot_ns"
let pulses_tap9_min = pulses_tap9
let width_ps_tap9_min = 1e12 * width_tap9
echo "pulses_tap9_min = $&pulses_tap9_min"
echo "width_ps_tap9_min = $&width_ps_tap9_min"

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
      echo "refr at $&at_ns ns has no divr beside it"
      let lone_refr = lone_refr + 1
      let i = i + 1
    else
      let at_ns = 1e9 * d
      echo "divr at $&at_ns ns has no refr beside it"
      let lone_divr = lone_divr + 1
      let j = j + 1
    end
  end
end
let lone = lone_refr + lone_divr

* Refr edge p belongs to cycle p + 1. A pair is placed through its tap when its refr delay is
* within half a slot of tap 0's (cycle 2) plus k slots.
let served = cycles - 1
let skew_ps = vector(cycles) * 0
let skew_good = vector(cycles) * 0
let delay0 = rises_refr[1] - rises_ref[2]
let delay0_ns = 1e9 * delay0
echo "refr_delay_ns_tap0 = $&delay0_ns"
if count_refr ne served
  let fault_count = fault_count + 1
  echo "$&count_refr refr edges against $&served served cycles"
end
let p = 0
while (p lt count_refr) and (p + 1 lt cycles)
  let c = p + 1
  let r = rises_refr[p]
  let d = refr_mate[p]
  let place = r - rises_ref[c] - delay0 - taps[c] * slot
  if abs(place) lt 0.5 * slot
    if d gt 0
      let skew_ps[c] = 1e12 * ((d - r) - (rises_div[c] - rises_ref[c]))
      let skew_good[c] = 1
    end
  else
    let place_ns = 1e9 * place
    echo "cycle $&c: refr lands $&place_ns ns off its tap"
  end
  let p = p + 1
end

* figures by divider lead
let case = 0
while case lt length(case_first)
  let lead = case_lead[case]
  if lead ge 0
    set tag = "_lead$&lead"
  else
    let lag = -lead
    set tag = "_lag$&lag"
  end
  let first = case_first[case]
  let last = case_last[case]
  let edge_faults = 0
  let width = 1
  let gap = 1
  let drift = 0
  let drift_tap = -1
  let skew_sum = 0
  let skew_sum2 = 0
  let skew_max = -1e6
  let skew_min = 1e6
  let measured = 0
  let c = first
  while c le last
    let edge_faults = edge_faults + cycle_bad[c]
    if cycle_width[c] lt width
      let width = cycle_width[c]
    end
    if cycle_gap[c] lt gap
      let gap = cycle_gap[c]
    end
    if cycle_drift[c] gt drift
      let drift = cycle_drift[c]
      let drift_tap = cycle_drift_tap[c]
    end
    let tap = taps[c]
    if skew_good[c]
      let skew = skew_ps[c]
      echo "skew_ps_tap$&tap$tag = $&skew"
      let skew_sum = skew_sum + skew
      let skew_sum2 = skew_sum2 + skew * skew
      let measured = measured + 1
      if skew gt skew_max
        let skew_max = skew
      end
      if skew lt skew_min
        let skew_min = skew
      end
    else
      let edge_faults = edge_faults + 1
      echo "case$tag: no skew through tap $&tap in cycle $&c"
    end
    let c = c + 1
  end
  if width lt 1
    let min_width_ps = 1e12 * width
    let min_gap_ps = 1e12 * gap
    let drift_ps = 1e12 * drift
    echo "min_width_ps$tag = $&min_width_ps"
    echo "min_gap_ps$tag = $&min_gap_ps"
    echo "separation_drift_ps$tag = $&drift_ps"
    echo "separation_drift_tap$tag = $&drift_tap"
  end
  if measured gt 0
    let skew_mean = skew_sum / measured
    let skew_rms_ps = sqrt(abs(skew_sum2 / measured - skew_mean * skew_mean))
    let skew_spread_ps = skew_max - skew_min
    let worst_skew_ps = skew_max
    if abs(skew_min) gt abs(skew_max)
      let worst_skew_ps = skew_min
    end
    echo "skew_mean_ps$tag = $&skew_mean"
    echo "skew_rms_ps$tag = $&skew_rms_ps"
    echo "skew_spread_ps$tag = $&skew_spread_ps"
    echo "worst_skew_ps$tag = $&worst_skew_ps"
    if skew_spread_ps gt 5
      echo "case$tag failed: skew spread $&skew_spread_ps ps over its taps, above 5 ps"
      let fault_count = fault_count + 1
    end
  end
  echo "edge_faults$tag = $&edge_faults"
  if edge_faults gt 0
    echo "case$tag failed: $&edge_faults edge faults"
  end
  let fault_count = fault_count + edge_faults
  let case = case + 1
end
let unpaired = lone
echo "lone_edges = $&unpaired"
let fault_count = fault_count + lone
echo "faults = $&fault_count"
.endc
.end
