randomizer line: span against trim code, tap delays and the bang-bang sampler
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code=46
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* supplies, the block through 0.5 ohm
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vbench vdd_bench 0 {vdd}

* reference and divider through two kit inverters each, aligned at the pins
Vref ref_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xref_drive1 ref_source 0 0 vdd_bench vdd_bench ref_n sky130_fd_sc_hd__inv_2
Xref_drive2 ref_n 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__inv_2
Vdiv div_source 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Xdiv_drive1 div_source 0 0 vdd_bench vdd_bench div_n sky130_fd_sc_hd__inv_2
Xdiv_drive2 div_n 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__inv_2

* randomizer on from the start, tap 0
Vrnd rnd_source 0 {vdd}
Xrnd rnd_source 0 0 vdd_bench vdd_bench rnd_en sky130_fd_sc_hd__buf_2
Xsel0 0 0 0 vdd_bench vdd_bench sel0 sky130_fd_sc_hd__buf_2
Xsel1 0 0 0 vdd_bench vdd_bench sel1 sky130_fd_sc_hd__buf_2
Xsel2 0 0 0 vdd_bench vdd_bench sel2 sky130_fd_sc_hd__buf_2

* trim code
Vtrim0 trim0_source 0 {vdd*bit0}
Vtrim1 trim1_source 0 {vdd*bit1}
Vtrim2 trim2_source 0 {vdd*bit2}
Vtrim3 trim3_source 0 {vdd*bit3}
Vtrim4 trim4_source 0 {vdd*bit4}
Vtrim5 trim5_source 0 {vdd*bit5}
Xtrim0 trim0_source 0 0 vdd_bench vdd_bench trim0 sky130_fd_sc_hd__buf_2
Xtrim1 trim1_source 0 0 vdd_bench vdd_bench trim1 sky130_fd_sc_hd__buf_2
Xtrim2 trim2_source 0 0 vdd_bench vdd_bench trim2 sky130_fd_sc_hd__buf_2
Xtrim3 trim3_source 0 0 vdd_bench vdd_bench trim3 sky130_fd_sc_hd__buf_2
Xtrim4 trim4_source 0 0 vdd_bench vdd_bench trim4 sky130_fd_sc_hd__buf_2
Xtrim5 trim5_source 0 0 vdd_bench vdd_bench trim5 sky130_fd_sc_hd__buf_2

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
let lead46_ps = 0
let spans = vector(5)
let bbs = vector(5)
let index = 0

* the reference pulse of the 15 ns edge is followed, since the operating point already has the encoder on
foreach code 40 46 52 32 63
  alterparam code = $code
  reset
  if $code lt 40
    tran 5p 40n 0 20p
  else
    tran 5p 29n 0 20p
  end

  let t_tap0 = -1
  let t_end = -1
  let t_late = -1
  let t_caught = -1
  let bb_level = -1
  meas tran t_tap0 when v(xdut.tap0)=0.9 rise=1 td=14n
  let td_end = t_tap0 + 5n
  meas tran t_end when v(xdut.line_end)=0.9 rise=1 td=$&td_end
  meas tran t_late when v(xdut.ref_late)=0.9 rise=1 td=$&td_end
  meas tran t_caught when v(xdut.end_first)=0.9 rise=1 td=$&td_end
  let t_read = t_end + 2n
  meas tran bb_level find v(bb) at=$&t_read
  if t_tap0 lt 0 or t_end lt 0 or t_late lt 0 or t_caught lt 0 or bb_level lt 0
    let failed = $failures + 1
    set failures = "$&failed"
    let spans[index] = -1
    let bbs[index] = -1
    echo "code $code: meas failed"
  else
    let span_ns = (t_end - t_tap0) * 1e9
    let bb_bit = bb_level gt 0.9
    let clock_lead_ps = (t_late - t_caught) * 1e12
    let spans[index] = span_ns
    let bbs[index] = bb_bit
    echo "span_ns_code$code = $&span_ns"
    echo "bb_code$code = $&bb_bit"
    echo "sampler_clock_lead_ps_code$code = $&clock_lead_ps"
    if $code eq 46
      let lead46_ps = clock_lead_ps
    end
  end

  if $code eq 46
    let t_fall0 = -1
    let t_fall_end = -1
    meas tran t_fall0 when v(xdut.tap0)=0.9 fall=1 td=$&t_tap0
    meas tran t_fall_end when v(xdut.line_end)=0.9 fall=1 td=$&t_end
    if t_fall0 lt 0 or t_fall_end lt 0
      let failed = $failures + 1
      set failures = "$&failed"
      echo "pulse width: meas failed"
    else
      let width_tap0_ps = (t_fall0 - t_tap0) * 1e12
      let width_end_ps = (t_fall_end - t_end) * 1e12
      echo "width_ps_tap0 = $&width_tap0_ps"
      echo "width_ps_line_end = $&width_end_ps"
    end
    foreach tap 1 2 3 4 5 6 7
      let t_tap = -1
      meas tran t_tap when v(xdut.tap$tap)=0.9 rise=1 td=$&t_tap0
      if t_tap lt 0
        let failed = $failures + 1
        set failures = "$&failed"
        echo "tap $tap: meas failed"
      else
        let delay_ns = (t_tap - t_tap0) * 1e9
        echo "delay_ns_tap$tap = $&delay_ns"
      end
    end
  end
  let index = index + 1
end

* code for a 10.0 ns span, linear between the bracketing codes of 40, 46 and 52
let code_10ns = -1
if spans[0] ge 10 and spans[1] lt 10 and spans[1] gt 0
  let code_10ns = 40 + 6 * (spans[0] - 10) / (spans[0] - spans[1])
end
if spans[1] ge 10 and spans[2] lt 10 and spans[2] gt 0
  let code_10ns = 46 + 6 * (spans[1] - 10) / (spans[1] - spans[2])
end
let step_pct = 100 * (spans[0] - spans[2]) / 12 / spans[1]
let threshold_ns = spans[1] + lead46_ps / 1000
let span_pass = ($failures eq 0) and (spans[0] gt spans[1]) and (spans[1] gt spans[2]) and (code_10ns gt 0)
let bb_pass = ($failures eq 0) and (bbs[0] eq 1) and (bbs[2] eq 0)
echo "code_10ns = $&code_10ns"
echo "trim_step_pct_near_code46 = $&step_pct"
echo "bb_threshold_span_ns = $&threshold_ns"
echo "span_pass = $&span_pass"
echo "bb_pass = $&bb_pass"
echo "meas_failures = $failures"
.endc
.end
