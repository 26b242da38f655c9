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

* retimed divider edge, 8.5 ns after each reference edge, also while the bias settles
vstart start_src 0 pulse({vdd} 0 8.5n 100p 100p 3n 10n)
rstart start_src start_in 1k
xstart_drive start_in vss vss vdd vdd start sky130_fd_sc_hd__inv_1

* code counts up by one each period, 6 ns after the reference edge
vcode0 code0 0 pulse(0 {vdd} {settle + 16n} 100p 100p {10n - 100p} 20n)
vcode1 code1 0 pulse(0 {vdd} {settle + 26n} 100p 100p {20n - 100p} 40n)
vcode2 code2 0 pulse(0 {vdd} {settle + 46n} 100p 100p {40n - 100p} 80n)
vcode3 code3 0 pulse(0 {vdd} {settle + 86n} 100p 100p {80n - 100p} 160n)
vcode4 code4 0 pulse(0 {vdd} {settle + 166n} 100p 100p {160n - 100p} 320n)
vcode5 code5 0 pulse(0 {vdd} {settle + 326n} 100p 100p {320n - 100p} 640n)
vcode6 code6 0 pulse(0 {vdd} {settle + 646n} 100p 100p {640n - 100p} 1280n)
vcode7 code7 0 pulse(0 {vdd} {settle + 1286n} 100p 100p {1280n - 100p} 2560n)

xbias clk vbp_dco vbp_dtc vdd_bias vss bias
xdtc start code0 code1 code2 code3 code4 code5 code6 code7 clear vbp_dtc out trip vdd_dtc vss dtc

* next stages: the DCO reference device, the detector input and the PFD input
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_load out vss vss vdd vdd out_next sky130_fd_sc_hd__inv_4
xtrip_load trip vss vss vdd vdd trip_next sky130_fd_sc_hd__inv_1

.save v(start) v(out) v(trip) v(clear) i(vdtc_supply) i(vbias_supply)
.tran 10p {settle + codes * 10n + 5n} 0 {max_step}

.control
set num_threads=1
run
wrdata dtc.txt v(start) v(out) v(trip) v(clear) i(vdtc_supply) i(vbias_supply)
.endc
.end
