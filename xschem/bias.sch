v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -360 0 0 {name=p2 lab=vbp_dco}
C {opin.sym} -400 -320 0 0 {name=p3 lab=vbp_dtc}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
T {same W/L as the DCO reference device, 20 uA} -40 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {diode of the core, 20 uA} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {unit of the gm pair, long for matching} 760 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=core_source}
C {lab_pin.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {four units so gm = 1/R} 1160 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R1 model=res_high_po_0p35 L=3.3 mult=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l22 sig_type=std_logic lab=core_source}
C {lab_pin.sym} 1600 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {sets 20 uA at tt} 1560 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l25 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 2000 30 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {holds vbp_dco against the DCO's kicks} 1960 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=startup}
C {lab_pin.sym} -20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} -40 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=startup}
C {lab_pin.sym} 380 260 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {turns start-up off once vbn is up} 360 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l35 sig_type=std_logic lab=vbp_dco}
C {lab_pin.sym} 780 260 0 0 {name=l36 sig_type=std_logic lab=startup}
C {lab_pin.sym} 820 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pulls vbp_dco down until the core runs} 760 320 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 260 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 260 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1240 260 0 0 {name=l40 sig_type=std_logic lab=clk_b}
T {own first inverter} 1160 320 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 260 0 0 {name=l41 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1640 260 0 0 {name=l42 sig_type=std_logic lab=clk_i}
C {sky130_stdcells/nor2_1.sym} 2000 260 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 240 0 0 {name=l43 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1940 280 0 0 {name=l44 sig_type=std_logic lab=phase2_late}
C {lab_pin.sym} 2060 260 0 0 {name=l45 sig_type=std_logic lab=phase1}
T {charge phase} 1960 320 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 0 520 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 500 0 0 {name=l46 sig_type=std_logic lab=clk_i}
C {lab_pin.sym} -60 540 0 0 {name=l47 sig_type=std_logic lab=phase1_late}
C {lab_pin.sym} 60 520 0 0 {name=l48 sig_type=std_logic lab=phase2}
T {discharge phase} -40 580 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 520 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 520 0 0 {name=l49 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 440 520 0 0 {name=l50 sig_type=std_logic lab=phase1_b}
C {sky130_stdcells/inv_1.sym} 800 520 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 520 0 0 {name=l51 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 840 520 0 0 {name=l52 sig_type=std_logic lab=phase1_late}
C {sky130_stdcells/inv_1.sym} 1200 520 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 520 0 0 {name=l53 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 1240 520 0 0 {name=l54 sig_type=std_logic lab=phase2_b}
C {sky130_stdcells/inv_1.sym} 1600 520 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 520 0 0 {name=l55 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 1640 520 0 0 {name=l56 sig_type=std_logic lab=phase2_late}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=C2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=32 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=l57 sig_type=std_logic lab=plate}
C {lab_pin.sym} 2000 550 0 0 {name=l58 sig_type=std_logic lab=vss}
T {Cref, 32 DTC units} 1960 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l59 sig_type=std_logic lab=plate}
C {lab_pin.sym} -20 780 0 0 {name=l60 sig_type=std_logic lab=phase1_b}
C {lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {charges Cref to vdd} -40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l63 sig_type=std_logic lab=plate}
C {lab_pin.sym} 380 780 0 0 {name=l64 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 420 810 0 0 {name=l65 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 420 780 0 0 {name=l66 sig_type=std_logic lab=vss}
T {low Vt, so the dump completes near 0.75 V} 360 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l67 sig_type=std_logic lab=plate}
C {lab_pin.sym} 780 780 0 0 {name=l68 sig_type=std_logic lab=phase2_b}
C {lab_pin.sym} 820 750 0 0 {name=l69 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {speeds the start of the dump} 760 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M10 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l71 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 1180 780 0 0 {name=l72 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 1220 810 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {takes the charge packets} 1160 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 780 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=8 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l75 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 1600 810 0 0 {name=l76 sig_type=std_logic lab=vss}
T {smooths the packets, 1.6 pF} 1560 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 780 0 0 {name=R2 model=res_xhigh_po_0p35 L=9 mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l77 sig_type=std_logic lab=sc_node}
C {lab_pin.sym} 2000 810 0 0 {name=l78 sig_type=std_logic lab=sc_filtered}
C {lab_pin.sym} 1980 780 0 0 {name=l79 sig_type=std_logic lab=vss}
T {50 k filter} 1960 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l80 sig_type=std_logic lab=sc_filtered}
C {lab_pin.sym} 0 1070 0 0 {name=l81 sig_type=std_logic lab=vss}
T {filter cap, 1 pF} -40 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l82 sig_type=std_logic lab=vbp_dtc}
C {lab_pin.sym} 380 1040 0 0 {name=l83 sig_type=std_logic lab=sc_filtered}
C {lab_pin.sym} 420 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=l85 sig_type=std_logic lab=vss}
T {copies the reference current 1:1} 360 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l86 sig_type=std_logic lab=vbp_dtc}
C {lab_pin.sym} 780 1040 0 0 {name=l87 sig_type=std_logic lab=vbp_dtc}
C {lab_pin.sym} 820 1010 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1040 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {one DTC source unit} 760 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1040 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l90 sig_type=std_logic lab=vbp_dtc}
C {lab_pin.sym} 1200 1070 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {holds vbp_dtc against the DTC's switching} 1160 1100 0 0 0.15 0.15 {}
