* kosi-strobe top level: the loop core and the oscillator chain

* randomizer, PFD, pump and filter
.subckt pll_core ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss
Xrandomizer ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ refr divr bb lost vdd vss randomizer
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Xlpf vctrl vss lpf

* wire loads between blocks
Cw_refr refr vss 4f
Cw_divr divr vss 4f
Cw_up up vss 3f
Cw_upb upb vss 3f
Cw_dn dn vss 3f
Cw_dnb dnb vss 3f
* vctrl runs 100 um from pump to oscillator
Cw_vctrl vctrl vss 15f
.ends pll_core

* whole IP; the coil and the clock spine connect outside
.subckt pll ref tank_p tank_n ctap clk_p clk_n band0 band1 band2 sel0 sel1 sel2 rnd_en trim_mode
+ trim0 trim1 trim2 trim3 trim4 trim5 coarse icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl div win bb lost vdd vss
Xbias ibias vdd vss bias
Xvco tank_p tank_n ctap vctrl band0 band1 band2 ibias vdd vss vco
Xdiv32 tank_p tank_n div ibias vdd vss div32
Xclkbuf tank_p tank_n clk_p clk_n ibias vdd vss clkbuf
Xcore ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss pll_core

* wire loads on the long routes: divider output 200 um to the randomizer, bias 300 um
Cw_div div vss 30f
Cw_ibias ibias vss 45f
* tank taps to divider and buffer, 40 um each side
Cw_tank_p tank_p vss 6f
Cw_tank_n tank_n vss 6f
.ends pll
