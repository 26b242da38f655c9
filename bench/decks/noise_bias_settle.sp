* Laitro edge noise: the bias cell settling under its reference clock, to start the edge run

.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.csparam stop={stop}
.csparam tmax={tmax}
.option method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through its buffer, as in the analog top
vref ref_source 0 pulse(0 {vdd} 0 40p 40p 4.96n 10n)
rref ref_source ref_in 1k
xref ref_in ref clk_logic vdd vss reference_buffer
xbias ref vbp_dco vbp_dtc vdd vss bias

* the DTC's source devices and the DCO's reference device as loads
xdtc_source dtc_drain vbp_dtc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=140
vdtc_drain dtc_drain 0 0.5
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save vbp_dco vbp_dtc xbias.vbn xbias.sc_node xbias.sc_filtered
tran 100p $&stop 0 $&tmax
wrdata noise_bias.txt v(vbp_dco) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
.endc

.end
