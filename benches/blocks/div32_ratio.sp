div32 division ratio, edge delay, duty, rise time and current
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* bias stand-in, unused by div32
Ibias vdd ibias 10u
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdut tank_p_dut tank_n_dut div ibias vdd 0 div32

* randomizer div input and its wire
Xload div 0 0 vdd vdd div_b sky130_fd_sc_hd__inv_2
Cwdiv div 0 30f
Cwdivb div_b 0 2f

.control
set num_threads=1

* Each run settles for 18 ns and then measures two div periods.
* A 4 ps step gives 69 steps a cycle at 3.6 GHz.
foreach freq 2.8e9 3.2e9 3.6e9
  alterparam fin = $freq
  alterparam amp = 0.5
  reset
  let tstop = 19n+96/$freq
  tran 2p $&tstop 12n 4p
  let mhz = $freq/1e6
  let tin = 1/$freq
  let vd = v(tank_p)-v(tank_n)
  let power = -i(vsup)*v(supply)

  * div edges
  let tr1 = -1
  let tr2 = -1
  let tr3 = -1
  let tf1 = -1
  meas tran tr1 when v(div)=0.9 rise=1 td=18n > /dev/null
  meas tran tr2 when v(div)=0.9 rise=2 td=18n > /dev/null
  meas tran tr3 when v(div)=0.9 rise=3 td=18n > /dev/null
  meas tran tf1 when v(div)=0.9 fall=1 td=$&tr1 > /dev/null

  if tr1 > 0 & tr2 > tr1 & tr3 > tr2 & tf1 > 0
    * rise time, delay from the tank and supply
    let tstart = tr2-1n
    let tprev = tr2-tin
    let t10 = -1
    let t90 = -1
    let tzero = -1
    let pavg = -1
    meas tran t10 when v(div)=0.18 rise=1 td=$&tstart > /dev/null
    meas tran t90 when v(div)=1.62 rise=1 td=$&tstart > /dev/null
    meas tran tzero when vd=0 rise=1 td=$&tprev > /dev/null
    meas tran pavg avg power from=$&tr1 to=$&tr3 > /dev/null

    * retime windows: data edges against the sampling clock rise
    foreach level 3 2 1
      if $level = 3
        set data = q5
        set clock = q2
        let window = 4*tin
      end
      if $level = 2
        set data = q5_at_q2
        set clock = q1
        let window = 2*tin
      end
      if $level = 1
        set data = q5_at_q1
        set clock = retime_clock
        let window = tin
      end
      let setup = window
      let hold = window
      foreach edge rise fall
        let tdata = -1
        let tck = -1
        meas tran tdata when v(xdut.$data)=0.9 $edge=1 td=18n > /dev/null
        meas tran tck when v(xdut.$clock)=0.9 rise=1 td=$&tdata > /dev/null
        let setup = min(setup, tck-tdata)
        let hold = min(hold, window-(tck-tdata))
      end
      let setup_ps = 1e12*setup
      let hold_ps = 1e12*hold
      echo "retime{$level}_setup_ps_$&mhz = $&setup_ps"
      echo "retime{$level}_hold_ps_$&mhz = $&hold_ps"
    end

    * load on the tank, from the fundamentals of v and i at each pin
    let w = 2*pi*$freq
    foreach side p n
      let vpin = v(tank_{$side}_dut)
      let ipin = i(vsense{$side})
      let vc = vpin*cos(w*time)
      let vs = vpin*sin(w*time)
      let ic = ipin*cos(w*time)
      let is = ipin*sin(w*time)
      meas tran vci integ vc from=$&tr1 to=$&tr3 > /dev/null
      meas tran vsi integ vs from=$&tr1 to=$&tr3 > /dev/null
      meas tran ici integ ic from=$&tr1 to=$&tr3 > /dev/null
      meas tran isi integ is from=$&tr1 to=$&tr3 > /dev/null
      let cin = 1e15*(vsi*ici-vci*isi)/(vci^2+vsi^2)/w
      let gin = 1e6*(ici*vci+isi*vsi)/(vci^2+vsi^2)
      echo "tank_{$side}_load_ff_$&mhz = $&cin"
      echo "tank_{$side}_load_us_$&mhz = $&gin"
    end

    let count1 = (tr2-tr1)/tin
    let count2 = (tr3-tr2)/tin
    let duty = 100*(tf1-tr1)/(tr2-tr1)
    let delay = 1e12*(tr2-tzero)
    let rise = 1e12*(t90-t10)
    let current = 1e3*pavg/1.8
    let pmw = 1e3*pavg
    echo "div_count_a_$&mhz = $&count1"
    echo "div_count_b_$&mhz = $&count2"
    echo "div_duty_pct_$&mhz = $&duty"
    echo "div_delay_ps_$&mhz = $&delay"
    echo "div_rise_ps_$&mhz = $&rise"
    echo "supply_ma_$&mhz = $&current"
    echo "power_mw_$&mhz = $&pmw"
  else
    echo "div32_ratio: div did not toggle at $&mhz MHz"
  end
end

* smallest amplitude a side that still divides at 3.2 GHz
set amp_min = 0
set passing = 1
foreach amp 0.4 0.3 0.2 0.15 0.12 0.1 0.07
  if $passing > 0
    alterparam fin = 3.2e9
    alterparam amp = $amp
    reset
    tran 2p 49n 12n 4p
    let tin = 1/3.2e9
    let tr1 = -1
    let tr2 = -1
    let tr3 = -1
    meas tran tr1 when v(div)=0.9 rise=1 td=18n > /dev/null
    meas tran tr2 when v(div)=0.9 rise=2 td=18n > /dev/null
    meas tran tr3 when v(div)=0.9 rise=3 td=18n > /dev/null
    let count1 = (tr2-tr1)/tin
    let count2 = (tr3-tr2)/tin
    if tr1 > 0 & abs(count1-32) < 0.05 & abs(count2-32) < 0.05
      set amp_min = $amp
    else
      set passing = 0
    end
  end
end
let amp_mv = 1e3*$amp_min
if amp_mv > 0
  echo "min_amplitude_mv = $&amp_mv"
else
  echo "div32_ratio: no amplitude divided at 3.2 GHz"
end

* highest input frequency that still divides, amplitude 0.5 V
* A 3 ps step gives 59 steps a cycle at 5.6 GHz.
set fmax = 0
set passing = 1
foreach freq 4.0e9 4.4e9 4.8e9 5.2e9 5.6e9
  if $passing > 0
    alterparam fin = $freq
    alterparam amp = 0.5
    reset
    tran 2p 40n 12n 3p
    let tin = 1/$freq
    let tr1 = -1
    let tr2 = -1
    let tr3 = -1
    meas tran tr1 when v(div)=0.9 rise=1 td=18n > /dev/null
    meas tran tr2 when v(div)=0.9 rise=2 td=18n > /dev/null
    meas tran tr3 when v(div)=0.9 rise=3 td=18n > /dev/null
    let count1 = (tr2-tr1)/tin
    let count2 = (tr3-tr2)/tin
    if tr1 > 0 & abs(count1-32) < 0.05 & abs(count2-32) < 0.05
      set fmax = $freq
    else
      set passing = 0
    end
  end
end
let fmax_ghz = 1e-9*$fmax
echo "max_divided_ghz = $&fmax_ghz"
.endc
.end
