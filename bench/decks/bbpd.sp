* bang-bang phase detector over a sweep of d-to-clk offsets
.include header.spice
.include stdcells.spice
.include cells.spice
.param period=10n edge=100p cycles=32
.include params.spice

* supplies
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* reference through its own buffer
vref src 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
rsrc src ref_in 1k
xrefbuf ref_in clk clk_logic vdd 0 reference_buffer

* d through a copy of the reference path, so that the source offsets land near the pin offsets
.include d_source.spice
rdsrc dsrc d_in 1k
xdbuf d_in d d_logic vdd 0 reference_buffer

xdut clk d early vdd_dut 0 bbpd

* next stage: a logic flop on early
xlogic clk_logic early 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1

.option method=trap
.tran 1p {(cycles+1.5)*period} 0 20p
.control
set num_threads=1
run
wrdata bbpd.txt v(clk) v(d) v(early) i(vdut)
.endc
.end
