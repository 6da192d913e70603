vco capacitance on vctrl at 0.9 V in band 4
* run by benches/run-deck.sh in its run folder: header.spice holds the corner, cells.spice the circuits
.include header.spice
.include cells.spice

.param band=4 vc=0.9 dv=0 vcm=0.68 kick=0.002

Vdd vdd 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Xbias ibias vddb 0 bias

Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd 0 vco
Xcoil tank_p tank_n ctap coil

* div32 and clkbuf inputs: 40 fF a side plus 10 fF of wire until those blocks exist
Cload_p tank_p 0 50f
Cload_n tank_n 0 50f

* vctrl from a 1k poly resistor, stepped by dv at 6 ns; the source current is the probe
Vsrc vsrc 0 dc {vc} ac 1 pwl(0 {vc} 6n {vc} 6.5n {vc+dv})
XRsrc vsrc vctrl 0 sky130_fd_pr__res_high_po w=1 l=2.8

Vb0 bsrc0 0 dc {vdd*(band-2*floor(band/2))}
Vb1 bsrc1 0 dc {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 bsrc2 0 dc {vdd*floor(band/4)}
Rb0 bsrc0 band0 1k
Rb1 bsrc1 band1 1k
Rb2 bsrc2 band2 1k

.ic v(tank_p)={vcm+kick} v(tank_n)={vcm-kick}

.options method=trap reltol=1e-4 noinit
.control
set num_threads=1

* charge drawn by a +-25 mV step with the tank oscillating, against a run without the step
let qref = 0
let qup = 0
let qdown = 0
let amp = 0
foreach step 0 0.025 -0.025
  alterparam dv = $step
  reset
  tran 2p 13n 0 2p
  meas tran q integ i(Vsrc) from=5.5n to=13n > /dev/null
  let vd = v(tank_p) - v(tank_n)
  meas tran vdmax max vd from=5.5n to=13n > /dev/null
  if $step = 0
    let qref = q
    let amp = vdmax
  end
  if $step > 0
    let qup = q
  end
  if $step < 0
    let qdown = q
  end
  destroy all
end
let cosc = -(qup - qdown)/0.05
let cup = -(qup - qref)/0.025
let cdown = (qdown - qref)/0.025
let cosc_pf = cosc*1e12
let cup_pf = cup*1e12
let cdown_pf = cdown*1e12
echo "cvctrl_osc_pf = $&cosc_pf"
echo "cvctrl_osc_up_pf = $&cup_pf"
echo "cvctrl_osc_down_pf = $&cdown_pf"
echo "tank_amp_diff_v = $&amp"

* small-signal admittance at the DC point (tank not oscillating)
alterparam dv = 0
reset
ac dec 20 10k 100meg
let y = -i(Vsrc)/v(vctrl)
let cac = imag(y)/(2*pi*frequency)
meas ac c100k find cac at=100k > /dev/null
meas ac c1m find cac at=1meg > /dev/null
meas ac c4m7 find cac at=4.7meg > /dev/null
meas ac c20m find cac at=20meg > /dev/null
let c100k_pf = c100k*1e12
let c1m_pf = c1m*1e12
let c4m7_pf = c4m7*1e12
let c20m_pf = c20m*1e12
echo "cvctrl_dc_100k_pf = $&c100k_pf"
echo "cvctrl_dc_1m_pf = $&c1m_pf"
echo "cvctrl_dc_4m7_pf = $&c4m7_pf"
echo "cvctrl_dc_20m_pf = $&c20m_pf"
.endc
.end
