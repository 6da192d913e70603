randomizer shrink: pulse pairs along 40 single-inverter starved stages
.include header.spice
.include cells.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* candidate stage, one inverter on a starved foot
.subckt shrink_stage in out vbn vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMn out in foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf foot vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwfoot foot vss 0.5f
Cwout out vss 2f
.ends shrink_stage

* foot bias, 120 uA into one foot-sized diode
Ibias vdd vbn 120u
XMd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbias vbn 0 1p

* pairs 400 ps apart at three widths, 50 ps edges through 1 kohm
V0 src0 0 PWL(0 0 1n 0 1.05n {vdd} 1.18e-09 {vdd} 1.23e-09 0 1.58e-09 0 1.63e-09 {vdd} 1.76e-09 {vdd} 1.81e-09 0)
R0 src0 n0_0 1k
X0_1 n0_0 n0_1 vbn vdd 0 shrink_stage
X0_2 n0_1 n0_2 vbn vdd 0 shrink_stage
X0_3 n0_2 n0_3 vbn vdd 0 shrink_stage
X0_4 n0_3 n0_4 vbn vdd 0 shrink_stage
X0_5 n0_4 n0_5 vbn vdd 0 shrink_stage
X0_6 n0_5 n0_6 vbn vdd 0 shrink_stage
X0_7 n0_6 n0_7 vbn vdd 0 shrink_stage
X0_8 n0_7 n0_8 vbn vdd 0 shrink_stage
X0_9 n0_8 n0_9 vbn vdd 0 shrink_stage
X0_10 n0_9 n0_10 vbn vdd 0 shrink_stage
X0_11 n0_10 n0_11 vbn vdd 0 shrink_stage
X0_12 n0_11 n0_12 vbn vdd 0 shrink_stage
X0_13 n0_12 n0_13 vbn vdd 0 shrink_stage
X0_14 n0_13 n0_14 vbn vdd 0 shrink_stage
X0_15 n0_14 n0_15 vbn vdd 0 shrink_stage
X0_16 n0_15 n0_16 vbn vdd 0 shrink_stage
X0_17 n0_16 n0_17 vbn vdd 0 shrink_stage
X0_18 n0_17 n0_18 vbn vdd 0 shrink_stage
X0_19 n0_18 n0_19 vbn vdd 0 shrink_stage
X0_20 n0_19 n0_20 vbn vdd 0 shrink_stage
X0_21 n0_20 n0_21 vbn vdd 0 shrink_stage
X0_22 n0_21 n0_22 vbn vdd 0 shrink_stage
X0_23 n0_22 n0_23 vbn vdd 0 shrink_stage
X0_24 n0_23 n0_24 vbn vdd 0 shrink_stage
X0_25 n0_24 n0_25 vbn vdd 0 shrink_stage
X0_26 n0_25 n0_26 vbn vdd 0 shrink_stage
X0_27 n0_26 n0_27 vbn vdd 0 shrink_stage
X0_28 n0_27 n0_28 vbn vdd 0 shrink_stage
X0_29 n0_28 n0_29 vbn vdd 0 shrink_stage
X0_30 n0_29 n0_30 vbn vdd 0 shrink_stage
X0_31 n0_30 n0_31 vbn vdd 0 shrink_stage
X0_32 n0_31 n0_32 vbn vdd 0 shrink_stage
X0_33 n0_32 n0_33 vbn vdd 0 shrink_stage
X0_34 n0_33 n0_34 vbn vdd 0 shrink_stage
X0_35 n0_34 n0_35 vbn vdd 0 shrink_stage
X0_36 n0_35 n0_36 vbn vdd 0 shrink_stage
X0_37 n0_36 n0_37 vbn vdd 0 shrink_stage
X0_38 n0_37 n0_38 vbn vdd 0 shrink_stage
X0_39 n0_38 n0_39 vbn vdd 0 shrink_stage
X0_40 n0_39 n0_40 vbn vdd 0 shrink_stage
V1 src1 0 PWL(0 0 1n 0 1.05n {vdd} 1.22e-09 {vdd} 1.27e-09 0 1.62e-09 0 1.67e-09 {vdd} 1.84e-09 {vdd} 1.89e-09 0)
R1 src1 n1_0 1k
X1_1 n1_0 n1_1 vbn vdd 0 shrink_stage
X1_2 n1_1 n1_2 vbn vdd 0 shrink_stage
X1_3 n1_2 n1_3 vbn vdd 0 shrink_stage
X1_4 n1_3 n1_4 vbn vdd 0 shrink_stage
X1_5 n1_4 n1_5 vbn vdd 0 shrink_stage
X1_6 n1_5 n1_6 vbn vdd 0 shrink_stage
X1_7 n1_6 n1_7 vbn vdd 0 shrink_stage
X1_8 n1_7 n1_8 vbn vdd 0 shrink_stage
X1_9 n1_8 n1_9 vbn vdd 0 shrink_stage
X1_10 n1_9 n1_10 vbn vdd 0 shrink_stage
X1_11 n1_10 n1_11 vbn vdd 0 shrink_stage
X1_12 n1_11 n1_12 vbn vdd 0 shrink_stage
X1_13 n1_12 n1_13 vbn vdd 0 shrink_stage
X1_14 n1_13 n1_14 vbn vdd 0 shrink_stage
X1_15 n1_14 n1_15 vbn vdd 0 shrink_stage
X1_16 n1_15 n1_16 vbn vdd 0 shrink_stage
X1_17 n1_16 n1_17 vbn vdd 0 shrink_stage
X1_18 n1_17 n1_18 vbn vdd 0 shrink_stage
X1_19 n1_18 n1_19 vbn vdd 0 shrink_stage
X1_20 n1_19 n1_20 vbn vdd 0 shrink_stage
X1_21 n1_20 n1_21 vbn vdd 0 shrink_stage
X1_22 n1_21 n1_22 vbn vdd 0 shrink_stage
X1_23 n1_22 n1_23 vbn vdd 0 shrink_stage
X1_24 n1_23 n1_24 vbn vdd 0 shrink_stage
X1_25 n1_24 n1_25 vbn vdd 0 shrink_stage
X1_26 n1_25 n1_26 vbn vdd 0 shrink_stage
X1_27 n1_26 n1_27 vbn vdd 0 shrink_stage
X1_28 n1_27 n1_28 vbn vdd 0 shrink_stage
X1_29 n1_28 n1_29 vbn vdd 0 shrink_stage
X1_30 n1_29 n1_30 vbn vdd 0 shrink_stage
X1_31 n1_30 n1_31 vbn vdd 0 shrink_stage
X1_32 n1_31 n1_32 vbn vdd 0 shrink_stage
X1_33 n1_32 n1_33 vbn vdd 0 shrink_stage
X1_34 n1_33 n1_34 vbn vdd 0 shrink_stage
X1_35 n1_34 n1_35 vbn vdd 0 shrink_stage
X1_36 n1_35 n1_36 vbn vdd 0 shrink_stage
X1_37 n1_36 n1_37 vbn vdd 0 shrink_stage
X1_38 n1_37 n1_38 vbn vdd 0 shrink_stage
X1_39 n1_38 n1_39 vbn vdd 0 shrink_stage
X1_40 n1_39 n1_40 vbn vdd 0 shrink_stage
V2 src2 0 PWL(0 0 1n 0 1.05n {vdd} 1.3e-09 {vdd} 1.35e-09 0 1.7e-09 0 1.75e-09 {vdd} 2e-09 {vdd} 2.05e-09 0)
R2 src2 n2_0 1k
X2_1 n2_0 n2_1 vbn vdd 0 shrink_stage
X2_2 n2_1 n2_2 vbn vdd 0 shrink_stage
X2_3 n2_2 n2_3 vbn vdd 0 shrink_stage
X2_4 n2_3 n2_4 vbn vdd 0 shrink_stage
X2_5 n2_4 n2_5 vbn vdd 0 shrink_stage
X2_6 n2_5 n2_6 vbn vdd 0 shrink_stage
X2_7 n2_6 n2_7 vbn vdd 0 shrink_stage
X2_8 n2_7 n2_8 vbn vdd 0 shrink_stage
X2_9 n2_8 n2_9 vbn vdd 0 shrink_stage
X2_10 n2_9 n2_10 vbn vdd 0 shrink_stage
X2_11 n2_10 n2_11 vbn vdd 0 shrink_stage
X2_12 n2_11 n2_12 vbn vdd 0 shrink_stage
X2_13 n2_12 n2_13 vbn vdd 0 shrink_stage
X2_14 n2_13 n2_14 vbn vdd 0 shrink_stage
X2_15 n2_14 n2_15 vbn vdd 0 shrink_stage
X2_16 n2_15 n2_16 vbn vdd 0 shrink_stage
X2_17 n2_16 n2_17 vbn vdd 0 shrink_stage
X2_18 n2_17 n2_18 vbn vdd 0 shrink_stage
X2_19 n2_18 n2_19 vbn vdd 0 shrink_stage
X2_20 n2_19 n2_20 vbn vdd 0 shrink_stage
X2_21 n2_20 n2_21 vbn vdd 0 shrink_stage
X2_22 n2_21 n2_22 vbn vdd 0 shrink_stage
X2_23 n2_22 n2_23 vbn vdd 0 shrink_stage
X2_24 n2_23 n2_24 vbn vdd 0 shrink_stage
X2_25 n2_24 n2_25 vbn vdd 0 shrink_stage
X2_26 n2_25 n2_26 vbn vdd 0 shrink_stage
X2_27 n2_26 n2_27 vbn vdd 0 shrink_stage
X2_28 n2_27 n2_28 vbn vdd 0 shrink_stage
X2_29 n2_28 n2_29 vbn vdd 0 shrink_stage
X2_30 n2_29 n2_30 vbn vdd 0 shrink_stage
X2_31 n2_30 n2_31 vbn vdd 0 shrink_stage
X2_32 n2_31 n2_32 vbn vdd 0 shrink_stage
X2_33 n2_32 n2_33 vbn vdd 0 shrink_stage
X2_34 n2_33 n2_34 vbn vdd 0 shrink_stage
X2_35 n2_34 n2_35 vbn vdd 0 shrink_stage
X2_36 n2_35 n2_36 vbn vdd 0 shrink_stage
X2_37 n2_36 n2_37 vbn vdd 0 shrink_stage
X2_38 n2_37 n2_38 vbn vdd 0 shrink_stage
X2_39 n2_38 n2_39 vbn vdd 0 shrink_stage
X2_40 n2_39 n2_40 vbn vdd 0 shrink_stage

.option method=trap
.control
set num_threads=1
tran 50p 5n 0 20p
let failures = 0
meas tran r0_20 when v(n0_20)=0.9 rise=1
meas tran f0_20 when v(n0_20)=0.9 fall=1
meas tran rb0_20 when v(n0_20)=0.9 rise=2
meas tran fb0_20 when v(n0_20)=0.9 fall=2
if (r0_20 > 0) & (f0_20 > r0_20)
  let width180_stage20_ps = (f0_20 - r0_20)*1e12
  print width180_stage20_ps
else
  echo width180_stage20: pulse lost
end
if (rb0_20 > f0_20) & (fb0_20 > rb0_20)
  let second180_stage20_ps = (fb0_20 - rb0_20)*1e12
  print second180_stage20_ps
else
  echo second180_stage20: pulse lost
end
meas tran r0_40 when v(n0_40)=0.9 rise=1
meas tran f0_40 when v(n0_40)=0.9 fall=1
meas tran rb0_40 when v(n0_40)=0.9 rise=2
meas tran fb0_40 when v(n0_40)=0.9 fall=2
if (r0_40 > 0) & (f0_40 > r0_40)
  let width180_stage40_ps = (f0_40 - r0_40)*1e12
  print width180_stage40_ps
else
  echo width180_stage40: pulse lost
end
if (rb0_40 > f0_40) & (fb0_40 > rb0_40)
  let second180_stage40_ps = (fb0_40 - rb0_40)*1e12
  print second180_stage40_ps
else
  echo second180_stage40: pulse lost
end
meas tran r1_20 when v(n1_20)=0.9 rise=1
meas tran f1_20 when v(n1_20)=0.9 fall=1
meas tran rb1_20 when v(n1_20)=0.9 rise=2
meas tran fb1_20 when v(n1_20)=0.9 fall=2
if (r1_20 > 0) & (f1_20 > r1_20)
  let width220_stage20_ps = (f1_20 - r1_20)*1e12
  print width220_stage20_ps
else
  echo width220_stage20: pulse lost
end
if (rb1_20 > f1_20) & (fb1_20 > rb1_20)
  let second220_stage20_ps = (fb1_20 - rb1_20)*1e12
  print second220_stage20_ps
else
  echo second220_stage20: pulse lost
end
meas tran r1_40 when v(n1_40)=0.9 rise=1
meas tran f1_40 when v(n1_40)=0.9 fall=1
meas tran rb1_40 when v(n1_40)=0.9 rise=2
meas tran fb1_40 when v(n1_40)=0.9 fall=2
if (r1_40 > 0) & (f1_40 > r1_40)
  let width220_stage40_ps = (f1_40 - r1_40)*1e12
  print width220_stage40_ps
else
  echo width220_stage40: pulse lost
end
if (rb1_40 > f1_40) & (fb1_40 > rb1_40)
  let second220_stage40_ps = (fb1_40 - rb1_40)*1e12
  print second220_stage40_ps
else
  echo second220_stage40: pulse lost
end
meas tran r2_20 when v(n2_20)=0.9 rise=1
meas tran f2_20 when v(n2_20)=0.9 fall=1
meas tran rb2_20 when v(n2_20)=0.9 rise=2
meas tran fb2_20 when v(n2_20)=0.9 fall=2
if (r2_20 > 0) & (f2_20 > r2_20)
  let width300_stage20_ps = (f2_20 - r2_20)*1e12
  print width300_stage20_ps
else
  echo width300_stage20: pulse lost
end
if (rb2_20 > f2_20) & (fb2_20 > rb2_20)
  let second300_stage20_ps = (fb2_20 - rb2_20)*1e12
  print second300_stage20_ps
else
  echo second300_stage20: pulse lost
end
meas tran r2_40 when v(n2_40)=0.9 rise=1
meas tran f2_40 when v(n2_40)=0.9 fall=1
meas tran rb2_40 when v(n2_40)=0.9 rise=2
meas tran fb2_40 when v(n2_40)=0.9 fall=2
if (r2_40 > 0) & (f2_40 > r2_40)
  let width300_stage40_ps = (f2_40 - r2_40)*1e12
  print width300_stage40_ps
else
  echo width300_stage40: pulse lost
end
if (rb2_40 > f2_40) & (fb2_40 > rb2_40)
  let second300_stage40_ps = (fb2_40 - rb2_40)*1e12
  print second300_stage40_ps
else
  echo second300_stage40: pulse lost
end
meas tran t0 when v(n2_0)=0.9 rise=1
let stage_ps = (r2_40 - t0)/40*1e12
print stage_ps
.endc
.end
