randomizer order: lone reference pulses and a divider pulse on the reference pulse
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tap=0
.param bit0={tap-2*floor(tap/2)}
.param bit1={floor(tap/2)-2*floor(tap/4)}
.param bit2={floor(tap/4)-2*floor(tap/8)}

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* reference every 10 ns from 5 ns, through two kit inverters
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2

* divider aligned, missing in cycles 4 to 6, leading by 0.65, 0.75 and 0.85 ns in cycles 10 to 12
Vdiv div_source 0 PWL(0 0 5.00n 0 5.10n {vdd} 10.00n {vdd} 10.10n 0 
+ 15.00n 0 15.10n {vdd} 20.00n {vdd} 20.10n 0 25.00n 0 25.10n {vdd} 30.00n {vdd} 30.10n 0 
+ 35.00n 0 35.10n {vdd} 40.00n {vdd} 40.10n 0 75.00n 0 75.10n {vdd} 80.00n {vdd} 80.10n 0 
+ 85.00n 0 85.10n {vdd} 90.00n {vdd} 90.10n 0 95.00n 0 95.10n {vdd} 100.00n {vdd} 100.10n 0 
+ 104.35n 0 104.45n {vdd} 109.35n {vdd} 109.45n 0 
+ 114.25n 0 114.35n {vdd} 119.25n {vdd} 119.35n 0 
+ 124.15n 0 124.25n {vdd} 129.15n {vdd} 129.25n 0 
+ 135.00n 0 135.10n {vdd} 140.00n {vdd} 140.10n 0 
+ 145.00n 0 145.10n {vdd} 150.00n {vdd} 150.10n 0 
+ 155.00n 0 155.10n {vdd} 160.00n {vdd} 160.10n 0 
+ 165.00n 0 165.10n {vdd} 170.00n {vdd} 170.10n 0)
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* randomizer on from the start, one tap throughout
Vrnd rnd_source 0 {vdd}
Xrnd rnd_source 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
Vsel0 sel0_source 0 {vdd*bit0}
Vsel1 sel1_source 0 {vdd*bit1}
Vsel2 sel2_source 0 {vdd*bit2}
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

* cycle n starts at 5 + 10n ns. The operating point has the randomizer on, cycle 0 runs on its
* select (tap 0) and cycle 3 is the steady reference for the skew.
foreach tap 0 7
  alterparam tap = $tap
  reset
  tran 5p 167n 0 20p
  set tag = "_tap$tap"

  let refr_up = v(refr) gt 0.9
  let divr_up = v(divr) gt 0.9
  let len = length(refr_up)
  let refr_rise = (refr_up[1,len-1] - refr_up[0,len-2]) gt 0
  let divr_rise = (divr_up[1,len-1] - divr_up[0,len-2]) gt 0
  let later = time[1,len-1]

  let expected = vector(17)
  let cycle = 0
  while cycle le 16
    let expected[cycle] = 5n + cycle * 10n + 1.97n + $tap * 1.24n
    let cycle = cycle + 1
  end
  let expected[0] = 6.97n

  let refr_counts = vector(16)
  let divr_counts = vector(16)
  let skews = vector(16)
  let cycle = 0
  while cycle le 15
    let start = 5n + cycle * 10n
    let td_pin = start - 1.5n
    let td_out = expected[cycle] - 0.6n
    let td_next = expected[cycle + 1] - 0.6n
    let window = (later gt td_out) * (later lt td_next)
    let refr_counts[cycle] = mean(refr_rise * window) * (len - 1)
    let divr_counts[cycle] = mean(divr_rise * window) * (len - 1)
    let t_ref = -1
    let t_div = -1
    let t_refr = -1
    let t_divr = -1
    meas tran t_ref when v(ref)=0.9 rise=1 td=$&td_pin > /dev/null
    meas tran t_div when v(div)=0.9 rise=1 td=$&td_pin > /dev/null
    meas tran t_refr when v(refr)=0.9 rise=1 td=$&td_out > /dev/null
    meas tran t_divr when v(divr)=0.9 rise=1 td=$&td_out > /dev/null
    let refr_count = refr_counts[cycle]
    let divr_count = divr_counts[cycle]
    let once = (abs(refr_count - 1) lt 0.5) and (abs(divr_count - 1) lt 0.5)
    let placed = (t_ref gt 0) and (t_div gt 0) and (t_refr gt 0) and (t_divr gt 0) and (t_refr lt td_next) and (t_divr lt td_next)
    let skews[cycle] = 1e6
    if once and placed
      let skews[cycle] = 1e12 * ((t_divr - t_refr) - (t_div - t_ref))
      let skew = skews[cycle]
      echo "cycle$&cycle$tag: one refr and one divr edge, skew $&skew ps"
    else
      echo "cycle$&cycle$tag: $&refr_count refr and $&divr_count divr edges in the window"
    end
    let cycle = cycle + 1
  end

  * normal cycles: one edge each, refr first, skew within 5 ps of cycle 3
  let steady = skews[3]
  let normal = (skews lt 1e5) * (steady lt 1e5) * (abs(skews - steady) le 5)
  let lone_recovery_pass = normal[7] and normal[8] and normal[9]
  let merged_recovery_pass = normal[13] and normal[14] and normal[15]
  let lone_divr_edges = divr_counts[4] + divr_counts[5] + divr_counts[6]
  let lone_refr_edges = refr_counts[4] + refr_counts[5] + refr_counts[6]
  let merged_divr_edges = divr_counts[10] + divr_counts[11] + divr_counts[12]
  let merged_refr_edges = refr_counts[10] + refr_counts[11] + refr_counts[12]
  if steady lt 1e5
    echo "steady_skew_ps$tag = $&steady"
  else
    echo "steady_cycle_valid$tag = 0"
  end
  echo "lone_refr_edges$tag = $&lone_refr_edges"
  echo "lone_divr_edges$tag = $&lone_divr_edges"
  echo "merged_refr_edges$tag = $&merged_refr_edges"
  echo "merged_divr_edges$tag = $&merged_divr_edges"
  echo "lone_recovery_pass$tag = $&lone_recovery_pass"
  echo "merged_recovery_pass$tag = $&merged_recovery_pass"
end
.endc
.end
