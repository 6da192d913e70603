* pll_ctrl in ngspice through d_cosim, its outputs driven by kit buffers
*
* Expects pll_ctrl.vvp (copied or linked from build/logic/ after rtl/build.sh)
* in the folder ngspice runs in, because d_cosim opens it by that relative name.
* The kit cells are not included here. The deck includes the kit's
* sky130_fd_sc_hd.spice once, at top level, so that a deck holding other kit
* cells does not define them twice.
*
* XSPICE bridges and d_cosim default to 1 ns delays. They are set to a few ps
* here so that the buffers and the clock tree set the timing, not the bridges.

.subckt pll_ctrl_spice clk rst_n win warm_start sel0 sel1 sel2 rnd_en lock vdd vss

* Inputs, threshold at half the header's vdd parameter
ain [%vd(clk vss) %vd(rst_n vss) %vd(win vss) %vd(warm_start vss)]
+ [clk_d rst_n_d win_d warm_start_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Controller in Icarus
alogic [clk_d rst_n_d win_d warm_start_d] [sel0_d sel1_d sel2_d rnd_en_d lock_d] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["pll_ctrl.vvp"] delay=10p

* Outputs at the header's vdd levels
aout [sel0_d sel1_d sel2_d rnd_en_d lock_d]
+ [%vd(sel0_a vss) %vd(sel1_a vss) %vd(sel2_a vss) %vd(rnd_en_a vss) %vd(lock_a vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Kit buffers give the outputs real edges, buf_2 for a few gates and a short route
xsel0 sel0_a vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
xsel1 sel1_a vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
xsel2 sel2_a vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xrnd_en rnd_en_a vss vss vdd vdd rnd_en sky130_fd_sc_hd__buf_2
xlock lock_a vss vss vdd vdd lock sky130_fd_sc_hd__buf_2

.ends
