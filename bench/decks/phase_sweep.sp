* DTC and bang-bang detector swept across the reference edge
.include header.spice
.include stdcells.spice
.include cells.spice
.param period=10n edge=100p stop=100n max_step=50p
.include params.spice
.option method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through 50 ohm into its buffer
vref ref_src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rref ref_src ref_in 50
xrefbuf ref_in ref clk_logic vdd vss reference_buffer

* retimed divider edges, one a period, placed by the bench
.include start_source.spice
rstart start_src start_in 1k
xstart_drive start_in vss vss vdd vdd start sky130_fd_sc_hd__inv_1

* code 128
vcode_high code_high 0 {vdd}

xbias ref vbp_dco vbp_dtc vdd vss bias
xdtc start vss vss vss vss vss vss vss code_high clk_logic vbp_dtc dtc_out trip vdd vss dtc
xbbpd ref dtc_out early vdd vss bbpd

* the analog top's wire estimates on the DTC's outputs and its bias line
cwire_dtc_out dtc_out vss 9f
cwire_trip trip vss 9f
cwire_vbp_dtc vbp_dtc vss 38f

* next stages
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_fb trip vdd vdd vss vss vdd vdd pfd_down sky130_fd_sc_hd__dfrtp_1
xearly_load early vss vss vdd vdd early_next sky130_fd_sc_hd__inv_1

* bias start values, empty for the settling run
.include bias_ic.spice

.save v(ref) v(dtc_out) v(early) v(vbp_dco) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
.tran 10p {stop} 0 {max_step}

.control
set num_threads=1
run
wrdata phase_sweep.txt v(ref) v(dtc_out) v(early) v(vbp_dco) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
.endc
.end
