randomizer stage: pulse pair survival over 20 line stages
.include header.spice
.include cells.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* starving bias, mid-code DAC current into the line diode ratio
Ibias vdd vbn 35u
XMnd vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cbias vbn 0 1p

* pairs as the encoder makes them, W wide, the divider pulse Ts after the reference less its lead
.param width=150p ts=360p

V0 src0 0 PWL(0 0 1n 0 1.05n {vdd} {1n+width} {vdd} {1.05n+width} 0 {1n+ts-(0p)} 0 {1.05n+ts-(0p)} {vdd} {1n+ts-(0p)+width} {vdd} {1.05n+ts-(0p)+width} 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
R0 src0 in0 300
X0_1 in0 n0_1 vbn vdd 0 randomizer_stage
X0_2 n0_1 n0_2 vbn vdd 0 randomizer_stage
X0_3 n0_2 n0_3 vbn vdd 0 randomizer_stage
X0_4 n0_3 n0_4 vbn vdd 0 randomizer_stage
X0_5 n0_4 n0_5 vbn vdd 0 randomizer_stage
X0_6 n0_5 n0_6 vbn vdd 0 randomizer_stage
X0_7 n0_6 n0_7 vbn vdd 0 randomizer_stage
X0_8 n0_7 n0_8 vbn vdd 0 randomizer_stage
X0_9 n0_8 n0_9 vbn vdd 0 randomizer_stage
X0_10 n0_9 n0_10 vbn vdd 0 randomizer_stage
X0_11 n0_10 n0_11 vbn vdd 0 randomizer_stage
X0_12 n0_11 n0_12 vbn vdd 0 randomizer_stage
X0_13 n0_12 n0_13 vbn vdd 0 randomizer_stage
X0_14 n0_13 n0_14 vbn vdd 0 randomizer_stage
X0_15 n0_14 n0_15 vbn vdd 0 randomizer_stage
X0_16 n0_15 n0_16 vbn vdd 0 randomizer_stage
X0_17 n0_16 n0_17 vbn vdd 0 randomizer_stage
X0_18 n0_17 n0_18 vbn vdd 0 randomizer_stage
X0_19 n0_18 n0_19 vbn vdd 0 randomizer_stage
X0_20 n0_19 n0_20 vbn vdd 0 randomizer_stage

V50 src50 0 PWL(0 0 1n 0 1.05n {vdd} {1n+width} {vdd} {1.05n+width} 0 {1n+ts-(50p)} 0 {1.05n+ts-(50p)} {vdd} {1n+ts-(50p)+width} {vdd} {1.05n+ts-(50p)+width} 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
R50 src50 in50 300
X50_1 in50 n50_1 vbn vdd 0 randomizer_stage
X50_2 n50_1 n50_2 vbn vdd 0 randomizer_stage
X50_3 n50_2 n50_3 vbn vdd 0 randomizer_stage
X50_4 n50_3 n50_4 vbn vdd 0 randomizer_stage
X50_5 n50_4 n50_5 vbn vdd 0 randomizer_stage
X50_6 n50_5 n50_6 vbn vdd 0 randomizer_stage
X50_7 n50_6 n50_7 vbn vdd 0 randomizer_stage
X50_8 n50_7 n50_8 vbn vdd 0 randomizer_stage
X50_9 n50_8 n50_9 vbn vdd 0 randomizer_stage
X50_10 n50_9 n50_10 vbn vdd 0 randomizer_stage
X50_11 n50_10 n50_11 vbn vdd 0 randomizer_stage
X50_12 n50_11 n50_12 vbn vdd 0 randomizer_stage
X50_13 n50_12 n50_13 vbn vdd 0 randomizer_stage
X50_14 n50_13 n50_14 vbn vdd 0 randomizer_stage
X50_15 n50_14 n50_15 vbn vdd 0 randomizer_stage
X50_16 n50_15 n50_16 vbn vdd 0 randomizer_stage
X50_17 n50_16 n50_17 vbn vdd 0 randomizer_stage
X50_18 n50_17 n50_18 vbn vdd 0 randomizer_stage
X50_19 n50_18 n50_19 vbn vdd 0 randomizer_stage
X50_20 n50_19 n50_20 vbn vdd 0 randomizer_stage

V100 src100 0 PWL(0 0 1n 0 1.05n {vdd} {1n+width} {vdd} {1.05n+width} 0 {1n+ts-(100p)} 0 {1.05n+ts-(100p)} {vdd} {1n+ts-(100p)+width} {vdd} {1.05n+ts-(100p)+width} 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
R100 src100 in100 300
X100_1 in100 n100_1 vbn vdd 0 randomizer_stage
X100_2 n100_1 n100_2 vbn vdd 0 randomizer_stage
X100_3 n100_2 n100_3 vbn vdd 0 randomizer_stage
X100_4 n100_3 n100_4 vbn vdd 0 randomizer_stage
X100_5 n100_4 n100_5 vbn vdd 0 randomizer_stage
X100_6 n100_5 n100_6 vbn vdd 0 randomizer_stage
X100_7 n100_6 n100_7 vbn vdd 0 randomizer_stage
X100_8 n100_7 n100_8 vbn vdd 0 randomizer_stage
X100_9 n100_8 n100_9 vbn vdd 0 randomizer_stage
X100_10 n100_9 n100_10 vbn vdd 0 randomizer_stage
X100_11 n100_10 n100_11 vbn vdd 0 randomizer_stage
X100_12 n100_11 n100_12 vbn vdd 0 randomizer_stage
X100_13 n100_12 n100_13 vbn vdd 0 randomizer_stage
X100_14 n100_13 n100_14 vbn vdd 0 randomizer_stage
X100_15 n100_14 n100_15 vbn vdd 0 randomizer_stage
X100_16 n100_15 n100_16 vbn vdd 0 randomizer_stage
X100_17 n100_16 n100_17 vbn vdd 0 randomizer_stage
X100_18 n100_17 n100_18 vbn vdd 0 randomizer_stage
X100_19 n100_18 n100_19 vbn vdd 0 randomizer_stage
X100_20 n100_19 n100_20 vbn vdd 0 randomizer_stage

V150 src150 0 PWL(0 0 1n 0 1.05n {vdd} {1n+width} {vdd} {1.05n+width} 0 {1n+ts-(150p)} 0 {1.05n+ts-(150p)} {vdd} {1n+ts-(150p)+width} {vdd} {1.05n+ts-(150p)+width} 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
R150 src150 in150 300
X150_1 in150 n150_1 vbn vdd 0 randomizer_stage
X150_2 n150_1 n150_2 vbn vdd 0 randomizer_stage
X150_3 n150_2 n150_3 vbn vdd 0 randomizer_stage
X150_4 n150_3 n150_4 vbn vdd 0 randomizer_stage
X150_5 n150_4 n150_5 vbn vdd 0 randomizer_stage
X150_6 n150_5 n150_6 vbn vdd 0 randomizer_stage
X150_7 n150_6 n150_7 vbn vdd 0 randomizer_stage
X150_8 n150_7 n150_8 vbn vdd 0 randomizer_stage
X150_9 n150_8 n150_9 vbn vdd 0 randomizer_stage
X150_10 n150_9 n150_10 vbn vdd 0 randomizer_stage
X150_11 n150_10 n150_11 vbn vdd 0 randomizer_stage
X150_12 n150_11 n150_12 vbn vdd 0 randomizer_stage
X150_13 n150_12 n150_13 vbn vdd 0 randomizer_stage
X150_14 n150_13 n150_14 vbn vdd 0 randomizer_stage
X150_15 n150_14 n150_15 vbn vdd 0 randomizer_stage
X150_16 n150_15 n150_16 vbn vdd 0 randomizer_stage
X150_17 n150_16 n150_17 vbn vdd 0 randomizer_stage
X150_18 n150_17 n150_18 vbn vdd 0 randomizer_stage
X150_19 n150_18 n150_19 vbn vdd 0 randomizer_stage
X150_20 n150_19 n150_20 vbn vdd 0 randomizer_stage

Vlag100 srclag100 0 PWL(0 0 1n 0 1.05n {vdd} {1n+width} {vdd} {1.05n+width} 0 {1n+ts-(-100p)} 0 {1.05n+ts-(-100p)} {vdd} {1n+ts-(-100p)+width} {vdd} {1.05n+ts-(-100p)+width} 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
Rlag100 srclag100 inlag100 300
Xlag100_1 inlag100 nlag100_1 vbn vdd 0 randomizer_stage
Xlag100_2 nlag100_1 nlag100_2 vbn vdd 0 randomizer_stage
Xlag100_3 nlag100_2 nlag100_3 vbn vdd 0 randomizer_stage
Xlag100_4 nlag100_3 nlag100_4 vbn vdd 0 randomizer_stage
Xlag100_5 nlag100_4 nlag100_5 vbn vdd 0 randomizer_stage
Xlag100_6 nlag100_5 nlag100_6 vbn vdd 0 randomizer_stage
Xlag100_7 nlag100_6 nlag100_7 vbn vdd 0 randomizer_stage
Xlag100_8 nlag100_7 nlag100_8 vbn vdd 0 randomizer_stage
Xlag100_9 nlag100_8 nlag100_9 vbn vdd 0 randomizer_stage
Xlag100_10 nlag100_9 nlag100_10 vbn vdd 0 randomizer_stage
Xlag100_11 nlag100_10 nlag100_11 vbn vdd 0 randomizer_stage
Xlag100_12 nlag100_11 nlag100_12 vbn vdd 0 randomizer_stage
Xlag100_13 nlag100_12 nlag100_13 vbn vdd 0 randomizer_stage
Xlag100_14 nlag100_13 nlag100_14 vbn vdd 0 randomizer_stage
Xlag100_15 nlag100_14 nlag100_15 vbn vdd 0 randomizer_stage
Xlag100_16 nlag100_15 nlag100_16 vbn vdd 0 randomizer_stage
Xlag100_17 nlag100_16 nlag100_17 vbn vdd 0 randomizer_stage
Xlag100_18 nlag100_17 nlag100_18 vbn vdd 0 randomizer_stage
Xlag100_19 nlag100_18 nlag100_19 vbn vdd 0 randomizer_stage
Xlag100_20 nlag100_19 nlag100_20 vbn vdd 0 randomizer_stage

.option method=trap
.control
set num_threads=1
tran 2p 9n
 meas tran s2 when v(n0_2)=0.9 rise=1 td=5.9n
 meas tran s18 when v(n0_18)=0.9 rise=1 td=5.9n
 let stage_ps=(s18-s2)/16*1e12
 print stage_ps
 meas tran r1_0 when v(n0_20)=0.9 rise=1 td=1n
 meas tran f1_0 when v(n0_20)=0.9 fall=1 td=1n
 meas tran r2_0 when v(n0_20)=0.9 rise=2 td=1n
 meas tran f2_0 when v(n0_20)=0.9 fall=2 td=1n
 let pulse1_0_ps=(f1_0-r1_0)*1e12
 let gap_0_ps=(r2_0-f1_0)*1e12
 let pulse2_0_ps=(f2_0-r2_0)*1e12
 let pair_0_pass=(r2_0 < 5.5n)
 print pulse1_0_ps gap_0_ps pulse2_0_ps pair_0_pass
 meas tran r1_50 when v(n50_20)=0.9 rise=1 td=1n
 meas tran f1_50 when v(n50_20)=0.9 fall=1 td=1n
 meas tran r2_50 when v(n50_20)=0.9 rise=2 td=1n
 meas tran f2_50 when v(n50_20)=0.9 fall=2 td=1n
 let pulse1_50_ps=(f1_50-r1_50)*1e12
 let gap_50_ps=(r2_50-f1_50)*1e12
 let pulse2_50_ps=(f2_50-r2_50)*1e12
 let pair_50_pass=(r2_50 < 5.5n)
 print pulse1_50_ps gap_50_ps pulse2_50_ps pair_50_pass
 meas tran r1_100 when v(n100_20)=0.9 rise=1 td=1n
 meas tran f1_100 when v(n100_20)=0.9 fall=1 td=1n
 meas tran r2_100 when v(n100_20)=0.9 rise=2 td=1n
 meas tran f2_100 when v(n100_20)=0.9 fall=2 td=1n
 let pulse1_100_ps=(f1_100-r1_100)*1e12
 let gap_100_ps=(r2_100-f1_100)*1e12
 let pulse2_100_ps=(f2_100-r2_100)*1e12
 let pair_100_pass=(r2_100 < 5.5n)
 print pulse1_100_ps gap_100_ps pulse2_100_ps pair_100_pass
 meas tran r1_150 when v(n150_20)=0.9 rise=1 td=1n
 meas tran f1_150 when v(n150_20)=0.9 fall=1 td=1n
 meas tran r2_150 when v(n150_20)=0.9 rise=2 td=1n
 meas tran f2_150 when v(n150_20)=0.9 fall=2 td=1n
 let pulse1_150_ps=(f1_150-r1_150)*1e12
 let gap_150_ps=(r2_150-f1_150)*1e12
 let pulse2_150_ps=(f2_150-r2_150)*1e12
 let pair_150_pass=(r2_150 < 5.5n)
 print pulse1_150_ps gap_150_ps pulse2_150_ps pair_150_pass
 meas tran r1_lag100 when v(nlag100_20)=0.9 rise=1 td=1n
 meas tran f1_lag100 when v(nlag100_20)=0.9 fall=1 td=1n
 meas tran r2_lag100 when v(nlag100_20)=0.9 rise=2 td=1n
 meas tran f2_lag100 when v(nlag100_20)=0.9 fall=2 td=1n
 let pulse1_lag100_ps=(f1_lag100-r1_lag100)*1e12
 let gap_lag100_ps=(r2_lag100-f1_lag100)*1e12
 let pulse2_lag100_ps=(f2_lag100-r2_lag100)*1e12
 let pair_lag100_pass=(r2_lag100 < 5.5n)
 print pulse1_lag100_ps gap_lag100_ps pulse2_lag100_ps pair_lag100_pass
.endc
.end
