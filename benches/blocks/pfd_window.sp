* pfd_window: reset width, output widths against phase offset, lock-window edges
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* offset is t(divr) - t(refr)
.param offset=0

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

* pump at code 20 with its filter and the VCO's share of Cp
Xcp up upb dn dnb 0 0 vdd_cp 0 vdd_cp 0 0 vctrl vdd_cp 0 cp
Xlpf vctrl 0 lpf
Cvco vctrl 0 1.2p
.ic v(vctrl)=0.9 v(xlpf.zero)=0.9

* win into a kit buffer
Xwin_load win 0 0 vdd_drv vdd_drv win_buf sky130_fd_sc_hd__buf_2

* 30 um routes to the pump, 50 um to the buffer
Cwup up 0 4.5f
Cwupb upb 0 4.5f
Cwdn dn 0 4.5f
Cwdnb dnb 0 4.5f
Cwwin win 0 7.5f

.option method=trap

.control
set num_threads=1
set failures = 0

* widths and win against offset, third cycle
foreach off -300p -200p -100p -50p -20p 0 20p 50p 100p 200p 300p
  alterparam offset = $off
  reset
  tran 5p 30.9n 0 20p
  let up_w = -1
  let dn_w = -1
  let rst_w = -1
  let pwr = -1
  meas tran up_w trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
  meas tran dn_w trig v(dn) val=0.9 rise=3 targ v(dn) val=0.9 fall=3
  let win_level = v(win)[length(v(win)) - 1]
  meas tran rst_w trig v(xpfd.rst) val=0.9 rise=3 targ v(xpfd.rst) val=0.9 fall=3
  meas tran ipfd avg i(vpfd) from=20.5n to=30.5n
  let tag = $off * 1e12
  let up_ps = up_w * 1e12
  let dn_ps = dn_w * 1e12
  let rst_ps = rst_w * 1e12
  let pfd_mw = -ipfd * v(pfd_src)[0] * 1e3
  if up_w < 0 | dn_w < 0 | rst_w < 0
    let nf = $failures + 1
    set failures = "$&nf"
  end
  echo "offset $&tag ps: up $&up_ps ps, dn $&dn_ps ps, reset $&rst_ps ps, win $&win_level V"
  if tag = 0
    echo "reset_width_ps = $&rst_ps"
    echo "up_width_zero_ps = $&up_ps"
    echo "dn_width_zero_ps = $&dn_ps"
    echo "pfd_power_mw = $&pfd_mw"
  end
end

* window edges by bisection, refr leading then divr leading
foreach sign 1 -1
  set lo = 0
  set hi = 300e-12
  set k = 0
  while $k < 7
    let mid = ($lo + $hi) / 2
    let o = $sign * mid
    set midv = "$&mid"
    alterparam offset = $&o
    reset
    tran 5p 30.9n 0 20p
    let win_level = v(win)[length(v(win)) - 1]
    if win_level > 0.9
      set lo = "$midv"
    else
      set hi = "$midv"
    end
    let kk = $k + 1
    set k = "$&kk"
  end
  let edge = ($lo + $hi) / 2 * 1e12
  if $sign > 0
    echo "window_refr_leads_ps = $&edge"
  else
    echo "window_divr_leads_ps = $&edge"
  end
end
echo "meas_failures = $failures"
.endc
.end
