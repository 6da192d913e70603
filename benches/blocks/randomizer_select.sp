randomizer select: tap jumps between 7 and 0, turn-on and turn-off
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=10n

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* reference and divider aligned at the sources, through two kit inverters each
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p {period/2-100p} {period})
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Vdiv div_source 0 PULSE(0 {vdd} 5n 100p 100p {period/2-100p} {period})
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* enable after the edge of cycle 2, off after the edge of cycle 10
Vrnd rnd_source 0 PWL(0 0 {5.5n+2*period} 0 {5.6n+2*period} {vdd} {5.5n+10*period} {vdd} {5.6n+10*period} 0)
Xrnd rnd_source 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2

* all three select bits together, so the edges of cycles 3 to 9 take 0 7 7 0 7 0 7
Vsel sel_source 0 PWL(0 0 {5.5n+3*period} 0 {5.6n+3*period} {vdd} {5.5n+5*period} {vdd} {5.6n+5*period} 0
+ {5.5n+6*period} 0 {5.6n+6*period} {vdd} {5.5n+7*period} {vdd} {5.6n+7*period} 0
+ {5.5n+8*period} 0 {5.6n+8*period} {vdd})
Xsel0 sel_source 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 sel_source 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 sel_source 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2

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

* path per cycle: -1 bypass, else the tap. Cycle 3 is the first randomized cycle and runs on the
* operating point's select (tap 0). The logic's select reaches the mux one cycle late.
let path = vector(14)
let path[0] = -1
let path[1] = -1
let path[2] = -1
let path[3] = 0
let path[4] = 0
let path[5] = 7
let path[6] = 7
let path[7] = 0
let path[8] = 7
let path[9] = 0
let path[10] = 7
let path[11] = -1
let path[12] = -1
let path[13] = -1

* the reference skew of each path is a steady cycle: 1 for bypass, 4 for tap 0, 6 for tap 7
let reference_cycle = vector(14)
let reference_cycle[0] = 1
let reference_cycle[1] = 1
let reference_cycle[2] = 1
let reference_cycle[3] = 4
let reference_cycle[4] = 4
let reference_cycle[5] = 6
let reference_cycle[6] = 6
let reference_cycle[7] = 4
let reference_cycle[8] = 6
let reference_cycle[9] = 4
let reference_cycle[10] = 6
let reference_cycle[11] = 1
let reference_cycle[12] = 1
let reference_cycle[13] = 1

foreach period 10n 9.756n
  alterparam period = $period
  reset
  let tstop = 5n + 13 * $period + 2.5n
  tran 5p $&tstop 0 20p
  let this_period = $period
  if this_period gt 9.9n
    set tag = "_100mhz"
  else
    set tag = "_102mhz5"
  end

  * refr and divr rising edges at half supply
  let refr_up = v(refr) gt 0.9
  let divr_up = v(divr) gt 0.9
  let len = length(refr_up)
  let refr_rise = (refr_up[1,len-1] - refr_up[0,len-2]) gt 0
  let divr_rise = (divr_up[1,len-1] - divr_up[0,len-2]) gt 0
  let later = time[1,len-1]

  * each cycle's edges where its path puts them, one of each between this window and the next
  let expected = vector(15)
  let cycle = 0
  while cycle le 13
    let expected[cycle] = 5n + cycle * $period + 1.4n
    if path[cycle] ge 0
      let expected[cycle] = 5n + cycle * $period + 1.97n + path[cycle] * 1.24n
    end
    let cycle = cycle + 1
  end
  let expected[14] = tstop + 0.6n

  let skews = vector(14)
  let good = vector(14) * 0
  let cycle = 0
  while cycle le 13
    let start = 5n + cycle * $period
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
    let placed = (t_refr gt 0) and (t_divr gt 0) and (t_refr lt expected[cycle] + 0.6n) and (t_divr lt expected[cycle] + 0.6n)
    if once and placed and (t_ref gt 0) and (t_div gt 0)
      let skews[cycle] = 1e12 * ((t_divr - t_refr) - (t_div - t_ref))
      let good[cycle] = 1
    else
      let skews[cycle] = 1e6
      let t_expected = expected[cycle]
      echo "cycle$&cycle$tag: $&refr_count refr and $&divr_count divr edges, first refr at $&t_refr, expected $&t_expected"
    end
    let cycle = cycle + 1
  end

  * each cycle within 5 ps of its path's steady skew, which must itself be good
  let right = vector(14) * 0
  let cycle = 0
  while cycle le 13
    let steady = skews[reference_cycle[cycle]]
    let error_ps = skews[cycle] - steady
    if good[cycle] and good[reference_cycle[cycle]] and (abs(error_ps) le 5)
      let right[cycle] = 1
    end
    let skew = skews[cycle]
    echo "skew_ps_cycle$&cycle$tag = $&skew"
    let cycle = cycle + 1
  end
  let turn_on_pass = right[2] and right[3] and right[4]
  let select_0to7_pass = right[5] and right[8] and right[10]
  let select_7to0_pass = right[7] and right[9]
  let turn_off_pass = right[10] and right[11] and right[12] and right[13]
  let steady_pass = right[0] and right[1] and right[6]
  echo "turn_on_pass$tag = $&turn_on_pass"
  echo "select_0to7_pass$tag = $&select_0to7_pass"
  echo "select_7to0_pass$tag = $&select_7to0_pass"
  echo "turn_off_pass$tag = $&turn_off_pass"
  echo "steady_pass$tag = $&steady_pass"
end
.endc
.end
