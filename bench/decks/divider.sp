* divider count, retiming margin, reset release and power
.include header.spice
.include stdcells.spice
.include cells.spice
.include spice/divider.spice
.param period=1n edge=60p stop=100n
.include params.spice

* supplies: the divider alone on vdd_dut
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* DCO stand-in: a pulse through a kit inverter
vclk src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
xdrive src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* modulus bits and reset, written by the bench
.include stimulus.spice

xdut clk modulus0 modulus1 modulus2 reset out vdd_dut 0 divider

* next stage: the DTC behind the analog top's wire estimate on div_out. Its current source is off, so its ramp
* stays idle, since out sees only its start stage.
xdtc_load out 0 0 0 0 0 0 0 0 0 vdd dtc_idle_out dtc_idle_trip vdd 0 dtc
cwire_load out 0 15f

.option method=trap klu
* Start from zero node voltages: reset sets every state, and the operating point would cost more than the run.
.tran {period/200} {stop} 0 {period/50} uic
.control
set num_threads=1
run
wrdata divider.txt v(clk) v(out) v(reset) v(modulus0) v(modulus1) v(modulus2) v(xdut.xretime.early) v(xdut.xretime.clk_b) v(xdut.xretime.late_b) i(vdut)
.endc
.end
