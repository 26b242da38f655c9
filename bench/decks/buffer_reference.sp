* reference buffer with its loads, delay and power
.include header.spice
.include stdcells.spice
.include cells.spice
.param period=10n edge=100p cycles=6
.include params.spice

* supplies
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* reference: 100 ps edges behind 1 kohm
vref src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rsrc src ref_in 1k

xdut ref_in ref clk_logic vdd_dut 0 reference_buffer

* loads on ref
xbbpd ref bbpd_d bbpd_early vdd 0 bbpd
vbbpd_d bbpd_d 0 0
xpfd ref pfd_fb pfd_up pfd_down pfd_first vdd 0 pfd
vpfd_fb pfd_fb 0 0
* kit stand-in for the bias cell's clock input
xbias_clock ref 0 0 vdd vdd bias_clock_b sky130_fd_sc_hd__inv_2

* loads on clk_logic: logic clock-tree root and the DTC clear input
xlogic_clock clk_logic 0 0 vdd vdd logic_clock sky130_fd_sc_hd__clkbuf_4
xdtc_clear clk_logic 0 0 vdd vdd dtc_clear_b sky130_fd_sc_hd__inv_1

.option method=trap
.tran {edge/20} {cycles*period} 0 {edge/2}
.control
set num_threads=1
run
wrdata reference.txt v(ref_in) v(ref) v(clk_logic) i(vdut)
.endc
.end
