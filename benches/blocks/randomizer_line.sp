randomizer line: pulse pair through the line at trim code 32
.include header.spice
.include cells.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* reference and divider, sources inverted ahead of the kit inverters
Vref ref_source 0 PULSE({vdd} 0 1n 100p 100p 4.9n 10n)
Vdiv div_source 0 PULSE({vdd} 0 1n 100p 100p 4.9n 10n)
Xrefdrv ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xdivdrv div_source 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

* codes through kit buffers, tap 0 and randomizer on
Vsel0 sel0_source 0 0
Vsel1 sel1_source 0 0
Vsel2 sel2_source 0 0
Ven en_source 0 {vdd}
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vtrim5 trim5_source 0 {vdd}
Xb0 sel0_source 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xb1 sel1_source 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xb2 sel2_source 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xb3 en_source 0 0 vdd vdd rnd_en sky130_fd_sc_hd__buf_2
Xb4 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb5 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb6 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb7 trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb8 trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb9 trim5_source 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

Xdut ref div sel0 sel1 sel2 rnd_en trim0 trim1 trim2 trim3 trim4 trim5 refr divr bb vdd 0 randomizer

* PFD inputs and sampler load
Xrefload1 refr 0 vdd 0 0 vdd vdd refq1 sky130_fd_sc_hd__dfrtp_1
Xrefload2 vdd refr vdd 0 0 vdd vdd refq2 sky130_fd_sc_hd__dfrtp_1
Cwrefr refr 0 10f
Xdivload1 divr 0 vdd 0 0 vdd vdd divq1 sky130_fd_sc_hd__dfrtp_1
Xdivload2 vdd divr vdd 0 0 vdd vdd divq2 sky130_fd_sc_hd__dfrtp_1
Cwdivr divr 0 10f
Xbbload bb 0 0 vdd vdd bbq sky130_fd_sc_hd__buf_2

.option method=trap
.control
set num_threads=1
tran 5p 22n
meas tran t_ref when v(ref)=0.9 rise=1 td=10n
meas tran t0 when v(xdut.line0)=0.9 rise=1 td=10n
meas tran t20 when v(xdut.line20)=0.9 rise=1 td=10n
meas tran t40 when v(xdut.line40)=0.9 rise=1 td=10n
meas tran t80 when v(xdut.line80)=0.9 rise=1 td=10n
meas tran t160 when v(xdut.line160)=0.9 rise=1 td=10n
meas tran f160 when v(xdut.line160)=0.9 fall=1 td=10n
meas tran t160b when v(xdut.line160)=0.9 rise=2 td=10n
meas tran f160b when v(xdut.line160)=0.9 fall=2 td=10n
meas tran f0 when v(xdut.line0)=0.9 fall=1 td=10n
meas tran t0b when v(xdut.line0)=0.9 rise=2 td=10n
meas tran f0b when v(xdut.line0)=0.9 fall=2 td=10n
meas tran t_refr when v(refr)=0.9 rise=1 td=10n
meas tran t_divr when v(divr)=0.9 rise=1 td=10n
meas tran vbn avg v(xdut.vbn) from=12n to=20n
meas tran idd avg i(Vsupply) from=11n to=21n
.endc
.end
