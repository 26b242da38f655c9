* Laitro DCO band sweep at one fine code

.include header.spice
.include cells.spice
.include stdcells.spice
.include spice/dco.spice
.include params.spice
.include bias_ic.spice
.include codes.spice
.option method=trap

.param therm={floor(fine/8)} rest={fine-8*floor(fine/8)}
.csparam tstop={start+count*dwell}
.csparam tmax={tmax}

* supplies, the DCO alone on vdco so that its power can be read
vdco vdco 0 {vdd}
vsupply vdd 0 {vdd}

* bias cell, clocked by the reference through a kit inverter, with the DTC, idle, on its other output
vref_clock ref_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref_clock ref_source ref_in 1k
xref_drive ref_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbias clk vbias vbp_dtc vdd 0 bias
xdtc_load 0 0 0 0 0 0 0 0 0 0 vbp_dtc dtc_idle_out dtc_idle_trip vdd 0 dtc

venable enable 0 {vdd}

* fine code, held for the whole run
vft0 ft0 0 {vdd*min(max(therm-0,0),1)}
vft1 ft1 0 {vdd*min(max(therm-1,0),1)}
vft2 ft2 0 {vdd*min(max(therm-2,0),1)}
vft3 ft3 0 {vdd*min(max(therm-3,0),1)}
vft4 ft4 0 {vdd*min(max(therm-4,0),1)}
vft5 ft5 0 {vdd*min(max(therm-5,0),1)}
vft6 ft6 0 {vdd*min(max(therm-6,0),1)}
vft7 ft7 0 {vdd*min(max(therm-7,0),1)}
vft8 ft8 0 {vdd*min(max(therm-8,0),1)}
vft9 ft9 0 {vdd*min(max(therm-9,0),1)}
vft10 ft10 0 {vdd*min(max(therm-10,0),1)}
vft11 ft11 0 {vdd*min(max(therm-11,0),1)}
vft12 ft12 0 {vdd*min(max(therm-12,0),1)}
vft13 ft13 0 {vdd*min(max(therm-13,0),1)}
vft14 ft14 0 {vdd*min(max(therm-14,0),1)}
vft15 ft15 0 {vdd*min(max(therm-15,0),1)}
vft16 ft16 0 {vdd*min(max(therm-16,0),1)}
vft17 ft17 0 {vdd*min(max(therm-17,0),1)}
vft18 ft18 0 {vdd*min(max(therm-18,0),1)}
vft19 ft19 0 {vdd*min(max(therm-19,0),1)}
vft20 ft20 0 {vdd*min(max(therm-20,0),1)}
vft21 ft21 0 {vdd*min(max(therm-21,0),1)}
vft22 ft22 0 {vdd*min(max(therm-22,0),1)}
vft23 ft23 0 {vdd*min(max(therm-23,0),1)}
vft24 ft24 0 {vdd*min(max(therm-24,0),1)}
vft25 ft25 0 {vdd*min(max(therm-25,0),1)}
vft26 ft26 0 {vdd*min(max(therm-26,0),1)}
vft27 ft27 0 {vdd*min(max(therm-27,0),1)}
vft28 ft28 0 {vdd*min(max(therm-28,0),1)}
vft29 ft29 0 {vdd*min(max(therm-29,0),1)}
vft30 ft30 0 {vdd*min(max(therm-30,0),1)}
vfb0 fb0 0 {vdd*(floor(rest/1)-2*floor(rest/2))}
vfb1 fb1 0 {vdd*(floor(rest/2)-2*floor(rest/4))}
vfb2 fb2 0 {vdd*(floor(rest/4)-2*floor(rest/8))}

* oscillator, then the first divider cell with its wiring and the clock buffer's first stage
xdco vbias enable band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 out vdco 0 dco
cload out 0 30f
xclock out 0 0 vdd vdd clock_in sky130_fd_sc_hd__inv_4
cclock clock_in 0 20f

* kick the ring off its metastable point
.ic v(xdco.a1)=0 v(xdco.b1)={vdd}

.control
set num_threads=1
save out vdco#branch
tran $&tmax $&tstop 0 $&tmax
wrdata dco_sweep.txt v(out) i(vdco)
.endc

.end
