v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri-state PFD with edge-order arbiter} -600 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p_ref lab=ref}
C {ipin.sym} -600 -370 0 0 {name=p_fb lab=fb}
C {opin.sym} -600 -340 0 0 {name=p_up lab=up}
C {opin.sym} -600 -310 0 0 {name=p_down lab=down}
C {opin.sym} -600 -280 0 0 {name=p_first lab=first}
C {iopin.sym} -600 -250 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p_vss lab=vss}
T {PFD flops} -200 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -220 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 -180 0 0 {name=l3 lab=reset_b}
C {lab_pin.sym} 90 -220 0 1 {name=l4 lab=up_q}
T {kit flop, same as down} -40 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -20 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -90 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l7 lab=reset_b}
C {lab_pin.sym} 90 -20 0 1 {name=l8 lab=down_q}
T {kit flop, same as up} -40 40 0 0 0.2 0.2 {}
T {reset path} 300 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 400 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -220 0 0 {name=l9 lab=up_q}
C {lab_pin.sym} 340 -180 0 0 {name=l10 lab=down_q}
C {lab_pin.sym} 460 -200 0 1 {name=l11 lab=both}
T {both flops set} 360 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 600 -200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -200 0 0 {name=l12 lab=both}
C {lab_pin.sym} 640 -200 0 1 {name=l13 lab=both_late}
T {about 150 ps of reset delay with the AND, so no dead zone} 560 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 -200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -200 0 0 {name=l14 lab=both_late}
C {lab_pin.sym} 840 -200 0 1 {name=l15 lab=reset_b}
T {active-low reset} 760 -160 0 0 0.2 0.2 {}
T {edge-order arbiter} 300 60 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 400 150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 130 0 0 {name=l16 lab=up_q}
C {lab_pin.sym} 340 170 0 0 {name=l17 lab=grant_down_b}
C {lab_pin.sym} 460 150 0 1 {name=l18 lab=grant_up_b}
T {mutual exclusion, the earlier flop wins} 360 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 280 0 0 {name=l19 lab=down_q}
C {lab_pin.sym} 340 320 0 0 {name=l20 lab=grant_up_b}
C {lab_pin.sym} 460 300 0 1 {name=l21 lab=grant_down_b}
T {mutual exclusion, the earlier flop wins} 360 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 150 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 130 0 0 {name=l22 lab=grant_down_b}
C {lab_pin.sym} 640 170 0 0 {name=l23 lab=first_b}
C {lab_pin.sym} 760 150 0 1 {name=l24 lab=first_q}
T {holds the grant through the reset} 660 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 700 300 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 280 0 0 {name=l25 lab=grant_up_b}
C {lab_pin.sym} 640 320 0 0 {name=l26 lab=first_q}
C {lab_pin.sym} 760 300 0 1 {name=l27 lab=first_b}
T {holds the grant through the reset} 660 340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1000 -200 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -200 0 0 {name=l28 lab=up_q}
C {lab_pin.sym} 1040 -200 0 1 {name=l29 lab=up}
T {isolates the flop from the logic wire} 960 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1000 0 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 0 0 0 {name=l30 lab=down_q}
C {lab_pin.sym} 1040 0 0 1 {name=l31 lab=down}
T {isolates the flop from the logic wire} 960 40 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1000 150 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 150 0 0 {name=l32 lab=first_q}
C {lab_pin.sym} 1040 150 0 1 {name=l33 lab=first}
T {isolates the latch from the logic wire} 960 190 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=cwire_up value=5f}
C {lab_pin.sym} 1200 -30 0 0 {name=l34 lab=up}
C {lab_pin.sym} 1200 30 0 0 {name=l35 lab=vss}
T {about 30 um of met1 to the logic} 1220 -10 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=cwire_down value=5f}
C {lab_pin.sym} 1300 -30 0 0 {name=l36 lab=down}
C {lab_pin.sym} 1300 30 0 0 {name=l37 lab=vss}
T {about 30 um of met1 to the logic} 1320 -10 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=cwire_first value=5f}
C {lab_pin.sym} 1400 -30 0 0 {name=l38 lab=first}
C {lab_pin.sym} 1400 30 0 0 {name=l39 lab=vss}
T {about 30 um of met1 to the logic} 1420 -10 0 0 0.2 0.2 {}
