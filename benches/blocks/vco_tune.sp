vco tuning table, band 0 to 7 by vctrl 0.4 to 1.4 V
* run by benches/run-deck.sh in its run folder: header.spice holds the corner, cells.spice the circuits
.include header.spice
.include cells.spice

.param band=4 vc=0.9 vcm=0.75 kick=0.002
.param vb0=0.625 vb1=0.958 vb2=1.292 vb3=1.625
.param c0p=0 c0n=0 c1p=0 c1n=0 c2p=0 c2n=0 c3p=0 c3n=0 cvc=0

* supplies, the bias block on its own so that the oscillator current reads alone
Vdd vdd 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Xbias ibias vddb 0 bias

Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd 0 vco
Xcoil tank_p tank_n ctap coil

* div32 and clkbuf inputs: 40 fF a side plus 10 fF of wire until those blocks exist
Cload_p tank_p 0 50f
Cload_n tank_n 0 50f

* control voltage through the loop filter's 11k poly resistor and a 2 pF MIM for Cp
Vctrl vsrc 0 dc {vc}
XRlpf vsrc vctrl 0 sky130_fd_pr__res_high_po w=1 l=33.6
XCp vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* band code from the logic, 1k source
Vb0 bsrc0 0 dc {vdd*(band-2*floor(band/2))}
Vb1 bsrc1 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bsrc2 0 dc {vdd*floor(band/4)}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

* Start-up kick. A small differential .ic about the oscillating common mode starts the tank.
* The varactor gates sit behind 200k and about 1.5 pF, so their mean settles over about a
* microsecond. Starting them at the ladder tap would leave the offset that the oscillation
* itself pumps onto them, so each gate starts at its tap plus a correction (c..) that the
* control loop below learns from the gate's measured mean. In the steady state every gate
* mean equals its tap, which is what the table must describe. vctrl (behind 11k and 2 pF) gets
* the same treatment, the tank starts at the common mode of the last run, and a point reruns
* until all of them hold.
.ic v(tank_p)={vcm+kick} v(tank_n)={vcm-kick}
+ v(xvco.xv0.gate_p)={vb0+c0p} v(xvco.xv0.gate_n)={vb0+c0n}
+ v(xvco.xv1.gate_p)={vb1+c1p} v(xvco.xv1.gate_n)={vb1+c1n}
+ v(xvco.xv2.gate_p)={vb2+c2p} v(xvco.xv2.gate_n)={vb2+c2n}
+ v(xvco.xv3.gate_p)={vb3+c3p} v(xvco.xv3.gate_n)={vb3+c3n}
+ v(vctrl)={vc+cvc}

.options method=trap reltol=1e-4 noinit
.control
set num_threads=1
set table = vco_tune_table.txt

* 2 ps steps (150 a cycle) keep trap's period error near 1e-4; 16 periods after 4.5 ns
set step = 2p
set tstop = 11n
set tfrom = 4.5n
let ncyc = 16
let tolerance = 1.5e-3
let target = 3.2e9

* ladder taps from the operating point
let tap0 = 0
let tap1 = 0
let tap2 = 0
let tap3 = 0
op
let tap0 = v(xvco.vbias0)
let tap1 = v(xvco.vbias1)
let tap2 = v(xvco.vbias2)
let tap3 = v(xvco.vbias3)
alterparam vb0 = $&tap0
alterparam vb1 = $&tap1
alterparam vb2 = $&tap2
alterparam vb3 = $&tap3
echo "ladder taps $&tap0 $&tap1 $&tap2 $&tap3"
destroy all

let nband = 8
let npoint = 21
let fmat = vector(nband*npoint)*0
let ampmin = 10
let ampmax = 0
let iddmin = 1
let iddmax = 0
let vmaxall = 0
let gmaxall = 0
let residmax = 0
let nrerun = 0

let corr = vector(9)*0
let ideal = vector(9)*0
let idealprev = vector(9)*0
let resid = vector(9)*0
let meas_f = 0
let meas_amp = 0
let meas_idd = 0
let cm_next = 0.68
let firstideal = vector(9)*0
let firstcm = 0.68
let cmoff = 0
let cm_meas = 0.68
let worst = 0
let pt_tankmax = 0
let pt_gatemax = 0
let pt_swmax = 0
let pt_swmin = 0
let swmaxall = 0
let swminall = 0
let cc0 = 0
let cc1 = 0
let cc2 = 0
let cc3 = 0
let cc4 = 0
let cc5 = 0
let cc6 = 0
let cc7 = 0
let cc8 = 0
let havehistory = 0
let vcv = 0
let attempt = 0
let done = 0
let fghz = 0
let k = 0

let bandfirst = 0
let b = bandfirst
while b < nband
  alterparam band = $&b
  let corr = firstideal
  let cm_next = firstcm
  let idealprev = idealprev*0
  let havehistory = 0
  set row = "$&b"

  let k = 0
  while k < npoint
    let vcv = 0.4 + 0.05*k
    alterparam vc = $&vcv
    let attempt = 0
    let done = 0

    * one point, rerun with learned corrections until gates, vctrl and common mode hold
    while done = 0
      let cc0 = corr[0]
      let cc1 = corr[1]
      let cc2 = corr[2]
      let cc3 = corr[3]
      let cc4 = corr[4]
      let cc5 = corr[5]
      let cc6 = corr[6]
      let cc7 = corr[7]
      let cc8 = corr[8]
      alterparam vcm = $&cm_next
      alterparam c0p = $&cc0
      alterparam c0n = $&cc1
      alterparam c1p = $&cc2
      alterparam c1n = $&cc3
      alterparam c2p = $&cc4
      alterparam c2n = $&cc5
      alterparam c3p = $&cc6
      alterparam c3n = $&cc7
      alterparam cvc = $&cc8
      reset
      tran $step $tstop 0 $step
      let vd = v(tank_p) - v(tank_n)
      meas tran ta when vd=0 rise=1 td=$tfrom > /dev/null
      meas tran tb when vd=0 rise=17 td=$tfrom > /dev/null
      meas tran vdmax max vd from=ta to=tb > /dev/null
      meas tran vdmin min vd from=ta to=tb > /dev/null
      meas tran idd avg i(Vdd) from=ta to=tb > /dev/null
      meas tran cmp avg v(tank_p) from=ta to=tb > /dev/null
      meas tran cmn avg v(tank_n) from=ta to=tb > /dev/null
      meas tran tankmax max v(tank_p) from=ta to=tb > /dev/null
      meas tran gatemax max v(xvco.xv3.gate_n) from=ta to=tb > /dev/null
      meas tran sw0max max v(xvco.xb0a.sw_p) from=ta to=tb > /dev/null
      meas tran sw1max max v(xvco.xb1a.sw_p) from=ta to=tb > /dev/null
      meas tran sw2max max v(xvco.xb2a.sw_p) from=ta to=tb > /dev/null
      meas tran sw0min min v(xvco.xb0a.sw_p) from=ta to=tb > /dev/null
      meas tran sw1min min v(xvco.xb1a.sw_p) from=ta to=tb > /dev/null
      meas tran sw2min min v(xvco.xb2a.sw_p) from=ta to=tb > /dev/null
      meas tran vcavg avg v(vctrl) from=ta to=tb > /dev/null
      meas tran g0p avg v(xvco.xv0.gate_p) from=ta to=tb > /dev/null
      meas tran g0n avg v(xvco.xv0.gate_n) from=ta to=tb > /dev/null
      meas tran g1p avg v(xvco.xv1.gate_p) from=ta to=tb > /dev/null
      meas tran g1n avg v(xvco.xv1.gate_n) from=ta to=tb > /dev/null
      meas tran g2p avg v(xvco.xv2.gate_p) from=ta to=tb > /dev/null
      meas tran g2n avg v(xvco.xv2.gate_n) from=ta to=tb > /dev/null
      meas tran g3p avg v(xvco.xv3.gate_p) from=ta to=tb > /dev/null
      meas tran g3n avg v(xvco.xv3.gate_n) from=ta to=tb > /dev/null
      let resid[0] = g0p - tap0
      let resid[1] = g0n - tap0
      let resid[2] = g1p - tap1
      let resid[3] = g1n - tap1
      let resid[4] = g2p - tap2
      let resid[5] = g2n - tap2
      let resid[6] = g3p - tap3
      let resid[7] = g3n - tap3
      let resid[8] = vcavg - vcv
      let worst = vecmax(abs(resid))
      let cmoff = abs((cmp + cmn)/2 - cm_next)
      let meas_f = ncyc/(tb - ta)
      let meas_amp = (vdmax - vdmin)/2
      let meas_idd = -idd
      let cm_meas = (cmp + cmn)/2
      let pt_tankmax = tankmax
      let pt_gatemax = gatemax
      let pt_swmax = max(sw0max, max(sw1max, sw2max))
      let pt_swmin = min(sw0min, min(sw1min, sw2min))
      let ideal = corr - resid
      let attempt = attempt + 1
      if worst < tolerance
        if cmoff < 2*tolerance
          let done = 1
        end
      end
      if attempt > 4
        let done = 1
      end
      if done = 0
        let nrerun = nrerun + 1
        let corr = ideal
        if cmoff > 2*tolerance
          let cm_next = cm_meas
        end
      end
      destroy all
    end

    * the next point starts from corrections extrapolated along vctrl, the next band from this one
    if havehistory
      let corr = 2*ideal - idealprev
    else
      let corr = ideal
      let firstideal = ideal
      let firstcm = cm_next
    end
    let idealprev = ideal
    let havehistory = 1
    let cm_next = cm_meas

    if worst > residmax
      let residmax = worst
    end
    if meas_amp < ampmin
      let ampmin = meas_amp
    end
    if meas_amp > ampmax
      let ampmax = meas_amp
    end
    if meas_idd < iddmin
      let iddmin = meas_idd
    end
    if meas_idd > iddmax
      let iddmax = meas_idd
    end
    if pt_tankmax > vmaxall
      let vmaxall = pt_tankmax
    end
    if pt_gatemax > gmaxall
      let gmaxall = pt_gatemax
    end
    if pt_swmax > swmaxall
      let swmaxall = pt_swmax
    end
    if pt_swmin < swminall
      let swminall = pt_swmin
    end
    let fghz = meas_f/1e9
    echo "point band=$&b vctrl=$&vcv f_ghz=$&fghz amp_diff=$&meas_amp idd=$&meas_idd resid=$&worst attempts=$&attempt"
    let fmat[b*npoint + k] = meas_f
    set row = "$row $&fghz"
    let k = k + 1
  end

  if b = bandfirst
    echo "* vco tuning at tt, made by benches/blocks/vco_tune.sp; output frequency in GHz, band code by vctrl in V" > $table
    echo "* each point is the steady state: 16 periods of tank_p - tank_n after 4.5 ns, varactor gates on their taps" >> $table
    echo "band 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40" >> $table
  end
  echo "$row" >> $table
  let b = b + 1
end

* per band: range, gain near 0.9 V, step and overlap with the band below, local slope over chord
let overlapmin = 1e3
let stepmax = 0
let bandstep = 0
let overlap = 0
let lo = 0
let hi = 0
let chord = 0
let kmid = 0
let ratio = 0
let rmin = 0
let rmax = 0
let fineband = -1
let bestdiff = 1e12
let diff = 0
let b = bandfirst
while b < nband
  let lo = fmat[b*npoint]/1e9
  let hi = fmat[b*npoint + npoint - 1]/1e9
  let chord = (fmat[b*npoint + npoint - 1] - fmat[b*npoint])/1.0
  let kmid = (fmat[b*npoint + 11] - fmat[b*npoint + 9])/0.1/1e6
  let rmin = 10
  let rmax = 0
  let k = 0
  while k < npoint - 1
    let ratio = (fmat[b*npoint + k + 1] - fmat[b*npoint + k])/0.05/chord
    if ratio < rmin
      let rmin = ratio
    end
    if ratio > rmax
      let rmax = ratio
    end
    let k = k + 1
  end
  echo "band$&b fmin_ghz = $&lo"
  echo "band$&b fmax_ghz = $&hi"
  echo "band$&b kvco_mhz_per_v = $&kmid"
  echo "band$&b slope_ratio_min = $&rmin"
  echo "band$&b slope_ratio_max = $&rmax"
  if b > bandfirst
    let bandstep = (fmat[b*npoint + 10] - fmat[(b - 1)*npoint + 10])/1e6
    let overlap = 100*(fmat[(b - 1)*npoint + npoint - 1] - fmat[b*npoint])/(bandstep*1e6)
    echo "band$&b step_mhz = $&bandstep"
    echo "band$&b overlap_pct = $&overlap"
    if overlap < overlapmin
      let overlapmin = overlap
    end
    if bandstep > stepmax
      let stepmax = bandstep
    end
  end
  let diff = abs(fmat[b*npoint + 10] - target)
  if diff < bestdiff
    let bestdiff = diff
    let fineband = b
  end
  let b = b + 1
end
let fmin = fmat[bandfirst*npoint]/1e9
let fmax = fmat[nband*npoint - 1]/1e9
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&overlapmin"
echo "step_max_mhz = $&stepmax"

* the band that holds 3.2 GHz nearest 0.9 V
let chord = (fmat[fineband*npoint + npoint - 1] - fmat[fineband*npoint])/1.0
let rmin = 10
let rmax = 0
let vcross = -1
let fa = 0
let fb = 0
let k = 0
while k < npoint - 1
  let fa = fmat[fineband*npoint + k]
  let fb = fmat[fineband*npoint + k + 1]
  let ratio = (fb - fa)/0.05/chord
  if ratio < rmin
    let rmin = ratio
  end
  if ratio > rmax
    let rmax = ratio
  end
  if fa <= target
    if fb > target
      let vcross = 0.4 + 0.05*k + 0.05*(target - fa)/(fb - fa)
    end
  end
  let k = k + 1
end
let kcross = -1
if vcross > 0
  let k = floor((vcross - 0.4)/0.05 + 0.5)
  if k < 1
    let k = 1
  end
  if k > npoint - 2
    let k = npoint - 2
  end
  let kcross = (fmat[fineband*npoint + k + 1] - fmat[fineband*npoint + k - 1])/0.1/1e6
end
let kvco = (fmat[fineband*npoint + 11] - fmat[fineband*npoint + 9])/0.1/1e6
let chordmhz = chord/1e6
let iddma = iddmax*1e3
let iddmina = iddmin*1e3
echo "band_3g2 = $&fineband"
echo "vctrl_3g2_v = $&vcross"
echo "kvco_3g2_mhz_per_v = $&kcross"
echo "kvco_mhz_per_v = $&kvco"
echo "chord_mhz_per_v = $&chordmhz"
echo "slope_ratio_min = $&rmin"
echo "slope_ratio_max = $&rmax"
echo "amp_diff_min_v = $&ampmin"
echo "amp_diff_max_v = $&ampmax"
echo "idd_min_ma = $&iddmina"
echo "idd_max_ma = $&iddma"
echo "tank_max_v = $&vmaxall"
echo "varactor_gate_max_v = $&gmaxall"
echo "switch_node_max_v = $&swmaxall"
echo "switch_node_min_v = $&swminall"
echo "gate_resid_max_v = $&residmax"
echo "reruns = $&nrerun"
.endc
.end
