* tri-state PFD and arbiter over a sweep of fb-to-ref offsets
.include header.spice
.include stdcells.spice
.include cells.spice
.param period=10n edge=100p cycles=40
.include params.spice

* supplies
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* reference through its own buffer
vref src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rsrc src ref_in 1k
xrefbuf ref_in ref clk_logic vdd 0 reference_buffer

* fb pulses through a copy of the reference path, so that the source offsets land near the pin offsets
.include d_source.spice
rdsrc dsrc fb_in 1k
xfbbuf fb_in fb fb_logic vdd 0 reference_buffer

xdut ref fb up down first vdd_dut 0 pfd

* next stages: logic flops on the outputs
xlogic_up clk_logic up 0 0 vdd vdd logic_up sky130_fd_sc_hd__dfxtp_1
xlogic_down clk_logic down 0 0 vdd vdd logic_down sky130_fd_sc_hd__dfxtp_1
xlogic_first clk_logic first 0 0 vdd vdd logic_first sky130_fd_sc_hd__dfxtp_1

.option method=trap
.tran 1p {(cycles+1.5)*period} 0 50p
.control
set num_threads=1
run
wrdata pfd.txt v(ref) v(fb) v(first) v(up) v(down) i(vdut)
.endc
.end
