* Laitro DCO start from enable and a 38-LSB fine step

.include header.spice
.include cells.spice
.include stdcells.spice
.include spice/dco.spice
.include params.spice
.include bias_ic.spice
.include codes.spice
.option method=trap
.csparam tstop={tstop}
.csparam tmax={tmax}

vdco vdco 0 {vdd}
vsupply vdd 0 {vdd}

* bias cell, clocked by the reference through a kit inverter, with the DTC, idle, on its other output
vref_clock ref_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref_clock ref_source ref_in 1k
xref_drive ref_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbias clk vbias vbp_dtc vdd 0 bias
xdtc_load 0 0 0 0 0 0 0 0 0 0 vbp_dtc dtc_idle_out dtc_idle_trip vdd 0 dtc

venable enable 0 pwl(0 0 {start} 0 {start+100p} {vdd})

xdco vbias enable band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 out vdco 0 dco
cload out 0 30f
xclock out 0 0 vdd vdd clock_in sky130_fd_sc_hd__inv_4
cclock clock_in 0 20f

.control
set num_threads=1
save out
tran $&tmax $&tstop 0 $&tmax
wrdata dco_dynamics.txt v(out)
.endc

.end
