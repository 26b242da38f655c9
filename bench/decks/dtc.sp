* DTC code sweep with its bias cell
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* supplies
vdtc_supply vdd_dtc 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vaux_supply vdd 0 {vdd}
vss vss 0 0

* reference clock and logic clock through kit inverters
vref_clk ref_src 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
xref_drive ref_src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
vlogic_clk logic_src 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
xlogic_drive logic_src vss vss vdd vdd clear sky130_fd_sc_hd__inv_2

* retimed divider edge, 8.5 ns after each reference edge from first_start on, and one DCO period wide
vstart start_src 0 pulse({vdd} 0 {first_start} 100p 100p 1n 10n)
rstart start_src start_in 1k
xstart_drive start_in vss vss vdd vdd start sky130_fd_sc_hd__inv_1

* codes, 6 ns after each reference edge
.include codes.spice

* step guard and bias start
.include guard.spice
.include bias_start.spice

xbias clk vbp_dco vbp_dtc vdd_bias vss bias
xdtc start code0 code1 code2 code3 code4 code5 code6 code7 clear vbp_dtc out trip vdd_dtc vss dtc

* next stages: the DCO reference device, the detector input and the PFD input
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_load out vss vss vdd vdd out_next sky130_fd_sc_hd__inv_4
xtrip_load trip vss vss vdd vdd trip_next sky130_fd_sc_hd__inv_1

.save v(start) v(out) v(vbp_dtc) v(xdtc.idle) v(xdtc.sensed_b) i(vdtc_supply) i(vbias_supply)
.save v(vbp_dco) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
.tran 10p {stop} 0 {max_step}

.control
set num_threads=1
run
rusage accept rejected traniter trantime tranloadtime tranfactortime transolvetime
wrdata dtc.txt v(start) v(out) v(vbp_dtc) v(xdtc.idle) v(xdtc.sensed_b) i(vdtc_supply) i(vbias_supply)
wrdata dtc_bias.txt v(vbp_dco) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
.endc
.end
