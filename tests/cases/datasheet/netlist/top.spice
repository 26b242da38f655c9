* fixture top level
.subckt laitro_analog a b
xref a b reference_buffer
xbias a bias
xdco a dco
xbuf a clock_buffer
xdiv a divider
xdtc a dtc
xbbpd a bbpd
xpfd a pfd
.ends

.subckt reference_buffer a b
x1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2
.ends

.subckt bias a
XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=10 mult=1 m=1
.ends

.subckt dco a
xstage a dco_stage m=3
cwire a 0 12f m=1
.ends

.subckt dco_stage a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

.subckt dtc a
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=4 m=4
.ends

.subckt clock_buffer a
XM1 a a 0 0 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends

.subckt divider a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends

.subckt bbpd a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends

.subckt pfd a
XM1 a a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
