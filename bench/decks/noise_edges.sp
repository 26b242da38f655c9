* Laitro edge noise: device noise of the DTC ramp, its sense inverter, the reference buffer and the detector's
* input stages, each held at its crossing

.include header.spice
.include cells.spice
.include stdcells.spice
.include params.spice
.param half={vdd/2}
.csparam half={half}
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
vhold_switch xdtc.switch_off 0 {switch_level}
vhold_filter xbias.sc_filtered 0 {filter_level}
hsense_ramp sense_ramp 0 vhold_ramp 1

* reference buffer, first inverter, with the DTC's clear input on its output
vin_first in_first 0 dc {half} ac 1
xref_first in_first ref_first logic_first vdd vss reference_buffer
xclear_first logic_first vss vss vdd vdd clear_first sky130_fd_sc_hd__inv_1

* reference buffer, second inverter, with the detector, the bias cell's clock input and the PFD's on its output
vin_second in_second 0 0
xref_second in_second ref_second logic_second vdd vss reference_buffer
vhold_second xref_second.clk_logic 0 dc {half} ac 1
vd_second d_second 0 0
xpd_second ref_second d_second early_second vdd vss bbpd
xbias_second ref_second vss vss vdd vdd bias_clock_second sky130_fd_sc_hd__inv_1
xpfd_second ref_second vss vss vdd vdd pfd_clock_second sky130_fd_sc_hd__inv_1

* detector, clock inverter, second clock inverter and data inverter
vin_clock in_clock 0 dc {half} ac 1
vd_clock d_clock 0 0
xpd_clock in_clock d_clock early_clock vdd vss bbpd
vin_delay in_delay 0 0
vd_delay d_delay 0 0
xpd_delay in_delay d_delay early_delay vdd vss bbpd
vhold_delay xpd_delay.clkb 0 dc {half} ac 1
vin_data in_data 0 0
vd_data d_data 0 dc {half} ac 1
xpd_data in_data d_data early_data vdd vss bbpd

.control
set num_threads=1
set filetype=ascii

* ramp current and its noise
op
let ramp_current = i(vhold_ramp)
print ramp_current
destroy all
noise v(sense_ramp) vhold_ramp dec 1 1e3 1e7 1
setplot noise1
write noise_ramp.raw
destroy all

* each inverter at the input level that puts its output at half the supply
dc vhold_ramp 0.2 1.6 0.001
meas dc level_sense when v(xdtc.sensed_b)=$&half
alter vhold_ramp dc = $&level_sense
dc vin_first 0.2 1.6 0.001
meas dc level_first when v(logic_first)=$&half
alter vin_first dc = $&level_first
dc vhold_second 0.2 1.6 0.001
meas dc level_second when v(ref_second)=$&half
alter vhold_second dc = $&level_second
dc vin_clock 0.2 1.6 0.001
meas dc level_clock when v(xpd_clock.clkb)=$&half
alter vin_clock dc = $&level_clock
dc vhold_delay 0.2 1.6 0.001
meas dc level_delay when v(xpd_delay.clkd)=$&half
alter vhold_delay dc = $&level_delay
dc vd_data 0.2 1.6 0.001
meas dc level_data when v(xpd_data.db)=$&half
alter vd_data dc = $&level_data

noise v(xdtc.sensed_b) vhold_ramp dec 10 1e3 1e11 1
setplot noise1
write noise_sense.raw
destroy all
noise v(logic_first) vin_first dec 10 1e3 1e11 1
setplot noise1
write noise_first.raw
destroy all
noise v(ref_second) vhold_second dec 10 1e3 1e11 1
setplot noise1
write noise_second.raw
destroy all
noise v(xpd_clock.clkb) vin_clock dec 10 1e3 1e11 1
setplot noise1
write noise_clock.raw
destroy all
noise v(xpd_delay.clkd) vhold_delay dec 10 1e3 1e11 1
setplot noise1
write noise_delay.raw
destroy all
noise v(xpd_data.db) vd_data dec 10 1e3 1e11 1
setplot noise1
write noise_data.raw
.endc

.end
