randomizer order: lone reference pulses, a divider pulse on the reference pulse and one removed divider edge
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

* Reference and divider at 100 MHz, edge n at 5 + 10n ns, both starting high and falling once.
* Cycle 0 runs on the enables of the operating point and is not measured. The select takes
* taps 7 and 0 (all three bits together), cycles 1 and 2 giving the steady skews. The divider
* edge is missing in cycles 3 to 5, leads by 1.18, 1.28 and 1.38 ns in cycles 8 to 10, which
* lays its pulse on the reference pulse (Ts is about 1.26 ns at tt), and is missing again in
* cycle 13 (tap 7) and cycle 16 (tap 0) with normal cycles around them.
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
+ 190.1n 0)
Vdiv div_source 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 5n 0 5.1n {vdd} 10n {vdd}
+ 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0
+ 25.1n {vdd} 30n {vdd} 30.1n 0 65n 0 65.1n {vdd} 70n {vdd}
+ 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 83.82n 0
+ 83.92n {vdd} 88.82n {vdd} 88.92n 0 93.72n 0 93.82n {vdd} 98.72n {vdd}
+ 98.82n 0 103.62n 0 103.72n {vdd} 108.62n {vdd} 108.72n 0 115n 0
+ 115.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 130n {vdd}
+ 130.1n 0 145n 0 145.1n {vdd} 150n {vdd} 150.1n 0 155n 0
+ 155.1n {vdd} 160n {vdd} 160.1n 0 175n 0 175.1n {vdd} 180n {vdd}
+ 180.1n 0 185n 0 185.1n {vdd} 190n {vdd} 190.1n 0)
Vsel sel_source 0 PWL(0 0 5.5n 0 5.6n {vdd} 15.5n {vdd} 15.6n 0 35.5n 0
+ 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd}
+ 65.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n 0 95.5n 0
+ 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0 115.6n {vdd} 135.5n {vdd}
+ 135.6n 0 145.5n 0 145.6n {vdd} 155.5n {vdd} 155.6n 0 165.5n 0
+ 165.6n {vdd} 175.5n {vdd} 175.6n 0)
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2
Xsel0 sel_source 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 sel_source 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 sel_source 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2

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
save v(vdd_bench) v(ref) v(div) v(refr) v(divr) v(lost) v(xdut.tap0) v(xdut.tap8)

* Newton, gmin and source stepping take minutes on this operating point, so it comes from a
* transient start.
optran 0 0 0 100n 10u 0
tran 5p 188.5n 0 20p

let fault_count = 0
let half = 0.5 * v(vdd_bench)[0]
let period = 10n
let never = 1

* schedule: tap, and 0 normal, 1 lone reference pulse, 2 divider pulse on the reference pulse,
* 3 one divider edge removed between normal cycles
compose taps values 0 7 0 0 7 0 7 0 7 0 7 0 7 7 0 7 0 7 0
compose kinds values 0 0 0 1 1 1 0 0 2 2 2 0 0 3 0 0 3 0 0
let cycles = length(taps)

* rising edges at the reference pin
foreach net ref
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

* the divider pin's edge of each cycle, -1 where it was removed
let div_at = vector(cycles) * 0 - 1
let c = 0
while c lt cycles
  let from = rises_ref[c] - 0.5 * period
  let t_edge = -1
  meas tran t_edge when v(div)=$&half rise=1 td=$&from > /dev/null
  if (t_edge gt from) and (t_edge lt rises_ref[c] + 0.5 * period)
    let div_at[c] = t_edge
  end
  let c = c + 1
end

* the line's span from the first pulse on the line
let t_edge = -1
meas tran t_edge when v(xdut.tap0)=$&half rise=1 > /dev/null
let tap0_at = t_edge
let t_edge = -1
meas tran t_edge when v(xdut.tap8)=$&half rise=1 td=$&tap0_at > /dev/null
let slot = (t_edge - tap0_at) / 8
let span_ns = 1e9 * (t_edge - tap0_at)
echo "span_ns = $&span_ns"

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
let served = cycles - 1
if count_refr ne served
  let fault_count = fault_count + 1
  echo "$&count_refr refr edges against $&served served cycles"
end
let fault_count = fault_count + lone

* Refr edge p belongs to cycle p + 1. Each must come through its tap, within half a slot of tap
* 0's delay (cycle 2) plus k slots.
let delay0 = rises_refr[1] - rises_ref[2]
let skew_ps = vector(cycles) * 0
let late_ps = vector(cycles) * 0
let good = vector(cycles) * 0
let c = 1
while (c lt cycles) and (c le count_refr)
  let r = rises_refr[c - 1]
  let d = refr_mate[c - 1]
  let place = r - rises_ref[c] - delay0 - taps[c] * slot
  let kind = kinds[c]
  if abs(place) gt 0.5 * slot
    let place_ns = 1e9 * place
    echo "cycle $&c: refr lands $&place_ns ns off its tap"
  end
  if d lt 0
    echo "cycle $&c: refr without a divr"
  end
  if (abs(place) le 0.5 * slot) and (d gt 0)
    let late_ps[c] = 1e12 * (d - r)
    let good[c] = 1
    if (kind eq 0) and (div_at[c] gt 0)
      let skew_ps[c] = 1e12 * ((d - r) - (div_at[c] - rises_ref[c]))
    end
  end
  let c = c + 1
end

* normal cycles against cycles 2 (tap 0) and 1 (tap 7), within 5 ps
let c = 1
let normal_faults = 0
let recovery = vector(cycles) * 0
while c lt cycles
  let tap = taps[c]
  let steady = skew_ps[2]
  if tap eq 7
    let steady = skew_ps[1]
  end
  if kinds[c] eq 0
    let error_ps = skew_ps[c] - steady
    if good[c] and good[1] and good[2] and (abs(error_ps) le 5)
      let recovery[c] = 1
    else
      let normal_faults = normal_faults + 1
      echo "cycle $&c: normal cycle at tap $&tap off its steady skew"
    end
    if good[c]
      let skew = skew_ps[c]
      echo "skew_ps_cycle$&c = $&skew"
    end
  else
    let late = late_ps[c]
    if good[c]
      echo "divr_after_refr_ps_cycle$&c = $&late"
    end
    if (good[c] eq 0) or (late lt 0) or (late gt 1500)
      let normal_faults = normal_faults + 1
      echo "cycle $&c: no bounded pair for a missing or merged divider pulse"
    end
  end
  let c = c + 1
end
let steady0 = skew_ps[2]
let steady7 = skew_ps[1]
echo "steady_skew_ps_tap0 = $&steady0"
echo "steady_skew_ps_tap7 = $&steady7"
let lone_recovery_pass = recovery[6] and recovery[7]
let merged_recovery_pass = recovery[11] and recovery[12]
echo "lone_recovery_pass = $&lone_recovery_pass"
echo "merged_recovery_pass = $&merged_recovery_pass"
if lone_recovery_pass eq 0
  echo "case lone reference pulses failed: no clean recovery in cycles 6 and 7"
end
if merged_recovery_pass eq 0
  echo "case merged pulses failed: no clean recovery in cycles 11 and 12"
end
let fault_count = fault_count + normal_faults

* one divider edge removed at tap 7 (cycle 13) and at tap 0 (cycle 16): lost low before the
* pair, high after it, and the next two cycles normal
foreach removed 13 16
  let c = $removed
  let tap = taps[c]
  set tag = "_tap$&tap"
  let case_pass = good[c] and recovery[c + 1] and recovery[c + 2]
  let late = late_ps[c]
  if good[c]
    echo "l9_divr_after_refr_ps$tag = $&late"
  end
  if (late gt 1500) or (late lt 0)
    let case_pass = 0
  end
  if (recovery[c + 1] eq 0) or (recovery[c + 2] eq 0)
    echo "case l9$tag: the two cycles after the removed edge are not normal"
  end
  let lost_before = -1
  let t_before = rises_refr[c - 1] - 10p
  meas tran lost_before find v(lost) at=$&t_before > /dev/null
  let lost_rise = -1
  let from = rises_refr[c - 1]
  meas tran lost_rise when v(lost)=$&half rise=1 td=$&from > /dev/null
  let lost_fall = -1
  if lost_rise gt 0
    meas tran lost_fall when v(lost)=$&half fall=1 td=$&lost_rise > /dev/null
  end
  if (lost_before lt -0.5) or (lost_before gt half) or (lost_rise lt 0) or (lost_rise gt rises_ref[c + 1] + period)
    let case_pass = 0
    echo "case l9$tag: lost does not rise after the pair"
  else
    let lost_ns = 1e9 * (lost_rise - rises_refr[c - 1])
    echo "l9_lost_after_refr_ns$tag = $&lost_ns"
    if lost_fall gt 0
      let high_ns = 1e9 * (lost_fall - lost_rise)
      echo "l9_lost_high_ns$tag = $&high_ns"
    end
  end
  echo "l9_pass$tag = $&case_pass"
  if case_pass eq 0
    let fault_count = fault_count + 1
    echo "case l9$tag failed"
  end
end
echo "lone_edges = $&lone"
echo "faults = $&fault_count"
.endc
.end
