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

* next stage: the DTC's start input gate and its own loads behind 10 fF of wire. The whole dtc cell
* doubles the run time and adds nothing that out can see.
xstart out 0 0 vdd vdd start_b sky130_fd_sc_hd__inv_1
xstart_delay start_b 0 0 vdd vdd start_d1 sky130_fd_sc_hd__inv_1
xstart_begin start_b start_late 0 0 vdd vdd begin sky130_fd_sc_hd__nor2_2
vstart_late start_late 0 0
cwire_load out 0 10f

.option method=trap klu
* Start from zero node voltages: reset sets every state, and the operating point would cost more than the run.
.tran {period/200} {stop} 0 {period/50} uic
.control
set num_threads=1
run
wrdata divider.txt v(clk) v(out) v(reset) v(modulus0) v(modulus1) v(modulus2) v(xdut.xretime.early) v(xdut.xretime.clk_b) v(xdut.xretime.late_b) i(vdut)
.endc
.end
