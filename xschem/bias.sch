v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbp_dco}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbp_dtc}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
T {non-overlapping phases} -40 -80 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=clk_b}
T {own first inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=clk_b}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=clk_i}
C {sky130_stdcells/nor2_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 -20 0 0 {name=l5 lab=clk_b}
C {lab_pin.sym} 740 20 0 0 {name=l6 lab=phase2_late}
C {lab_pin.sym} 860 0 0 0 {name=l7 lab=phase1}
T {charge phase} 840 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -20 0 0 {name=l8 lab=clk_i}
C {lab_pin.sym} 1140 20 0 0 {name=l9 lab=phase1_late}
C {lab_pin.sym} 1260 0 0 0 {name=l10 lab=phase2}
T {discharge phase} 1240 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 0 0 0 {name=l11 lab=phase1}
C {lab_pin.sym} 1640 0 0 0 {name=l12 lab=phase1_b}
C {sky130_stdcells/inv_1.sym} 0 260 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 260 0 0 {name=l13 lab=phase1_b}
C {lab_pin.sym} 40 260 0 0 {name=l14 lab=phase1_late}
C {sky130_stdcells/inv_1.sym} 400 260 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 260 0 0 {name=l15 lab=phase2}
C {lab_pin.sym} 440 260 0 0 {name=l16 lab=phase2_b}
C {sky130_stdcells/inv_1.sym} 800 260 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 260 0 0 {name=l17 lab=phase2_b}
C {lab_pin.sym} 840 260 0 0 {name=l18 lab=phase2_late}
T {DTC reference: 36 of the DTC's own 1.2 um units, about 18 uA at tt} -40 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=36 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l19 lab=plate}
C {lab_pin.sym} 0 550 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 520 0 0 {name=l22 lab=phase1_b}
C {lab_pin.sym} 420 550 0 0 {name=l23 lab=plate}
C {lab_pin.sym} 420 520 0 0 {name=l24 lab=vdd}
T {3 um, charges Cref fully to vdd at ss and -40 C} 440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 520 0 0 {name=M9 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l25 lab=plate}
C {lab_pin.sym} 780 520 0 0 {name=l26 lab=phase2}
C {lab_pin.sym} 820 550 0 0 {name=l27 lab=sc_node}
C {lab_pin.sym} 820 520 0 0 {name=l28 lab=vss}
T {6 um low Vt: the 2 um switch left 90 mV undumped at ss and -40 C} 840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l29 lab=sc_node}
C {lab_pin.sym} 1180 520 0 0 {name=l30 lab=phase2_b}
C {lab_pin.sym} 1220 550 0 0 {name=l31 lab=plate}
C {lab_pin.sym} 1220 520 0 0 {name=l32 lab=vdd}
T {speeds the start of the dump} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 520 0 0 {name=M10 W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l33 lab=sc_node}
C {lab_pin.sym} 1580 520 0 0 {name=l34 lab=sc_node}
C {lab_pin.sym} 1620 550 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l36 lab=vss}
T {low Vt diode, 16/4 for matching with M11} 1640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=sc_node}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=vss}
T {smooths the packets, 3.2 pF} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 780 0 0 {name=R2 model=res_xhigh_po_0p35 L=9 mult=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l39 lab=sc_node}
C {lab_pin.sym} 400 810 0 0 {name=l40 lab=sc_filtered}
C {lab_pin.sym} 380 780 0 0 {name=l41 lab=vss}
T {50 k filter} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 780 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l42 lab=sc_filtered}
C {lab_pin.sym} 800 810 0 0 {name=l43 lab=vss}
T {filter cap, 1 pF} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=M11 W=16 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l44 lab=vbp_dtc}
C {lab_pin.sym} 1180 780 0 0 {name=l45 lab=sc_filtered}
C {lab_pin.sym} 1220 810 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l47 lab=vss}
T {copies M10 1:1, 4 um long to hold its current against a drain near 0.35 V at ss and -40 C} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=M12 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1580 780 0 0 {name=l49 lab=vbp_dtc}
C {lab_pin.sym} 1620 810 0 0 {name=l50 lab=mirror_drain}
C {lab_pin.sym} 1620 780 0 0 {name=l51 lab=vdd}
T {one DTC source unit} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=M27 W=0.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l86 lab=mirror_drain}
C {lab_pin.sym} 1980 780 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 810 0 0 {name=l88 lab=vbp_dtc}
C {lab_pin.sym} 2020 780 0 0 {name=l89 lab=vdd}
T {a 57th of the DTC's cascode, so M12 sees the drain voltage of the DTC's units} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l52 lab=vbp_dtc}
C {lab_pin.sym} 0 1070 0 0 {name=l53 lab=vdd}
T {holds vbp_dtc against the DTC switching} 40 1080 0 0 0.2 0.2 {}
T {DCO reference: one large MIM plate, about 22 uA at tt} -40 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C6 model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l54 lab=plate_dco}
C {lab_pin.sym} 0 1330 0 0 {name=l55 lab=vss}
T {one large plate: about half the cap-corner swing of the band units} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l57 lab=phase1_b}
C {lab_pin.sym} 420 1330 0 0 {name=l58 lab=plate_dco}
C {lab_pin.sym} 420 1300 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1300 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l60 lab=plate_dco}
C {lab_pin.sym} 780 1300 0 0 {name=l61 lab=phase2}
C {lab_pin.sym} 820 1330 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 820 1300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 1180 1300 0 0 {name=l65 lab=phase2_b}
C {lab_pin.sym} 1220 1330 0 0 {name=l66 lab=plate_dco}
C {lab_pin.sym} 1220 1300 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1300 0 0 {name=M17 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1580 1300 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1620 1330 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l71 lab=vss}
T {low Vt diode: vdd minus its 0.6 V moves less with process and temperature} 1640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1560 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 0 1590 0 0 {name=l73 lab=vss}
T {smooths the packets, 3.2 pF} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1560 0 0 {name=M18 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l74 lab=vbp_dco}
C {lab_pin.sym} 380 1560 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 420 1590 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 420 1560 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1560 0 0 {name=M19 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 780 1560 0 0 {name=l79 lab=vbp_dco}
C {lab_pin.sym} 820 1590 0 0 {name=l80 lab=vbp_dco}
C {lab_pin.sym} 820 1560 0 0 {name=l81 lab=vdd}
T {same geometry as the DCO input devices, 4/2 for a quarter of the flicker of 2/1} 840 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=M26 W=20 L=10 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l83 lab=vbp_dco}
C {lab_pin.sym} 1220 1590 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1220 1560 0 0 {name=l85 lab=vdd}
T {gate capacitor, about 3.4 pF: with the diode a 5 MHz pole on the reference ripple} 1240 1600 0 0 0.2 0.2 {}
