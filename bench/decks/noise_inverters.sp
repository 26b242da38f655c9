* Laitro edge noise: device noise of the reference buffer's and the detector's input stages, each held at its crossing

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

* reference buffer, first inverter, with the DTC's clear input on its output
vin_first in_first 0 dc {half} ac 1
xref_first in_first ref_first logic_first vdd vss reference_buffer
xclear_first logic_first vss vss vdd vdd clear_first sky130_fd_sc_hd__inv_1

* reference buffer, second inverter, with the detector, the bias cell's clock input and the PFD's on its output
vin_second in_second 0 0
xref_second in_second ref_second logic_second vdd vss reference_buffer
vhold_second logic_second 0 dc {half} ac 1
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

* each inverter at the input level that puts its output at half the supply
dc vin_first 0.5 1.3 0.05
meas dc level_first when v(logic_first)=$&half
alter vin_first dc = $&level_first
dc vhold_second 0.5 1.3 0.05
meas dc level_second when v(ref_second)=$&half
alter vhold_second dc = $&level_second
dc vin_clock 0.5 1.3 0.05
meas dc level_clock when v(xpd_clock.clkb)=$&half
alter vin_clock dc = $&level_clock
dc vhold_delay 0.5 1.3 0.05
meas dc level_delay when v(xpd_delay.clkd)=$&half
alter vhold_delay dc = $&level_delay
dc vd_data 0.5 1.3 0.05
meas dc level_data when v(xpd_data.db)=$&half
alter vd_data dc = $&level_data
destroy all

noise v(logic_first) vin_first dec 5 1e3 1e11
setplot noise1
write noise_first.raw
destroy all
noise v(ref_second) vhold_second dec 5 1e3 1e11
setplot noise1
write noise_second.raw
destroy all
noise v(xpd_clock.clkb) vin_clock dec 5 1e3 1e11
setplot noise1
write noise_clock.raw
destroy all
noise v(xpd_delay.clkd) vhold_delay dec 5 1e3 1e11
setplot noise1
write noise_delay.raw
destroy all
noise v(xpd_data.db) vd_data dec 5 1e3 1e11
setplot noise1
write noise_data.raw
.endc

.end
