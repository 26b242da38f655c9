Laitro closed loop on transistors with the logic in d_cosim
* The bench writes params.spice (tstop, tmax, dco_delay) and stimulus.spice (reference, reset, preset sources and the
* logic clock's extra edges).

.include header.spice
.include cells.spice
.include spice/dco.spice
.include spice/divider.spice
.include spice/laitro_analog.spice
.include stdcells.spice
.include params.spice
.include stimulus.spice
.option method=trap klu

* supply
vdda vdda 0 {vdd}

* reference through a 50 ohm source
rref ref_source ref_in 50

* analog top
xana ref_in clk_logic early first up down band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 modulus0 modulus1 modulus2 divider_reset dco_enable
+ clk_out vdda 0 laitro_analog

* the logic's clock-tree root on clk_logic, with about 1 pF of tree behind it, on the logic's own supply
vdig vdig 0 {vdd}
xclock_root clk_logic 0 0 vdig vdig clock_tree sky130_fd_sc_hd__clkbuf_16
ctree clock_tree 0 1p

* clock tree load, about 0.5 pF
xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 mf=1 m=1 mult=1

* logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
.model control d_cosim(simulation="./laitro_cosim.so" delay=500p)

aread [clk_logic rst_n early first up down preset_band0 preset_band1 preset_band2 preset_band3 preset_band4 preset_fine0
+ preset_fine1 preset_fine2 preset_fine3 preset_fine4 preset_fine5 preset_fine6 preset_fine7 preset_k0 preset_k1 preset_k2 preset_k3 preset_k4
+ preset_k5 preset_k6 preset_k7 preset_k8 preset_k9 preset_k10 preset_k11]
+ [d_clk_reference d_rst_n d_early d_first d_up d_down d_preset_band0 d_preset_band1 d_preset_band2 d_preset_band3 d_preset_band4 d_preset_fine0
+ d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5 d_preset_fine6 d_preset_fine7 d_preset_k0 d_preset_k1 d_preset_k2 d_preset_k3 d_preset_k4
+ d_preset_k5 d_preset_k6 d_preset_k7 d_preset_k8 d_preset_k9 d_preset_k10 d_preset_k11] to_logic

* The logic counts its preset cycles on extra clock edges from the bench, and takes the divider's release on one more
* of them, so that the reference stays regular and the run need not wait 16 reference cycles. Each bench pulse adds
* exactly one rising edge whichever the clock's level. Only the logic's own clock gets them, never the DTC's.
aburst [burst] [d_burst] to_logic
.model clock_merge d_xor(rise_delay=1p fall_delay=1p input_load=1e-15)
aclock [d_clk_reference d_burst] d_clk_logic clock_merge

* The first node of each vector is its most significant bit
acontrol [d_preset_k11 d_preset_k10 d_preset_k9 d_preset_k8 d_preset_k7 d_preset_k6 d_preset_k5 d_preset_k4 d_preset_k3 d_preset_k2 d_preset_k1 d_preset_k0
+ d_preset_fine7 d_preset_fine6 d_preset_fine5 d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0 d_preset_band4 d_preset_band3 d_preset_band2 d_preset_band1
+ d_preset_band0 d_down d_up d_first d_early d_rst_n d_clk_logic]
+ [d_cal_fail d_lock d_dco_enable_logic d_divider_reset d_modulus2 d_modulus1 d_modulus0 d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3
+ d_dtc2 d_dtc1 d_dtc0 d_fb2 d_fb1 d_fb0 d_ft30 d_ft29 d_ft28 d_ft27 d_ft26 d_ft25
+ d_ft24 d_ft23 d_ft22 d_ft21 d_ft20 d_ft19 d_ft18 d_ft17 d_ft16 d_ft15 d_ft14 d_ft13
+ d_ft12 d_ft11 d_ft10 d_ft9 d_ft8 d_ft7 d_ft6 d_ft5 d_ft4 d_ft3 d_ft2 d_ft1
+ d_ft0 d_band4 d_band3 d_band2 d_band1 d_band0] control

* The DCO starts dco_delay after the logic enables it, which sets its phase against the reference the way the
* moment of enable at power-up would
.model dco_start d_buffer(rise_delay={dco_delay} fall_delay={dco_delay} input_load=1e-15)
astart d_dco_enable_logic d_dco_enable dco_start

adrive [d_band0 d_band1 d_band2 d_band3 d_band4 d_ft0 d_ft1 d_ft2 d_ft3 d_ft4 d_ft5 d_ft6
+ d_ft7 d_ft8 d_ft9 d_ft10 d_ft11 d_ft12 d_ft13 d_ft14 d_ft15 d_ft16 d_ft17 d_ft18
+ d_ft19 d_ft20 d_ft21 d_ft22 d_ft23 d_ft24 d_ft25 d_ft26 d_ft27 d_ft28 d_ft29 d_ft30
+ d_fb0 d_fb1 d_fb2 d_dtc0 d_dtc1 d_dtc2 d_dtc3 d_dtc4 d_dtc5 d_dtc6 d_dtc7 d_modulus0
+ d_modulus1 d_modulus2 d_divider_reset d_dco_enable d_lock d_cal_fail]
+ [band0 band1 band2 band3 band4 ft0 ft1 ft2 ft3 ft4 ft5 ft6
+ ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18
+ ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 modulus0
+ modulus1 modulus2 divider_reset dco_enable lock cal_fail] to_analog

* lock flags, read by the bench only
rlock lock 0 1meg
rcal cal_fail 0 1meg

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
run
wrdata loop.txt v(ref_in) v(xana.ref) v(xana.dtc_out) v(xana.dco_out) v(divider_reset) v(lock) i(vdda) v(clk_out)
+ v(xana.div_out) v(early) v(modulus0) v(modulus1) v(modulus2) v(fb0) v(fb1) v(fb2)
+ v(ft0) v(ft1) v(ft2) v(ft3) v(ft4) v(ft5) v(ft6) v(ft7) v(ft8) v(ft9) v(ft10) v(ft11) v(ft12) v(ft13) v(ft14) v(ft15) v(ft16) v(ft17) v(ft18) v(ft19) v(ft20) v(ft21) v(ft22) v(ft23) v(ft24) v(ft25) v(ft26) v(ft27) v(ft28) v(ft29) v(ft30)
+ v(clk_logic) v(xana.xdiv.hold)
quit
.endc

.end
