* DTC gain for the loop preset: codes 0 and 128 in turn, with its bias cell
.include header.spice
.include cells.spice
.include params.spice
.include stimulus.spice
.option method=trap reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* reference and logic clocks through kit inverters
vref_clk ref_src 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
xref_drive ref_src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
vlogic_clk logic_src 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
xlogic_drive logic_src vss vss vdd vdd clear sky130_fd_sc_hd__inv_2

* retimed divider edge, 8.5 ns after each reference edge
vstart start_src 0 pulse({vdd} 0 8.5n 100p 100p 3n 10n)
rstart start_src start_in 1k
xstart_drive start_in vss vss vdd vdd start sky130_fd_sc_hd__inv_1

* code 128 in odd periods after settling, 0 in even ones
vcode code 0 pulse(0 {vdd} {settle + 16n} 100p 100p {10n - 100p} 20n)

xbias clk vbp_dco vbp_dtc vdd vss bias
xdtc start vss vss vss vss vss vss vss code clear vbp_dtc out trip vdd vss dtc

* next stages
* the DCO's input: its gate-line driver with the whole line, drains near vtop, as in the DCO's bias run
xoutput vdd vbp_dco ring_a ring_b vgate vdump foot dco_stopped vdd vss dco_output
xheaders vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=75
xsources vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=255
vtop vtop 0 1.1
vring_a ring_a 0 0
vring_b ring_b 0 {vdd}
rfoot foot 0 1k
cstopped dco_stopped 0 30f
xout_load out vss vss vdd vdd out_next sky130_fd_sc_hd__inv_4
xtrip_load trip vss vss vdd vdd trip_next sky130_fd_sc_hd__inv_1

.tran 10p {settle + periods * 10n + 5n} 0 {max_step}

.control
set num_threads=1
run
wrdata loop_dtc.txt v(start) v(out) v(vbp_dco) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered)
+ v(xoutput.vbias_filtered) v(vgate)
.endc
.end
