* Laitro DCO held stopped by enable

.include header.spice
.include cells.spice
.include stdcells.spice
.include spice/dco.spice
.include params.spice
.include bias_ic.spice
.option method=trap

vdco vdco 0 {vdd}
vsupply vdd 0 {vdd}

* bias cell, clocked by the reference through a kit inverter, with the DTC, idle, on its other output
vref_clock ref_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref_clock ref_source ref_in 1k
xref_drive ref_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbias clk vbias vbp_dtc vdd 0 bias
xdtc_load 0 0 0 0 0 0 0 0 0 0 vbp_dtc dtc_idle_out dtc_idle_trip vdd 0 dtc

* slowest band, every fine line on
venable enable 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vft0 ft0 0 {vdd}
vft1 ft1 0 {vdd}
vft2 ft2 0 {vdd}
vft3 ft3 0 {vdd}
vft4 ft4 0 {vdd}
vft5 ft5 0 {vdd}
vft6 ft6 0 {vdd}
vft7 ft7 0 {vdd}
vft8 ft8 0 {vdd}
vft9 ft9 0 {vdd}
vft10 ft10 0 {vdd}
vft11 ft11 0 {vdd}
vft12 ft12 0 {vdd}
vft13 ft13 0 {vdd}
vft14 ft14 0 {vdd}
vft15 ft15 0 {vdd}
vft16 ft16 0 {vdd}
vft17 ft17 0 {vdd}
vft18 ft18 0 {vdd}
vft19 ft19 0 {vdd}
vft20 ft20 0 {vdd}
vft21 ft21 0 {vdd}
vft22 ft22 0 {vdd}
vft23 ft23 0 {vdd}
vft24 ft24 0 {vdd}
vft25 ft25 0 {vdd}
vft26 ft26 0 {vdd}
vft27 ft27 0 {vdd}
vft28 ft28 0 {vdd}
vft29 ft29 0 {vdd}
vft30 ft30 0 {vdd}
vfb0 fb0 0 {vdd}
vfb1 fb1 0 {vdd}
vfb2 fb2 0 {vdd}

xdco vbias enable band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 out vdco 0 dco
cload out 0 30f
xclock out 0 0 vdd vdd clock_in sky130_fd_sc_hd__inv_4
cclock clock_in 0 20f

.control
set num_threads=1
save out vdco#branch
tran 20p 4n 0 20p
wrdata dco_off.txt v(out) i(vdco)
.endc

.end
