* Laitro bias cell settled under the DCO's input and gate line, for the DCO decks' start values

.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.include point.spice
.option method=trap
.csparam tstop={stop}

vsupply vdd 0 {supply}

* bias cell, clocked by the reference through a kit inverter, with the DTC, idle, on its other output
vref_clock ref_source 0 pulse(0 {supply} 0 100p 100p 4.9n 10n)
rref_clock ref_source ref_in 1k
xref_drive ref_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbias clk vbias vbp_dtc vdd 0 bias
xdtc_load 0 0 0 0 0 0 0 0 0 0 vbp_dtc dtc_idle_out dtc_idle_trip vdd 0 dtc

* the DCO's gate-line driver with the whole line: 75 header devices and 255 fine sources, drains near vtop
xoutput vdd vbias ring_a ring_b vgate vdump foot out vdd 0 dco_output
xheaders vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=75
xsources vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=255
vtop vtop 0 {vtop}
vring_a ring_a 0 0
vring_b ring_b 0 {supply}
rfoot foot 0 1k
cout out 0 30f

.control
set num_threads=1
tran 1n $&tstop 0 1n
wrdata dco_bias.txt v(vbias) v(vbp_dtc) v(xbias.vbn) v(xbias.sc_node) v(xbias.sc_filtered) v(xoutput.vbias_filtered) v(vgate)
.endc

.end
