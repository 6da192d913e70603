kosi-strobe supply pushing of the sampled paths: reference and divider to the PFD in bypass, with ripple on their supply
.include {{HEADER}}
.include {{STDCELLS}}
.include {{NETLIST}}

* rippled supply of the divider and the randomizer's bypass gates, clean supply of the rest
Vsup vdd_s 0 SIN({vdd} {{RIPPLE_AMP}} {{RIPPLE_HZ}})
Rsup vdd_s vdd 0.2
Vbench vddb 0 {vdd}
Vgnd vss 0 0

* tank-like drive at the settled point's frequency, swing and common mode
Vtank_p drive_p 0 SIN({{CM}} {{AMP}} {{FREQ}})
Vtank_n drive_n 0 SIN({{CM}} {-{{AMP}}} {{FREQ}})
XRtank_p drive_p tank_p vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ about 100 ohm, near the tank's own source impedance
XRtank_n drive_n tank_n vss sky130_fd_pr__res_high_po w=5.73 l=1.74 $ as XRtank_p
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f

* reference through a kit buffer on the clean supply
Vref ref_src 0 PULSE(0 {vdd} 1.3n 100p 100p {0.5/{{REF_HZ}}-1e-10} {1/{{REF_HZ}}})
Xref_drv ref_src vss vss vddb vddb ref sky130_fd_sc_hd__buf_2
Cw_ref ref vss 20f

* divider under test; the buffer loads the tank from the clean supply
Xbias ibias vddb vss bias
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vddb vss clkbuf
Cw_clk_p clk_p vss 300f
Cw_clk_n clk_n vss 300f
Cw_div div vss 30f

* extra slow stages ahead of the reference input, none in the product
{{REFERENCE_CHAIN}}
* reference bypass path of the randomizer, with the other gates on its nodes as loads
Xref_in {{REFERENCE_INPUT}} ref_b vdd vss randomizer_inv
Xref_buf ref_b ref_x vdd vss randomizer_inv
Xref_pg_in ref_b ref_pg vdd vss randomizer_inv
Xref_rep_in ref_b rep_x vdd vss randomizer_inv
Xref_clock ref_b ref_ck vdd vss randomizer_drive
Cw_ref_b ref_b vss 4f
Cw_ref_x ref_x vss 6f
Xbr1 ref_x br1 vdd vss randomizer_slow
Xbr2 br1 br2 vdd vss randomizer_slow
Xbr3 br2 br3 vdd vss randomizer_slow
Xbr4 br3 ref_bypass vdd vss randomizer_slow
Xor_byp ref_bypass refr_sel vdd vss vdd vss randomizer_tgate
Xor_dec vss refr_sel vss vdd vdd vss randomizer_tgate
Xor_1 refr_sel refr_n vdd vss randomizer_inv
XMor_p refr refr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the randomizer's refr driver
XMor_n refr refr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the randomizer's refr driver

* divider bypass path of the randomizer, loaded the same way
Xdiv_in div div_b vdd vss randomizer_inv
Xdiv_buf div_b div_x vdd vss randomizer_inv
Xdiv_ts_in div_b div_tsin vdd vss randomizer_inv
Xdiv_dummy div_b div_spare vdd vss randomizer_drive
Cw_div_b div_b vss 4f
Cw_div_x div_x vss 6f
Cw_div_tsin div_tsin vss 4f
Xbd1 div_x bd1 vdd vss randomizer_slow
Xbd2 bd1 bd2 vdd vss randomizer_slow
Xbd3 bd2 bd3 vdd vss randomizer_slow
Xbd4 bd3 div_bypass vdd vss randomizer_slow
Xod_byp div_bypass divr_sel vdd vss vdd vss randomizer_tgate
Xod_dec vss divr_sel vss vdd vdd vss randomizer_tgate
Xod_1 divr_sel divr_n vdd vss randomizer_inv
XMod_p divr divr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ the randomizer's divr driver
XMod_n divr divr_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the randomizer's divr driver

* PFD on the clean supply as the load of both paths
Xpfd refr divr up upb dn dnb win vddb vss pfd
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f

.option method=trap klu
.control
set num_threads=1
save v(tank_p) v(tank_n) v(ref) v(refr) v(divr) v(vdd)
tran {{STEP}} {{STOP}} 0 {{STEP}}
let tank = v(tank_p) - v(tank_n)
let supply = v(vdd)
set filetype=binary
write sampled.raw tank v(ref) v(refr) v(divr) supply
.endc
.end
