* cp_current: pump currents against code and vctrl, force voltages, supply current, vctrl capacitance
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through 0.5 ohm, drivers on the same source
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vsup2 sup2 0 {vdd}
Rsup2 sup2 vdd2 0.5

* static controls through kit inverters, so each source holds the inverse level
Vup_in up_in 0 0
Vupb_in upb_in 0 {vdd}
Vdn_in dn_in 0 {vdd}
Vdnb_in dnb_in 0 0
Xup_drv up_in 0 0 sup sup up sky130_fd_sc_hd__inv_2
Xupb_drv upb_in 0 0 sup sup upb sky130_fd_sc_hd__inv_2
Xdn_drv dn_in 0 0 sup sup dn sky130_fd_sc_hd__inv_2
Xdnb_drv dnb_in 0 0 sup sup dnb sky130_fd_sc_hd__inv_2
Vb0 b0_in 0 {vdd}
Vb1 b1_in 0 {vdd}
Vb2 b2_in 0 0
Vb3 b3_in 0 {vdd}
Vb4 b4_in 0 0
Xb0_drv b0_in 0 0 sup sup icp0 sky130_fd_sc_hd__inv_2
Xb1_drv b1_in 0 0 sup sup icp1 sky130_fd_sc_hd__inv_2
Xb2_drv b2_in 0 0 sup sup icp2 sky130_fd_sc_hd__inv_2
Xb3_drv b3_in 0 0 sup sup icp3 sky130_fd_sc_hd__inv_2
Xb4_drv b4_in 0 0 sup sup icp4 sky130_fd_sc_hd__inv_2
Xf_drv sup 0 0 sup sup force_off sky130_fd_sc_hd__inv_2
Vf0 f0_in 0 {vdd}
Vf1 f1_in 0 {vdd}
Xf0_drv f0_in 0 0 sup2 sup2 force0 sky130_fd_sc_hd__inv_2
Xf1_drv f1_in 0 0 sup2 sup2 force1 sky130_fd_sc_hd__inv_2

* pump under test into a source on vctrl
Vc vctrl 0 dc 0.9 ac 1
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force_off force_off vctrl vdd 0 cp

* second pump for the force ladder, on the filter and the VCO's share of Cp, up held
Xcp2 up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl2 vdd2 0 cp
Xlpf vctrl2 0 lpf
Cvco vctrl2 0 1.2p
* 100 um vctrl route
Cwvctrl2 vctrl2 0 15f

.option method=trap

.control
set num_threads=1
set failures = 0
set worst18 = 0
set worst171 = 0

foreach supply 1.8 1.71
  alter vsup dc = $supply
  alter vsup2 dc = $supply
  foreach code 8 20 31
    * code bits, inverted at the drivers
    set lvl0 = $supply
    set lvl1 = $supply
    set lvl2 = $supply
    set lvl3 = $supply
    set lvl4 = $supply
    if $code = 8
      set lvl3 = 0
    end
    if $code = 20
      set lvl2 = 0
      set lvl4 = 0
    end
    if $code = 31
      set lvl0 = 0
      set lvl1 = 0
      set lvl2 = 0
      set lvl3 = 0
      set lvl4 = 0
    end
    alter vb0 dc = $lvl0
    alter vb1 dc = $lvl1
    alter vb2 dc = $lvl2
    alter vb3 dc = $lvl3
    alter vb4 dc = $lvl4

    * up held
    alter vup_in dc = 0
    alter vupb_in dc = $supply
    alter vdn_in dc = $supply
    alter vdnb_in dc = 0
    dc vc 0.4 1.4 0.5
    let iu = i(vc) * 1e6
    let iu0v = iu[0]
    set iu0 = "$&iu0v"
    let iu1v = iu[1]
    set iu1 = "$&iu1v"
    let iu2v = iu[2]
    set iu2 = "$&iu2v"

    * dn held
    alter vup_in dc = $supply
    alter vupb_in dc = 0
    alter vdn_in dc = 0
    alter vdnb_in dc = $supply
    dc vc 0.4 1.4 0.5
    let id = -i(vc) * 1e6
    let id0v = id[0]
    set id0 = "$&id0v"
    let id1v = id[1]
    set id1 = "$&id1v"
    let id2v = id[2]
    set id2 = "$&id2v"

    let up = vector(3)
    let dnv = vector(3)
    let up[0] = $iu0
    let up[1] = $iu1
    let up[2] = $iu2
    let dnv[0] = $id0
    let dnv[1] = $id1
    let dnv[2] = $id2
    let mism = 200 * (up - dnv) / (up + dnv)
    let worst = vecmax(abs(mism))
    if $supply = 1.8
      echo "iup_code{$code}_v0p4_ua = $iu0"
      echo "iup_code{$code}_v0p9_ua = $iu1"
      echo "iup_code{$code}_v1p4_ua = $iu2"
      echo "idn_code{$code}_v0p4_ua = $id0"
      echo "idn_code{$code}_v0p9_ua = $id1"
      echo "idn_code{$code}_v1p4_ua = $id2"
      let m0 = mism[0]
      let m1 = mism[1]
      let m2 = mism[2]
      echo "mismatch_code{$code}_v0p4_pct = $&m0"
      echo "mismatch_code{$code}_v0p9_pct = $&m1"
      echo "mismatch_code{$code}_v1p4_pct = $&m2"
      let w = max($worst18, worst)
      set worst18 = "$&w"
    else
      echo "low_supply_iup_code{$code}_v0p4_ua = $iu0"
      echo "low_supply_iup_code{$code}_v1p4_ua = $iu2"
      echo "low_supply_idn_code{$code}_v0p4_ua = $id0"
      echo "low_supply_idn_code{$code}_v1p4_ua = $id2"
      let m0 = mism[0]
      let m1 = mism[1]
      let m2 = mism[2]
      echo "low_supply_mismatch_code{$code}_v0p4_pct = $&m0"
      echo "low_supply_mismatch_code{$code}_v0p9_pct = $&m1"
      echo "low_supply_mismatch_code{$code}_v1p4_pct = $&m2"
      let w = max($worst171, worst)
      set worst171 = "$&w"
    end
  end
end
echo "mismatch_worst_pct = $worst18"
echo "low_supply_mismatch_worst_pct = $worst171"

* idle supply current at code 20, both currents steered to the dump node
alter vsup dc = 1.8
alter vsup2 dc = 1.8
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 0
alter vb3 dc = 1.8
alter vb4 dc = 0
alter vup_in dc = 1.8
alter vupb_in dc = 0
alter vdn_in dc = 1.8
alter vdnb_in dc = 0
op
let isup = -i(vsup) * 1e6
let iup_idle = i(vc) * 1e6
echo "idle_vctrl_current_ua = $&iup_idle"
echo "supply_current_ua = $&isup"

* the pumped current itself, read from the up branch
let ipump = @m.xcp.xb4u.msky130_fd_pr__pfet_01v8[id] + @m.xcp.xb2u.msky130_fd_pr__pfet_01v8[id]
let ipump_ua = abs(ipump) * 1e6
let overhead_mw = (isup - ipump_ua) * 1.8e-3
echo "pumped_current_ua = $&ipump_ua"
echo "cp_power_mw = $&overhead_mw"

* pump capacitance on vctrl, idle
ac lin 3 1e6 100e6
let cin = abs(imag(i(vc))) / (2 * 3.14159265 * frequency) * 1e15
let c1 = cin[0]
let c100 = cin[2]
echo "vctrl_cap_1mhz_ff = $&c1"
echo "vctrl_cap_100mhz_ff = $&c100"

* force voltages with up held on the second pump
alter vup_in dc = 0
alter vupb_in dc = 1.8
alter vdn_in dc = 1.8
alter vdnb_in dc = 0
foreach code 1 2 3
  if $code = 1
    alter vf0 dc = 0
    alter vf1 dc = 1.8
  end
  if $code = 2
    alter vf0 dc = 1.8
    alter vf1 dc = 0
  end
  if $code = 3
    alter vf0 dc = 0
    alter vf1 dc = 0
  end
  op
  echo "force{$code}_v = $&v(vctrl2)"
end
echo "meas_failures = $failures"
.endc
.end
