* bias start-up from a supply ramp
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* supplies
vbias_supply vdd_bias 0 pwl(0 0 {ramp} {vdd})
vload_supply vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

* reference clock through a kit inverter
vref_clk ref_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref_clk ref_src ref_in 1k
xdrive ref_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

xbias clk vbp_dco vbp_dtc vdd_bias vss bias

* DCO reference device, drain held at mid-supply
xdco_ref dco_drain vbp_dco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdco_drain dco_drain 0 {vdd/2}

* the DCO's gate-line driver with the whole line: 75 header devices and 255 fine sources, drains near vtop
xoutput vdd vbp_dco ring_a ring_b vgate vdump foot out vdd vss dco_output
xheaders vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=75
xsources vtop vgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2.7 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=255
vtop vtop 0 1.1
vring_a ring_a 0 0
rring_b ring_b vdd 1k
rfoot foot 0 1k
cout out 0 30f

* the DTC's source as the vbp_dtc load: its units, their cascode and its hold capacitor, ramp at its mean voltage
xdtc_source dtc_source vbp_dtc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={dtc_units}
xdtc_cascode dtc_drain vss dtc_source vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdtc_hold vbp_dtc vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=15 m=15
vdtc_drain dtc_drain 0 0.5

.tran 100p {stop} 0 100p

.control
set num_threads=1
run
wrdata bias.txt v(vdd_bias) v(vbp_dco) v(vbp_dtc) i(vbias_supply) i(vdco_drain) i(vdtc_drain) v(vgate) i(vtop)
.endc
.end
