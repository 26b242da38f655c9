Laitro settling run: fitted DCO and divider in d_cosim, the detectors, DTC and bias on transistors
* The bench writes params.spice (tstop, tmax, latency, dco_shift), stimulus.spice (reference, reset, presets and
* the logic clock's extra edges) and dco_fit.spice (the DCO's band table at this corner as a d_osc model).

.include header.spice
.include cells.spice
.include params.spice
.include stimulus.spice
.include dco_fit.spice
.include stdcells.spice
.option method=trap klu

* supply
vdda vdda 0 {vdd}

* reference through a 50 ohm source
rref ref_source ref_in 50

* transistor blocks, wired as in laitro_analog
xref ref_in ref clk_logic vdda 0 reference_buffer
xbias ref vbp_dco vbp_dtc vdda 0 bias
xdtc div_out dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 clk_logic vbp_dtc dtc_out trip vdda 0 dtc
xbbpd ref dtc_out early vdda 0 bbpd
xpfd ref trip up down first vdda 0 pfd

* wire estimates of the analog top, and the logic's clock-tree root on its own supply
cwire_clk_logic clk_logic 0 30f
cwire_vbp_dco vbp_dco 0 38f
cwire_vbp_dtc vbp_dtc 0 38f
cwire_div_out div_out 0 15f
cwire_dtc_out dtc_out 0 9f
cwire_trip trip 0 9f
vdig vdig 0 {vdd}
xclock_root clk_logic 0 0 vdig vdig clock_tree sky130_fd_sc_hd__clkbuf_16
ctree clock_tree 0 1p

* the DCO's input: its gate-line driver with the whole line, drains near vtop, as in the DCO's bias run
xoutput vdda vbp_dco ring_a ring_b vgate vdump foot dco_stopped vdda 0 dco_output
xheaders vtop vgate vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=75
xsources vtop vgate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=255
vtop vtop 0 1.1
vring_a ring_a 0 0
vring_b ring_b 0 {vdd}
rfoot foot 0 1k
cstopped dco_stopped 0 30f

* logic with the fitted DCO and divider
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
* the divider latency rides on every logic output, which the logic edge has 5 ns to spare for
.model control d_cosim(simulation="./laitro_settling.so" delay={latency - 25p})

aread [clk_logic rst_n early first up down preset_band0 preset_band1 preset_band2 preset_band3 preset_band4 preset_fine0
+ preset_fine1 preset_fine2 preset_fine3 preset_fine4 preset_fine5 preset_fine6 preset_fine7 preset_k0 preset_k1 preset_k2 preset_k3 preset_k4
+ preset_k5 preset_k6 preset_k7 preset_k8 preset_k9 preset_k10 preset_k11]
+ [d_clk_reference d_rst_n d_early d_first d_up d_down d_preset_band0 d_preset_band1 d_preset_band2 d_preset_band3 d_preset_band4 d_preset_fine0
+ d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5 d_preset_fine6 d_preset_fine7 d_preset_k0 d_preset_k1 d_preset_k2 d_preset_k3 d_preset_k4
+ d_preset_k5 d_preset_k6 d_preset_k7 d_preset_k8 d_preset_k9 d_preset_k10 d_preset_k11] to_logic

* The logic counts its preset cycles on extra clock edges from the bench and takes the divider's release on one more,
* as in the transistor runs. Only the logic's own clock gets them, never the DTC's.
aburst [burst] [d_burst] to_logic
.model clock_merge d_xor(rise_delay=1p fall_delay=1p input_load=1e-15)
aclock [d_clk_reference d_burst] d_clk_logic clock_merge

* The first node of each vector is its most significant bit
acontrol [d_dco d_preset_k11 d_preset_k10 d_preset_k9 d_preset_k8 d_preset_k7 d_preset_k6 d_preset_k5 d_preset_k4 d_preset_k3 d_preset_k2 d_preset_k1 d_preset_k0
+ d_preset_fine7 d_preset_fine6 d_preset_fine5 d_preset_fine4 d_preset_fine3 d_preset_fine2 d_preset_fine1 d_preset_fine0 d_preset_band4 d_preset_band3 d_preset_band2 d_preset_band1
+ d_preset_band0 d_down d_up d_first d_early d_rst_n d_clk_logic]
+ [d_divider_reset d_modulus2 d_modulus1 d_modulus0 d_band4 d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_cal_fail d_lock d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2
+ d_dtc1 d_dtc0 d_div_out] control

adrive [d_div_out d_dtc0 d_dtc1 d_dtc2 d_dtc3 d_dtc4 d_dtc5 d_dtc6 d_dtc7 d_lock d_cal_fail d_fine0
+ d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_band0 d_band1 d_band2 d_band3 d_band4
+ d_modulus0 d_modulus1 d_modulus2 d_divider_reset]
+ [div_out dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 lock cal_fail fine0
+ fine1 fine2 fine3 fine4 fine5 fine6 fine7 band0 band1 band2 band3 band4
+ modulus0 modulus1 modulus2 divider_reset] to_analog

* fitted DCO: its code band*256 + fine as a voltage sets the frequency
bcode code 0 v = (256*v(band0) + 512*v(band1) + 1024*v(band2) + 2048*v(band3) + 4096*v(band4)
+ + 1*v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7)) / {vdd}
adco code d_dco_free dco_fitted

* The bench sets the DCO's phase with a delay on its output, because d_osc's own initial phase does not carry
* through the logic's change of code at reset
.model dco_shift d_buffer(rise_delay={dco_shift} fall_delay={dco_shift} input_load=1e-15)
ashift d_dco_free d_dco dco_shift

* the fitted DCO's edges, for the bench alone
aview [d_dco] [dco_view] to_analog
rload_view dco_view 0 1meg

* recorded logic outputs
rload_lock lock 0 1meg
rload_cal_fail cal_fail 0 1meg
rload_fine0 fine0 0 1meg
rload_fine1 fine1 0 1meg
rload_fine2 fine2 0 1meg
rload_fine3 fine3 0 1meg
rload_fine4 fine4 0 1meg
rload_fine5 fine5 0 1meg
rload_fine6 fine6 0 1meg
rload_fine7 fine7 0 1meg
rload_band0 band0 0 1meg
rload_band1 band1 0 1meg
rload_band2 band2 0 1meg
rload_band3 band3 0 1meg
rload_band4 band4 0 1meg
rload_modulus0 modulus0 0 1meg
rload_modulus1 modulus1 0 1meg
rload_modulus2 modulus2 0 1meg
rload_divider_reset divider_reset 0 1meg

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
run
wrdata settling.txt v(ref_in) v(ref) v(dtc_out) v(div_out) v(lock) i(vdda) v(divider_reset) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7)
+ v(dco_view)
.endc

.end
