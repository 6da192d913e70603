kosi-strobe oscillator point: settled frequency and vctrl capacitance of the transistor VCO at one vctrl, with its real loads
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}
.include {{ROOT}}/circuits/coil.spice
.include {{ROOT}}/circuits/spine.spice

* supply
Vsup vdd_s 0 {vdd}
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* vctrl on the loop filter's own cell, held by a source behind 1 Mohm of kit poly, which is
* near the pump's output resistance. Cz starts at the set value, so vctrl relaxes through the
* filter's Rz on its own MIM part of Cp and the varactors. The VCO's own vctrl current is read
* through Vsense.
Vctrl vctrl_s 0 DC {{VCTRL}} AC 1
XRsrc vctrl_s vctrl vss sky130_fd_pr__res_xhigh_po w=0.35 l=147.5  $ 1 Mohm, well above Rz
Xlpf vctrl vss lpf
Vsense vctrl vctrl_vco 0

* stored band through kit buffers
Xb_band0 {{BAND0}} vss vss vddb vddb band0 sky130_fd_sc_hd__buf_2
Xb_band1 {{BAND1}} vss vss vddb vddb band1 sky130_fd_sc_hd__buf_2
Xb_band2 {{BAND2}} vss vss vddb vddb band2 sky130_fd_sc_hd__buf_2

* oscillator with its loads: divider, clock buffer and spine
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl_vco band0 band1 band2 ibias vdd vss vco
Xcoil tank_p tank_n ctap coil
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd_buf vss clkbuf
Vbuf_sense vdd vdd_buf 0
Xspine clk_p clk_n spine
Xdiv_load div vss vss vddb vddb div_load sky130_fd_sc_hd__inv_2
Cw_div div vss 30f
* Without these wire loads the forced start stalled at a band buffer's output at tt and ss.
Cw_band0 band0 vss 10f
Cw_band1 band1 vss 10f
Cw_band2 band2 vss 10f
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

* start state of one attempt, rewritten by the control loop
.param st_cm=0.75 st_kick=0.033 st_vc={{VCTRL}}
.param st_g0p=0.6 st_g0n=0.6 st_g1p=0.9 st_g1n=0.9 st_g2p=1.3 st_g2n=1.3 st_g3p=1.6 st_g3n=1.6
.param st_t0=0.6 st_t1=0.9 st_t2=1.3 st_t3=1.6
.param st_dp=0.85 st_dn=0.85 st_bp=0.85 st_bn=0.85

* The tank starts at its oscillating common mode with a small differential offset. The
* forced offset drives a DC current through the coil's series resistance, and at st_kick
* near amplitude/(2 Q) that current equals the coil current of the steady orbit, so the
* tank starts close to its limit cycle. The ladder taps are held too, because the forced
* gates would otherwise pull them through 200k in the initial operating point.
.ic v(tank_p)={st_cm+st_kick} v(tank_n)={st_cm-st_kick} v(vctrl)={st_vc}
+ v(xvco.xv0.gate_p)={st_g0p} v(xvco.xv0.gate_n)={st_g0n}
+ v(xvco.xv1.gate_p)={st_g1p} v(xvco.xv1.gate_n)={st_g1n}
+ v(xvco.xv2.gate_p)={st_g2p} v(xvco.xv2.gate_n)={st_g2n}
+ v(xvco.xv3.gate_p)={st_g3p} v(xvco.xv3.gate_n)={st_g3n}
+ v(xvco.vbias0)={st_t0} v(xvco.vbias1)={st_t1} v(xvco.vbias2)={st_t2} v(xvco.vbias3)={st_t3}
+ v(xdiv32.gate_p)={st_dp} v(xdiv32.gate_n)={st_dn}
+ v(xclkbuf.xpath_p.gate)={st_bp} v(xclkbuf.xpath_n.gate)={st_bn}

.save v(tank_p) v(tank_n) v(ctap) v(vctrl) vctrl#branch vsense#branch vbuf_sense#branch
+ v(xvco.xv0.gate_p) v(xvco.xv0.gate_n) v(xvco.xv1.gate_p) v(xvco.xv1.gate_n)
+ v(xvco.xv2.gate_p) v(xvco.xv2.gate_n) v(xvco.xv3.gate_p) v(xvco.xv3.gate_n)
+ v(xvco.vbias0) v(xvco.vbias1) v(xvco.vbias2) v(xvco.vbias3)
+ v(xdiv32.gate_p) v(xdiv32.gate_n) v(xdiv32.clock) v(xdiv32.clock_b)
+ v(xclkbuf.xpath_p.gate) v(xclkbuf.xpath_n.gate) v(xclkbuf.xpath_p.first) v(xclkbuf.xpath_n.first)
+ v(vdd) v(xvco.pgate) v(xvco.swon0) v(xvco.swon1) v(xvco.swon2)
+ v(xvco.xb0a.sw_p) v(xvco.xb0a.sw_n) v(xvco.xb1a.sw_p) v(xvco.xb1a.sw_n) v(xvco.xb2a.sw_p) v(xvco.xb2a.sw_n)

* A 1 Tohm shunt on every node lets the operating point under the forced start converge.
* Without it ff band 3 stalled there, at a varactor's inner node. At the default reltol the
* first step after the start failed at tt, band 4, 1.2 V, at a band switch driver.
.option method=trap klu noinit rshunt=1e12 reltol=5e-4 {{START_OPTION}}
.control
set num_threads=1

* Bound the transient operating point to 4 ns. Its default 10 us, with the tank oscillating at
* a few ps a step, never ended when gmin and source stepping failed (ff, band 3, 0.6 and 0.8 V).
optran 1 1 1 1n 4n 0

* Every variable that must outlive an attempt is made here, in the const plot, because
* destroy all removes the attempt's own vectors.
let vctrl_set = {{VCTRL}}
let vctrl_cap_f = 0
let node_cap = 0
let tolerance = 1.5e-3
let max_attempts = 6
let ncyc = 32
let tfrom = 1.5e-9
let tstop = 0
let fprev = 2.7e9
let taps = vector(8)*0
let gstart = vector(8)*0
let gmean = vector(8)*0
let gratio = vector(8)*0
let gresid = vector(8)*0
let gside = vector(8)*0
let bstart = vector(4)*0
let bbase = vector(4)*0
let bmean = vector(4)*0
let bratio = vector(4)*0
let bsource = vector(4)*0
let bside = vector(4)*0
let cm_start = 0
let cm_mean = 0
let kick = 0.033
let vc_start = vctrl_set
let vc_mean = 0
let vc_gain = 1
let tau = 0
let wstart = 0
let wstop = 0
let kick_next = 0
let attempt = 0
let done = 0
let settled = 0
let cm_resid_v = 0
let gate_resid_v = 0
let input_bias_resid_v = 0
let freq_hz = 0
let amp_diff_v = 0
let amp_first = 0
let amp_drift = 0
let tank_max_v = 0
let varactor_gate_max_v = 0
let device_pair_max_v = 0
let tank_cm_v = 0
let clkbuf_power_w = 0
let gate_top = 0
let pair_top = 0
let value = 0
let reached = 0

* capacitance of the VCO's vctrl pin at the loop's bandwidth, before the tank starts, and of
* the whole node for its time constant
ac lin 1 2meg 2meg
let vctrl_cap_f = abs(imag(i(vsense)/v(vctrl)))/(2*3.141592653589793*2e6)
* the filter's 2 pF MIM and wire beside the VCO pin, which Rz charges
let node_cap = vctrl_cap_f + 2.01e-12
print vctrl_cap_f

* first start: ladder taps, tank common mode and input bias from the operating point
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
let gside[0] = 1
let gside[1] = -1
let gside[2] = 1
let gside[3] = -1
let gside[4] = 1
let gside[5] = -1
let gside[6] = 1
let gside[7] = -1
let bside[0] = 1
let bside[1] = -1
let bside[2] = 1
let bside[3] = -1
let cm_start = v(ctap)
let bbase[0] = v(xdiv32.gate_p)
let bbase[1] = v(xdiv32.gate_n)
let bbase[2] = v(xclkbuf.xpath_p.gate)
let bbase[3] = v(xclkbuf.xpath_n.gate)
let bstart = bbase
let value = taps[0]
alterparam st_t0 = $&value
let value = taps[2]
alterparam st_t1 = $&value
let value = taps[4]
alterparam st_t2 = $&value
let value = taps[6]
alterparam st_t3 = $&value

* A point beside a settled one in the same band may take that point's learned start instead
* (WARM_START, empty for a start from the operating point), which saves it one or two attempts.
{{WARM_START}}
destroy all

while done = 0
  let attempt = attempt + 1
  alterparam st_cm = $&cm_start
  alterparam st_kick = $&kick
  alterparam st_vc = $&vc_start
  let value = gstart[0]
  alterparam st_g0p = $&value
  let value = gstart[1]
  alterparam st_g0n = $&value
  let value = gstart[2]
  alterparam st_g1p = $&value
  let value = gstart[3]
  alterparam st_g1n = $&value
  let value = gstart[4]
  alterparam st_g2p = $&value
  let value = gstart[5]
  alterparam st_g2n = $&value
  let value = gstart[6]
  alterparam st_g3p = $&value
  let value = gstart[7]
  alterparam st_g3n = $&value
  let value = bstart[0]
  alterparam st_dp = $&value
  let value = bstart[1]
  alterparam st_dn = $&value
  let value = bstart[2]
  alterparam st_bp = $&value
  let value = bstart[3]
  alterparam st_bn = $&value
  reset

  * 2 ps steps, about 150 a period; ncyc periods after tfrom. Eight spare periods, because at
  * ss, band 0, 0.4 V an attempt with a smaller kick counted too few crossings with three.
  let tstop = tfrom + (ncyc + 8)/fprev
  tran 2p $&tstop 0 2p
  * An aborted start fails the point whatever follows, so the run stops here rather than
  * spend five more attempts on it (ss, seed 1, band 5, 0.9 V).
  let reached = time[length(time) - 1]
  if reached lt tstop - 1p
    echo "vco_point: the transient stopped at $&reached s"
    quit 1
  end
  * A start can lose the tank at its first step (ss, band 0, 0.4 V, third attempt: both tank
  * nodes fell below ground within 20 ps and the tank never restarted, even with a larger kick).
  * Such an attempt is counted and not measured, and the next start repeats the last correction
  * with the kick scaled by this attempt's first swing, which settled that point.
  let t_tail = tstop - 3/fprev
  meas tran m_tail pp v(tank_p) from=$&t_tail to=$&tstop >> measures.txt
  if m_tail gt 0.1
    let vd = v(tank_p) - v(tank_n)
    let cm = (v(tank_p) + v(tank_n))/2
    meas tran m_ta when vd=0 rise=1 td=$&tfrom >> measures.txt
    let value = ncyc + 1
    meas tran m_tb when vd=0 rise=$&value td=$&tfrom >> measures.txt
    meas tran m_vdmax max vd from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_vdmin min vd from=$&m_ta to=$&m_tb >> measures.txt
    let t_early = m_ta + 4*(m_tb - m_ta)/ncyc
    let t_late = m_tb - 4*(m_tb - m_ta)/ncyc
    meas tran m_early max vd from=$&m_ta to=$&t_early >> measures.txt
    meas tran m_late max vd from=$&t_late to=$&m_tb >> measures.txt
    meas tran m_fmax max vd from=0 to=0.4n >> measures.txt
    meas tran m_fmin min vd from=0 to=0.4n >> measures.txt
    meas tran m_cm avg cm from=$&m_ta to=$&m_tb >> measures.txt
    let buffer_power = v(vdd)*vbuf_sense#branch
    meas tran m_buffer avg buffer_power from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_pmax max v(tank_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_nmax max v(tank_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_ppp pp v(tank_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_ppn pp v(tank_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_vc avg v(vctrl) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g0p avg v(xvco.xv0.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g0n avg v(xvco.xv0.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g1p avg v(xvco.xv1.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g1n avg v(xvco.xv1.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g2p avg v(xvco.xv2.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g2n avg v(xvco.xv2.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g3p avg v(xvco.xv3.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_g3n avg v(xvco.xv3.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r0p pp v(xvco.xv0.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r0n pp v(xvco.xv0.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r1p pp v(xvco.xv1.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r1n pp v(xvco.xv1.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r2p pp v(xvco.xv2.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r2n pp v(xvco.xv2.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r3p pp v(xvco.xv3.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_r3n pp v(xvco.xv3.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_x3p max v(xvco.xv3.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_x3n max v(xvco.xv3.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_dp avg v(xdiv32.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_dn avg v(xdiv32.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_bp avg v(xclkbuf.xpath_p.gate) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_bn avg v(xclkbuf.xpath_n.gate) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_qdp pp v(xdiv32.gate_p) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_qdn pp v(xdiv32.gate_n) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_qbp pp v(xclkbuf.xpath_p.gate) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_qbn pp v(xclkbuf.xpath_n.gate) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_dpsrc avg v(xdiv32.clock) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_dnsrc avg v(xdiv32.clock_b) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_bpsrc avg v(xclkbuf.xpath_p.first) from=$&m_ta to=$&m_tb >> measures.txt
    meas tran m_bnsrc avg v(xclkbuf.xpath_n.first) from=$&m_ta to=$&m_tb >> measures.txt

    * every varactor gate, and every terminal pair of the tank's devices (pair, tail, fixed and
    * coupling MIMs, varactors, one bank unit of each bit; the other units of a bit are copies)
    let gate_top = 0
    let pair_top = 0
    foreach gate xvco.xv0.gate_p xvco.xv0.gate_n xvco.xv1.gate_p xvco.xv1.gate_n xvco.xv2.gate_p xvco.xv2.gate_n xvco.xv3.gate_p xvco.xv3.gate_n
      meas tran m_gate max v($gate) from=$&m_ta to=$&m_tb >> measures.txt
      let gate_top = max(gate_top, m_gate)
      let across = abs(v($gate) - v(vctrl))
      meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
      let pair_top = max(pair_top, m_across)
    end
    let across = abs(v(xvco.xv0.gate_p) - v(tank_p))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(max(pair_top, m_across), gate_top)
    let across = abs(v(xvco.xv3.gate_p) - v(tank_p))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(tank_p) - v(tank_n))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(max(pair_top, m_across), max(m_pmax, m_nmax))
    let across = v(vdd) - v(ctap)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(ctap) - v(xvco.pgate))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(vdd) - v(xvco.pgate)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(tank_p) - v(xvco.xb0a.sw_p))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb0a.sw_p) - v(xvco.xb0a.sw_n))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb0a.sw_p)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb0a.sw_n)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(tank_p) - v(xvco.xb1a.sw_p))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb1a.sw_p) - v(xvco.xb1a.sw_n))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb1a.sw_p)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb1a.sw_n)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(tank_p) - v(xvco.xb2a.sw_p))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb2a.sw_p) - v(xvco.xb2a.sw_n))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb2a.sw_p)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = v(xvco.xb2a.sw_n)
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb0a.sw_p) - v(xvco.swon0))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb0a.sw_n) - v(xvco.swon0))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb1a.sw_p) - v(xvco.swon1))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb1a.sw_n) - v(xvco.swon1))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb2a.sw_p) - v(xvco.swon2))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)
    let across = abs(v(xvco.xb2a.sw_n) - v(xvco.swon2))
    meas tran m_across max across from=$&m_ta to=$&m_tb >> measures.txt
    let pair_top = max(pair_top, m_across)

    * figures of this attempt
    let freq_hz = ncyc/(m_tb - m_ta)
    let amp_diff_v = (m_vdmax - m_vdmin)/2
    let amp_first = max(m_fmax, -m_fmin)
    let amp_drift = abs(m_late - m_early)/amp_diff_v
    let tank_max_v = max(m_pmax, m_nmax)
    let varactor_gate_max_v = gate_top
    let device_pair_max_v = pair_top
    let tank_cm_v = m_cm
    let clkbuf_power_w = m_buffer
    let cm_mean = m_cm
    let vc_mean = m_vc
    let gmean[0] = m_g0p
    let gmean[1] = m_g0n
    let gmean[2] = m_g1p
    let gmean[3] = m_g1n
    let gmean[4] = m_g2p
    let gmean[5] = m_g2n
    let gmean[6] = m_g3p
    let gmean[7] = m_g3n
    let gratio[0] = m_r0p/m_ppp
    let gratio[1] = m_r0n/m_ppn
    let gratio[2] = m_r1p/m_ppp
    let gratio[3] = m_r1n/m_ppn
    let gratio[4] = m_r2p/m_ppp
    let gratio[5] = m_r2n/m_ppn
    let gratio[6] = m_r3p/m_ppp
    let gratio[7] = m_r3n/m_ppn
    let bmean[0] = m_dp
    let bmean[1] = m_dn
    let bmean[2] = m_bp
    let bmean[3] = m_bn
    let bratio[0] = m_qdp/m_ppp
    let bratio[1] = m_qdn/m_ppn
    let bratio[2] = m_qbp/m_ppp
    let bratio[3] = m_qbn/m_ppn
    let bsource[0] = m_dpsrc
    let bsource[1] = m_dnsrc
    let bsource[2] = m_bpsrc
    let bsource[3] = m_bnsrc
    let wstart = m_ta
    let wstop = m_tb
    destroy all

    * residuals: gates and vctrl against their targets, tank and input bias against their starts
    let gresid = gmean - taps
    let gate_resid_v = max(vecmax(abs(gresid)), abs(vc_mean - vctrl_set))
    let cm_resid_v = abs(cm_mean - cm_start)
    let input_bias_resid_v = vecmax(abs(bmean - bbase))
    let value = vecmax(abs(gresid))
    echo "attempt $&attempt worst gate $&value freq_hz $&freq_hz gate_resid $&gate_resid_v cm_resid $&cm_resid_v input_bias_resid $&input_bias_resid_v amp $&amp_diff_v drift $&amp_drift first $&amp_first kick $&kick"
    let value = vecmax(abs(bmean - bsource))
    echo "attempt $&attempt input bias against its source $&value, tank common mode $&cm_mean, vctrl $&vc_mean"
    if gate_resid_v < tolerance
      if cm_resid_v < 2*tolerance
        if input_bias_resid_v < 2*tolerance
          if amp_drift < 2e-3
            let settled = 1
            let done = 1
          end
        end
      end
    end
    if attempt >= max_attempts
      let done = 1
    end
  else
    echo "attempt $&attempt: the tank died at the start"
    let vd = v(tank_p) - v(tank_n)
    meas tran m_fmax max vd from=0 to=0.4n >> measures.txt
    meas tran m_fmin min vd from=0 to=0.4n >> measures.txt
    let amp_first = max(m_fmax, -m_fmin)
    destroy all
    if attempt >= max_attempts
      let done = 1
    end
  end

  * next start
  * A gate follows a step of its tank side by its capacitive divider, which is also the ratio
  * of its swing to the tank's, so a move of the tank's start moves each gate's start by that
  * ratio. The tank starts at a differential offset of 2 kick, so each input bias node starts
  * off its mean by its ratio times kick. vctrl relaxes through Rz (11k) on its own capacitance
  * during the run, so its start moves by the residual over the relaxation's mean in the
  * window, and it learns nothing while the tank's start is still far off.
  if done = 0
    let kick_next = kick*min(max(amp_diff_v/amp_first, 0.5), 2)
    let gstart = gstart - gresid + gratio*(cm_mean - cm_start) + gside*gratio*(kick_next - kick)
    if cm_resid_v < 10*tolerance
      let tau = 11e3*node_cap
      let vc_gain = tau/(wstop - wstart)*(exp(-wstart/tau) - exp(-wstop/tau))
      let vc_start = vc_start - (vc_mean - vctrl_set)/vc_gain
    end
    let cm_start = cm_mean
    let kick = kick_next
    let bbase = bmean
    let bstart = bbase + bside*bratio*kick
    let fprev = freq_hz
  end
end

* the figures of the last attempt and the start state that gave them
let start_tank_p_v = cm_start + kick
let start_tank_n_v = cm_start - kick
let start_vctrl_v = vc_start
let start_gate0p_v = gstart[0]
let start_gate0n_v = gstart[1]
let start_gate1p_v = gstart[2]
let start_gate1n_v = gstart[3]
let start_gate2p_v = gstart[4]
let start_gate2n_v = gstart[5]
let start_gate3p_v = gstart[6]
let start_gate3n_v = gstart[7]
let start_xvco_vbias0_v = taps[0]
let start_xvco_vbias1_v = taps[2]
let start_xvco_vbias2_v = taps[4]
let start_xvco_vbias3_v = taps[6]
let start_xdiv32_gate_p_v = bstart[0]
let start_xdiv32_gate_n_v = bstart[1]
let start_xclkbuf_xpath_p_gate_v = bstart[2]
let start_xclkbuf_xpath_n_gate_v = bstart[3]
let input_bias_mean_0_v = bbase[0]
let input_bias_mean_1_v = bbase[1]
let input_bias_mean_2_v = bbase[2]
let input_bias_mean_3_v = bbase[3]
let settle_attempts = attempt
print freq_hz
print settle_attempts
print settled
print gate_resid_v
print cm_resid_v
print input_bias_resid_v
print amp_diff_v
print amp_drift
print tank_max_v
print varactor_gate_max_v
print device_pair_max_v
print tank_cm_v
print clkbuf_power_w
print start_tank_p_v
print start_tank_n_v
print start_vctrl_v
print start_gate0p_v
print start_gate0n_v
print start_gate1p_v
print start_gate1n_v
print start_gate2p_v
print start_gate2n_v
print start_gate3p_v
print start_gate3n_v
print start_xvco_vbias0_v
print start_xvco_vbias1_v
print start_xvco_vbias2_v
print start_xvco_vbias3_v
print start_xdiv32_gate_p_v
print start_xdiv32_gate_n_v
print start_xclkbuf_xpath_p_gate_v
print start_xclkbuf_xpath_n_gate_v
print input_bias_mean_0_v
print input_bias_mean_1_v
print input_bias_mean_2_v
print input_bias_mean_3_v
.endc
.end
