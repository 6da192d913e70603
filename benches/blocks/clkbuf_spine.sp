clkbuf driving the spine: far-end swing, duty, rise time and current
.include header.spice
.include cells.spice

.param fin=3.2g amp=0.5 vcm=0.7
.option method=trap

* supply
Vsup supply 0 {vdd}
Rsup supply vdd 0.5

* tank, 100 ohm a side
Vtankp source_p 0 SIN({vcm} {amp} {fin})
Vtankn source_n 0 SIN({vcm} {-amp} {fin})
Rtankp source_p tank_p 100
Rtankn source_n tank_n 100
Vsensep tank_p tank_p_dut 0
Vsensen tank_n tank_n_dut 0

* bias stand-in, unused by clkbuf
Ibias vdd ibias 10u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut tank_p_dut tank_n_dut clk_p clk_n ibias vdd 0 clkbuf
Xspine clk_p clk_n spine

.control
set num_threads=1

* 2 ps steps give 156 a cycle; 5 ns of settling, then 16 cycles
tran 1p 10n 4n 2p
let tin = 1/3.2e9
let tstart = 5n
let tstop = 5n+16*tin
let power = -i(vsup)*v(supply)
let pavg = -1
meas tran pavg avg power from=$&tstart to=$&tstop > /dev/null
let current = 1e3*pavg/1.8
let pmw = 1e3*pavg
echo "supply_ma = $&current"
echo "power_mw = $&pmw"

* far end of each side
foreach side p n
  let far = v(xspine.{$side}10)
  let vmin = -1
  let vmax = -1
  meas tran vmin min far from=$&tstart to=$&tstop > /dev/null
  meas tran vmax max far from=$&tstart to=$&tstop > /dev/null
  let vmid = (vmax+vmin)/2
  let v10 = vmin+0.1*(vmax-vmin)
  let v90 = vmin+0.9*(vmax-vmin)
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  let t10 = -1
  let t90 = -1
  meas tran tr1 when far=0.9 rise=1 td=$&tstart > /dev/null
  meas tran tr2 when far=0.9 rise=9 td=$&tstart > /dev/null
  meas tran tf1 when far=0.9 fall=1 td=$&tr1 > /dev/null
  meas tran t10 when far=$&v10 rise=1 td=$&tstart > /dev/null
  meas tran t90 when far=$&v90 rise=1 td=$&t10 > /dev/null
  let period = (tr2-tr1)/8
  let swing = vmax-vmin
  let duty = 100*(tf1-tr1)/period
  let rise = 1e12*(t90-t10)
  let fout = 1e-9/period
  echo "far_{$side}_swing_v = $&swing"
  echo "far_{$side}_low_v = $&vmin"
  echo "far_{$side}_duty_pct = $&duty"
  echo "far_{$side}_rise_ps = $&rise"
  echo "far_{$side}_freq_ghz = $&fout"
end

* p and n crossing at the far end against the tank
let vdiff = v(xspine.p10)-v(xspine.n10)
let vtank = v(tank_p)-v(tank_n)
let tcross = -1
let ttank = -1
meas tran tcross when vdiff=0 rise=1 td=$&tstart > /dev/null
meas tran ttank when vtank=0 rise=1 td=$&tstart > /dev/null
let delay = 1e12*(tcross-ttank)
echo "tank_to_far_delay_ps = $&delay"

* load on the tank at 3.2 GHz, from the fundamentals of v and i at each pin
let w = 2*pi*3.2e9
foreach side p n
  let vpin = v(tank_{$side}_dut)
  let ipin = i(vsense{$side})
  let vc = vpin*cos(w*time)
  let vs = vpin*sin(w*time)
  let ic = ipin*cos(w*time)
  let is = ipin*sin(w*time)
  meas tran vci integ vc from=$&tstart to=$&tstop > /dev/null
  meas tran vsi integ vs from=$&tstart to=$&tstop > /dev/null
  meas tran ici integ ic from=$&tstart to=$&tstop > /dev/null
  meas tran isi integ is from=$&tstart to=$&tstop > /dev/null
  let cin = 1e15*(vsi*ici-vci*isi)/(vci^2+vsi^2)/w
  let gin = 1e6*(ici*vci+isi*vsi)/(vci^2+vsi^2)
  echo "tank_{$side}_load_ff = $&cin"
  echo "tank_{$side}_load_us = $&gin"
end
.endc
.end
