* Loop cores for bring-up: behavioural blocks swapped for transistors one at a time.
* Same ports as pll_core. The randomizer stand-in is its bypass path alone.

.subckt bypass_behavioural ref div refr divr
Rref ref refr 1
Rdiv div divr 1
.ends bypass_behavioural

* behavioural PFD and pump, kit filter
.subckt core_step1 ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss
Xbypass ref div refr divr bypass_behavioural
Xpfd refr divr up upb dn dnb win vdd vss pfd_behavioural
Xcp up upb dn dnb vctrl vdd vss cp_behavioural
Xlpf vctrl vss lpf
Rbb bb vss 1k
Rlost lost vss 1k
.ends core_step1

* transistor PFD
.subckt core_step2 ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss
Xbypass ref div refr divr bypass_behavioural
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xcp up upb dn dnb vctrl vdd vss cp_behavioural
Xlpf vctrl vss lpf
Rbb bb vss 1k
Rlost lost vss 1k
.ends core_step2

* transistor PFD and pump
.subckt core_step3 ref div sel0 sel1 sel2 rnd_en trim_mode trim0 trim1 trim2 trim3 trim4 trim5 coarse
+ icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl win bb lost vdd vss
Xbypass ref div refr divr bypass_behavioural
Xpfd refr divr up upb dn dnb win vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 force0 force1 vctrl vdd vss cp
Xlpf vctrl vss lpf
Rbb bb vss 1k
Rlost lost vss 1k
.ends core_step3
