kosi-strobe varactor bank: large-signal tank capacitance against vctrl at the oscillator's own swing
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* supply
Vsup vdd 0 {vdd}
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* The tank is driven at the settled oscillator's frequency, common mode and swing through
* 5 ohm a side. The pair is left unbiased, so the drive alone sets the swing, and its
* capacitance at that swing stays in the figure.
Vdrvp drive_p 0 DC {{CM}} SIN({{CM}} {{AMP}} {{FREQ}})
Vdrvn drive_n 0 DC {{CM}} SIN({{CM}} {-{{AMP}}} {{FREQ}})
Rdrvp drive_p tank_p 5
Rdrvn drive_n tank_n 5

* vctrl on the loop filter behind 1 Mohm, as in vco_point.sp
Vctrl vctrl_s 0 DC {vc}
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5
Xlpf vctrl vss lpf

* stored band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2

Xvco tank_p tank_n ctap vctrl band0 band1 band2 vss vdd vss vco

* Every gate starts at its tap plus a correction that the run before found, so that its mean
* over the measured periods sits on the tap, as it does in the settled oscillator.
.param vc=0.9
.param g0p=0.6 g0n=0.6 g1p=0.9 g1n=0.9 g2p=1.2 g2n=1.2 g3p=1.5 g3n=1.5
.ic v(vctrl)={vc} v(xlpf.zero)={vc}
+ v(xvco.xv0.gate_p)={g0p} v(xvco.xv0.gate_n)={g0n}
+ v(xvco.xv1.gate_p)={g1p} v(xvco.xv1.gate_n)={g1n}
+ v(xvco.xv2.gate_p)={g2p} v(xvco.xv2.gate_n)={g2n}
+ v(xvco.xv3.gate_p)={g3p} v(xvco.xv3.gate_n)={g3n}

.save v(tank_p) v(tank_n) v(vctrl) i(vdrvp) i(vdrvn)
+ v(xvco.xv0.gate_p) v(xvco.xv0.gate_n) v(xvco.xv1.gate_p) v(xvco.xv1.gate_n)
+ v(xvco.xv2.gate_p) v(xvco.xv2.gate_n) v(xvco.xv3.gate_p) v(xvco.xv3.gate_n)
+ v(xvco.vbias0) v(xvco.vbias1) v(xvco.vbias2) v(xvco.vbias3)

.option method=trap klu noinit rshunt=1e12
.control
set num_threads=1

let freq = {{FREQ}}
let omega = 2*3.141592653589793*freq
let points = {{POINTS}}
let first_v = {{FIRST}}
let step_v = {{STEP}}
let taps = vector(8)*0
let gstart = vector(8)*0
let gmean = vector(8)*0
let index = 0
let pass = 0
let value = 0
let vc_now = 0
let tstop = 6/freq
let tfrom = 2/freq
let tto = 6/freq
let cap = 0
let vc_mean = 0
let gate_max = 0
let gate_resid = 0

* ladder taps from the operating point
op
let taps[0] = v(xvco.vbias0)
let taps[1] = v(xvco.vbias0)
let taps[2] = v(xvco.vbias1)
let taps[3] = v(xvco.vbias1)
let taps[4] = v(xvco.vbias2)
let taps[5] = v(xvco.vbias2)
let taps[6] = v(xvco.vbias3)
let taps[7] = v(xvco.vbias3)
let gstart = taps
destroy all

* The gates start from the corrected starts of the point before, so one pass a point is
* enough after two at the first.
let passes = 2
while index < points
  let vc_now = first_v + index*step_v
  let pass = 0
  while pass < passes
    alterparam vc = $&vc_now
    let value = gstart[0]
    alterparam g0p = $&value
    let value = gstart[1]
    alterparam g0n = $&value
    let value = gstart[2]
    alterparam g1p = $&value
    let value = gstart[3]
    alterparam g1n = $&value
    let value = gstart[4]
    alterparam g2p = $&value
    let value = gstart[5]
    alterparam g2n = $&value
    let value = gstart[6]
    alterparam g3p = $&value
    let value = gstart[7]
    alterparam g3n = $&value
    reset
    tran 2p $&tstop 0 2p

    * fundamental of the differential voltage and of the current into tank_p, over 4 periods
    let vd = v(tank_p) - v(tank_n)
    let id = (i(vdrvn) - i(vdrvp))/2
    let vdc = vd*cos(omega*time)
    let vds = vd*sin(omega*time)
    let idc = id*cos(omega*time)
    let ids = id*sin(omega*time)
    meas tran m_vdc integ vdc from=$&tfrom to=$&tto
    meas tran m_vds integ vds from=$&tfrom to=$&tto
    meas tran m_idc integ idc from=$&tfrom to=$&tto
    meas tran m_ids integ ids from=$&tfrom to=$&tto
    meas tran m_vc avg v(vctrl) from=$&tfrom to=$&tto
    meas tran m_g0p avg v(xvco.xv0.gate_p) from=$&tfrom to=$&tto
    meas tran m_g0n avg v(xvco.xv0.gate_n) from=$&tfrom to=$&tto
    meas tran m_g1p avg v(xvco.xv1.gate_p) from=$&tfrom to=$&tto
    meas tran m_g1n avg v(xvco.xv1.gate_n) from=$&tfrom to=$&tto
    meas tran m_g2p avg v(xvco.xv2.gate_p) from=$&tfrom to=$&tto
    meas tran m_g2n avg v(xvco.xv2.gate_n) from=$&tfrom to=$&tto
    meas tran m_g3p avg v(xvco.xv3.gate_p) from=$&tfrom to=$&tto
    meas tran m_g3n avg v(xvco.xv3.gate_n) from=$&tfrom to=$&tto
    meas tran m_x3p max v(xvco.xv3.gate_p) from=$&tfrom to=$&tto
    meas tran m_x3n max v(xvco.xv3.gate_n) from=$&tfrom to=$&tto
    let cap = (m_idc*m_vds - m_ids*m_vdc)/(m_vdc*m_vdc + m_vds*m_vds)/omega
    let vc_mean = m_vc
    let gate_max = max(m_x3p, m_x3n)
    let gmean[0] = m_g0p
    let gmean[1] = m_g0n
    let gmean[2] = m_g1p
    let gmean[3] = m_g1n
    let gmean[4] = m_g2p
    let gmean[5] = m_g2n
    let gmean[6] = m_g3p
    let gmean[7] = m_g3n
    destroy all
    let gate_resid = vecmax(abs(gmean - taps))
    let gstart = gstart - (gmean - taps)
    let pass = pass + 1
  end
  let passes = 1
  echo "cv_vctrl_$&index = $&vc_mean"
  echo "cv_cap_$&index = $&cap"
  echo "cv_gate_max_$&index = $&gate_max"
  echo "cv_gate_resid_$&index = $&gate_resid"
  let index = index + 1
end
echo "cv_points = $&points"
.endc
.end
