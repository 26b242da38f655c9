* clock buffer into 0.5 pF, duty cycle and power
.include header.spice
.include stdcells.spice
.include cells.spice
.param period=1n edge=50p cycles=12
.include params.spice

* supplies
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* DCO-like drive: two kit inverters behind 1 kohm
vclk src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rsrc src src_r 1k
xpre src_r 0 0 vdd vdd src_b sky130_fd_sc_hd__inv_2
xdrive src_b 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
cwire_in in 0 8f

xdut in out vdd_dut 0 clock_buffer

* clock-tree load: cap_mim_m3_1 of 15.8 um square, about 0.5 pF
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1 mult=1

.option method=trap
.tran {period/200} {cycles*period} 0 {period/100}
.control
set num_threads=1
run
wrdata clock.txt v(in) v(out) i(vdut)
.endc
.end
