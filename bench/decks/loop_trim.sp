Laitro DCO in place for the loop's fine-code trim
* The DCO at the preset band and fine code, fed by the bias cell and loaded by the clock buffer and the divider held
* in reset, as in the closed loop before the divider is released. The bench writes params.spice (tstop, tmax, band,
* fine, enable) and stimulus.spice (the reference and the start state).

.include header.spice
.include cells.spice
.include spice/dco.spice
.include spice/divider.spice
.include params.spice
.option method=trap klu

.param therm={floor(fine/8)} rest={fine-8*floor(fine/8)}

* supply
vdda vdda 0 {vdd}

* reference through a 50 ohm source, into the reference buffer and the bias cell; the bench writes vref
rref ref_source ref_in 50
xref ref_in ref clk_logic vdda 0 reference_buffer
xbias ref vbp_dco vbp_dtc vdda 0 bias
* the DTC, idle, on vbp_dtc
xdtc_load 0 0 0 0 0 0 0 0 0 0 vbp_dtc dtc_idle_out dtc_idle_trip vdda 0 dtc

* preset codes
* the DCO starts when it would in the loop deck
venable dco_enable 0 pwl(0 0 {enable} 0 {enable+40p} {vdd})
vreset divider_reset 0 {vdd}
vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16)-2*floor(band/32))}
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
vmodulus0 modulus0 0 0
vmodulus1 modulus1 0 {vdd}
vmodulus2 modulus2 0 0

* oscillator with its loads in the loop
xdco vbp_dco dco_enable band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 dco_out vdda 0 dco
xbuf dco_out clk_out vdda 0 clock_buffer
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1 mult=1
xdiv dco_out modulus0 modulus1 modulus2 divider_reset div_out vdda 0 divider

.include stimulus.spice

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
run
wrdata loop_trim.txt v(dco_out) v(xdco.vgate) v(xdco.xoutput.vbias_filtered) v(vbp_dco)
.endc

.end
