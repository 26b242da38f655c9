* Laitro DCO device noise at the bias points of one cycle, ring nodes and supply node held

.include header.spice
.include cells.spice
.include stdcells.spice
.include spice/dco.spice
.include params.spice
.option method=trap

* supplies, the DCO alone on vdco
vdco vdco 0 {vdd}
vsupply vdd 0 {vdd}

* bias cell, clocked by the reference through a kit inverter, with the DTC source on its other output
vref_clock ref_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref_clock ref_source ref_in 1k
xref_drive ref_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbias clk vbias vbp_dtc vdd 0 bias
xdtc_source dtc_drain vbp_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdtc_drain dtc_drain 0 0.5

* band and fine code of the channel
.param therm={floor(fine/8)} rest={fine-8*floor(fine/8)}
venable enable 0 {vdd}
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

* oscillator, loaded by the first divider cell's wiring and the clock buffer's first stage
xdco vbias enable band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30 fb0 fb1 fb2 out vdco 0 dco
cload out 0 30f
xclock out 0 0 vdd vdd clock_in sky130_fd_sc_hd__inv_4
cclock clock_in 0 20f

* The bias cell's switched-capacitor nodes are held where they settled, since the clock stands still here.
* vbn is held through a large inductor, at DC only, because with the clock running the reference is a current
* source and the noise of its diode xm17 reaches vbn as that of the copy xm18 reaches vbp_dco.
lhold_vbn xbias.vbn vbn_hold 1e9
vhold_vbn vbn_hold 0 {vbn_level}
vhold_filter xbias.sc_filtered 0 {filter_level}

* The kit models the body of a poly resistor as a behavioural resistor, which ngspice treats as noiseless. The
* thermal noise of the gate-line driver's filter resistor xr1 is put back by a resistor of its value, probed on a
* copy of it, whose noise current is driven across xr1.
xr1_copy r1_probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={r1_length} mult=1 m=1
ir1_probe 0 r1_probe 1u
rr1_body r1_body 0 50k
vr1_body r1_body 0 0
fr1_body xdco.xoutput.vbias_filtered vbias vr1_body 1

* The ring's nodes are held at one instant of the cycle, so each noise current flows into a holding source
vhold_a1 xdco.a1 0 0
vhold_b1 xdco.b1 0 0
vhold_a2 xdco.a2 0 0
vhold_b2 xdco.b2 0 0
vhold_a3 xdco.a3 0 0
vhold_b3 xdco.b3 0 0
vhold_top xdco.vtop 0 0
hsense_a1 sense_a1 0 vhold_a1 1
hsense_b1 sense_b1 0 vhold_b1 1
hsense_a2 sense_a2 0 vhold_a2 1
hsense_b2 sense_b2 0 vhold_b2 1
hsense_a3 sense_a3 0 vhold_a3 1
hsense_b3 sense_b3 0 vhold_b3 1
hsense_top sense_top 0 vhold_top 1
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* one noise analysis a held node and instant, written by the bench
.include points.spice

.end
