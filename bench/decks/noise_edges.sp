* Laitro edge noise: device noise of the DTC's ramp current and sense inverter, held at mid-ramp and at the trip

.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.csparam sense_level={sense_level}
.option method=trap

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* DTC at mid-ramp with its bias cell; the switched-capacitor node is held where it settled
vclock clock 0 0
xbias clock vbp_dco vbp_dtc vdd vss bias
xdco_ref vss vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vstart start 0 {start_level}
vclear clear 0 {clear_level}
xdtc start vss vss vss vss vss vss vss vss clear vbp_dtc dtc_out trip vdd vss dtc
xout_load dtc_out vss vss vdd vdd out_next sky130_fd_sc_hd__inv_4
xtrip_load trip vss vss vdd vdd trip_next sky130_fd_sc_hd__inv_1
vhold_ramp xdtc.ramp 0 dc {ramp_level} ac 1
vhold_idle xdtc.idle 0 {idle_level}
vhold_filter xbias.sc_filtered 0 {filter_level}
hsense_ramp sense_ramp 0 vhold_ramp 1

.control
set num_threads=1
set filetype=ascii

* ramp current and its noise
op
let ramp_current = i(vhold_ramp)
print ramp_current
destroy all
noise v(sense_ramp) vhold_ramp dec 1 1e3 1e9
setplot noise1
write noise_ramp.raw
destroy all

* sense inverter with the ramp where the transient saw it trip
alter vhold_ramp dc = $&sense_level
noise v(xdtc.sensed_b) vhold_ramp dec 5 1e3 1e11
setplot noise1
write noise_sense.raw
.endc

.end
