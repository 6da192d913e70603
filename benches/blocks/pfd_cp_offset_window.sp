* pfd_cp_offset_window: static offset of PFD and pump at six points across the control window
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* offset is t(divr) - t(refr)
.param offset=0
.param vstart=0.9

* supplies through 0.5 ohm
Vpfd pfd_src 0 {vdd}
Rpfd pfd_src vdd_pfd 0.5
Vcp cp_src 0 {vdd}
Rcp cp_src vdd_cp 0.5
Vdrv vdd_drv 0 {vdd}

* refr and divr from 50 ps edges through kit inverters
Vref ref_in 0 pulse({vdd} 0 1n 50p 50p 2.5n 10n)
Vdiv div_in 0 pulse({vdd} 0 {1n+offset} 50p 50p 2.5n 10n)
Xref_drv ref_in 0 0 vdd_drv vdd_drv refr sky130_fd_sc_hd__inv_2
Xdiv_drv div_in 0 0 vdd_drv vdd_drv divr sky130_fd_sc_hd__inv_2

Xpfd refr divr up upb dn dnb win vdd_pfd 0 pfd
Xwin_load win 0 0 vdd_drv vdd_drv win_buf sky130_fd_sc_hd__buf_2

* pump at code 20, its output current read by a 0 V source in the 5 ohm vctrl route
Xcp up upb dn dnb 0 0 vdd_cp 0 vdd_cp 0 0 pump_out vdd_cp 0 cp
Vsense pump_out sense_out 0
Rroute sense_out vctrl 5
Xlpf vctrl 0 lpf
Cvco vctrl 0 1.2p
.ic v(vctrl)={vstart} v(xlpf.zero)={vstart}

* 30 um routes to the pump, 50 um to the buffer, 100 um of vctrl
Cwup up 0 4.5f
Cwupb upb 0 4.5f
Cwdn dn 0 4.5f
Cwdnb dnb 0 4.5f
Cwwin win 0 7.5f
Cwvctrl vctrl 0 15f

.option method=trap

.control
set num_threads=1
set failures = 0
foreach vs 0.4 0.65 0.9 1.15 1.3 1.4
  alterparam vstart = $vs
  set sx = 0
  set sy = 0
  set sxx = 0
  set sxy = 0
  set n = 0
  set have_prev = 0
  set zero_found = 0
  foreach off -60 -30 0 30 60
    let o = $off * 1e-12
    alterparam offset = $&o
    reset
    tran 5p 31n 0 20p
    * meas integ misreads this current, so integrate it as a vector over the third cycle
    let window = (time gt 20.5n) * (time lt 30.5n)
    let charge = integ(i(vsense) * window)
    let qf = charge[length(charge) - 1] * 1e15
    echo "vctrl $vs V, offset $off ps: net charge $&qf fC"
    if $have_prev = 1
      if $prev_q * qf le 0
        let z = $prev_off - $prev_q * ($off - $prev_off) / (qf - $prev_q)
        set zero_ps = "$&z"
        set zero_found = 1
      end
    end
    set prev_off = $off
    set have_prev = 1
    set prev_q = "$&qf"
    let ax = $sx + $off
    let ay = $sy + qf
    let axx = $sxx + $off * $off
    let axy = $sxy + $off * qf
    let an = $n + 1
    set sx = "$&ax"
    set sy = "$&ay"
    set sxx = "$&axx"
    set sxy = "$&axy"
    set n = "$&an"
  end
  * straight-line fit of charge against offset
  let slope = ($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)
  let icept = ($sy - slope * $sx) / $n
  let fit_ps = -icept / slope
  let gain_ua = slope * 1e3
  set tag = "v0p4"
  if $vs = 0.65
    set tag = "v0p65"
  end
  if $vs = 0.9
    set tag = "v0p9"
  end
  if $vs = 1.15
    set tag = "v1p15"
  end
  if $vs = 1.3
    set tag = "v1p3"
  end
  if $vs = 1.4
    set tag = "v1p4"
  end
  if $zero_found = 1
    echo "offset_{$tag}_ps = $zero_ps"
  else
    echo "offset_{$tag}_ps = nan"
    let nf = $failures + 1
    set failures = "$&nf"
  end
  echo "offset_fit_{$tag}_ps = $&fit_ps"
  echo "charge_slope_{$tag}_ua = $&gain_ua"
end
echo "meas_failures = $failures"
.endc
.end
