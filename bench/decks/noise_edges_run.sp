* Laitro edge noise: bias points and slopes of the reference buffer, DTC and detector in lock timing

.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.csparam stop={stop}
.csparam tmax={tmax}
.option method=trap reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference through its buffer, as in the analog top
vref ref_source 0 pulse(0 {vdd} 0 40p 40p 4.96n 10n)
rref ref_source ref_in 1k
xref ref_in ref clk_logic vdd vss reference_buffer
xbias ref vbp_dco vbp_dtc vdd vss bias
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the bias cell starts where the settling run left it
.include bias_start.spice

* retimed divider edge 8.5 ns after each reference edge; code 128 in odd periods after settling, 0 in even ones
vstart start_source 0 pulse({vdd} 0 8.5n 100p 100p 3n 10n)
rstart start_source start_in 1k
xstart_drive start_in vss vss vdd vdd start sky130_fd_sc_hd__inv_1
vcode code 0 pulse(0 {vdd} {settle + 16n} 100p 100p {10n - 100p} 20n)
xdtc start vss vss vss vss vss vss vss code clk_logic vbp_dtc dtc_out trip vdd vss dtc

* detector and next stages
xbbpd ref dtc_out early vdd vss bbpd
xlogic clk_logic early vss vss vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1
xtrip_load trip vss vss vdd vdd trip_next sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save ref_in ref clk_logic start dtc_out xdtc.ramp xdtc.sensed_b xdtc.idle xbbpd.clkb xbbpd.clkd xbias.sc_filtered vbp_dtc
tran 10p $&stop 0 $&tmax
wrdata noise_edges.txt v(ref_in) v(ref) v(clk_logic) v(start) v(dtc_out) v(xdtc.ramp) v(xdtc.sensed_b) v(xdtc.idle) v(xbbpd.clkb) v(xbbpd.clkd) v(xbias.sc_filtered) v(vbp_dtc)
.endc

.end
