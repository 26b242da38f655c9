v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=start}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=code0}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=code1}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code3}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code4}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code5}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=code6}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=code7}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=clear}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vbias}
C {opin.sym} -400 40 0 0 {name=p12 lab=out}
C {opin.sym} -400 80 0 0 {name=p13 lab=trip}
C {iopin.sym} -400 120 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p15 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l16 sig_type=std_logic lab=start}
C {lab_pin.sym} 40 0 0 0 {name=l17 sig_type=std_logic lab=start_b}
T {own first inverter} -40 60 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 0 0 0 {name=l18 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 440 0 0 0 {name=l19 sig_type=std_logic lab=start_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 0 0 0 {name=l20 sig_type=std_logic lab=start_d1}
C {lab_pin.sym} 840 0 0 0 {name=l21 sig_type=std_logic lab=start_late}
T {start pulse of about 0.6 ns, so the heavy latch always sets} 760 60 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_2.sym} 1200 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 -20 0 0 {name=l22 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 1140 20 0 0 {name=l23 sig_type=std_logic lab=start_late}
C {lab_pin.sym} 1260 0 0 0 {name=l24 sig_type=std_logic lab=begin}
T {high for five gate delays} 1160 60 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_4.sym} 1600 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -20 0 0 {name=l25 sig_type=std_logic lab=begin}
C {lab_pin.sym} 1540 20 0 0 {name=l26 sig_type=std_logic lab=run}
C {lab_pin.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=idle}
T {drives the reset and the plate gates} 1560 60 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 2000 0 0 0 {name=x70 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 0 0 0 {name=l28 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2040 0 0 0 {name=l29 sig_type=std_logic lab=idle_b}
C {sky130_stdcells/inv_4.sym} 0 260 0 0 {name=x71 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 260 0 0 {name=l30 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 40 260 0 0 {name=l31 sig_type=std_logic lab=switch_off}
T {drives the 60 um source switch} -40 320 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 400 260 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 240 0 0 {name=l32 sig_type=std_logic lab=stop}
C {lab_pin.sym} 340 280 0 0 {name=l33 sig_type=std_logic lab=idle}
C {lab_pin.sym} 460 260 0 0 {name=l34 sig_type=std_logic lab=run}
C {sky130_stdcells/inv_1.sym} 800 260 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 260 0 0 {name=l35 sig_type=std_logic lab=code0}
C {lab_pin.sym} 840 260 0 0 {name=l36 sig_type=std_logic lab=code_b0}
T {own first inverter} 760 320 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1200 260 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 240 0 0 {name=l37 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 280 0 0 {name=l38 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 1260 260 0 0 {name=l39 sig_type=std_logic lab=select0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M10 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l40 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1580 260 0 0 {name=l41 sig_type=std_logic lab=select0}
C {lab_pin.sym} 1620 290 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l43 sig_type=std_logic lab=vss}
T {predriver} 1560 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l44 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1980 260 0 0 {name=l45 sig_type=std_logic lab=select0}
C {lab_pin.sym} 2020 230 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M30 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l48 sig_type=std_logic lab=plate0}
C {lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l51 sig_type=std_logic lab=vss}
T {plate driver for 1 units, settles before the earliest trip} -40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l52 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 380 520 0 0 {name=l53 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 420 490 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 520 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 520 0 0 {name=l56 sig_type=std_logic lab=code1}
C {lab_pin.sym} 840 520 0 0 {name=l57 sig_type=std_logic lab=code_b1}
T {own first inverter} 760 580 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1200 520 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 500 0 0 {name=l58 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 540 0 0 {name=l59 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 1260 520 0 0 {name=l60 sig_type=std_logic lab=select1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M11 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l61 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 1580 520 0 0 {name=l62 sig_type=std_logic lab=select1}
C {lab_pin.sym} 1620 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l64 sig_type=std_logic lab=vss}
T {predriver} 1560 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 520 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l65 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 1980 520 0 0 {name=l66 sig_type=std_logic lab=select1}
C {lab_pin.sym} 2020 490 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 520 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M31 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 sig_type=std_logic lab=plate1}
C {lab_pin.sym} -20 780 0 0 {name=l70 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 20 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {plate driver for 2 units, settles before the earliest trip} -40 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l73 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 380 780 0 0 {name=l74 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 420 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 780 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 780 0 0 {name=l77 sig_type=std_logic lab=code2}
C {lab_pin.sym} 840 780 0 0 {name=l78 sig_type=std_logic lab=code_b2}
T {own first inverter} 760 840 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1200 780 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 760 0 0 {name=l79 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 800 0 0 {name=l80 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 1260 780 0 0 {name=l81 sig_type=std_logic lab=select2}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M12 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l82 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1580 780 0 0 {name=l83 sig_type=std_logic lab=select2}
C {lab_pin.sym} 1620 810 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l85 sig_type=std_logic lab=vss}
T {predriver} 1560 840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l86 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1980 780 0 0 {name=l87 sig_type=std_logic lab=select2}
C {lab_pin.sym} 2020 750 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 780 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M32 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l90 sig_type=std_logic lab=plate2}
C {lab_pin.sym} -20 1040 0 0 {name=l91 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 20 1070 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l93 sig_type=std_logic lab=vss}
T {plate driver for 4 units, settles before the earliest trip} -40 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l94 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 380 1040 0 0 {name=l95 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 420 1010 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1040 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 1040 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1040 0 0 {name=l98 sig_type=std_logic lab=code3}
C {lab_pin.sym} 840 1040 0 0 {name=l99 sig_type=std_logic lab=code_b3}
T {own first inverter} 760 1100 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1200 1040 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 1020 0 0 {name=l100 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 1060 0 0 {name=l101 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 1260 1040 0 0 {name=l102 sig_type=std_logic lab=select3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=M13 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l103 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 1580 1040 0 0 {name=l104 sig_type=std_logic lab=select3}
C {lab_pin.sym} 1620 1070 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l106 sig_type=std_logic lab=vss}
T {predriver} 1560 1100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l107 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 1980 1040 0 0 {name=l108 sig_type=std_logic lab=select3}
C {lab_pin.sym} 2020 1010 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1040 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M33 W=0.65 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l111 sig_type=std_logic lab=plate3}
C {lab_pin.sym} -20 1300 0 0 {name=l112 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 20 1330 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l114 sig_type=std_logic lab=vss}
T {plate driver for 8 units, settles before the earliest trip} -40 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=M43 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l115 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 380 1300 0 0 {name=l116 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 420 1270 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1300 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 1300 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1300 0 0 {name=l119 sig_type=std_logic lab=code4}
C {lab_pin.sym} 840 1300 0 0 {name=l120 sig_type=std_logic lab=code_b4}
T {own first inverter} 760 1360 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 1200 1300 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 1280 0 0 {name=l121 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 1320 0 0 {name=l122 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 1260 1300 0 0 {name=l123 sig_type=std_logic lab=select4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M14 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l124 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 1580 1300 0 0 {name=l125 sig_type=std_logic lab=select4}
C {lab_pin.sym} 1620 1330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {predriver} 1560 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l128 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 1980 1300 0 0 {name=l129 sig_type=std_logic lab=select4}
C {lab_pin.sym} 2020 1270 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M34 W=0.65 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l132 sig_type=std_logic lab=plate4}
C {lab_pin.sym} -20 1560 0 0 {name=l133 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 20 1590 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l135 sig_type=std_logic lab=vss}
T {plate driver for 16 units, settles before the earliest trip} -40 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=M44 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l136 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 380 1560 0 0 {name=l137 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 420 1530 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1560 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 1560 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1560 0 0 {name=l140 sig_type=std_logic lab=code5}
C {lab_pin.sym} 840 1560 0 0 {name=l141 sig_type=std_logic lab=code_b5}
T {own first inverter} 760 1620 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_2.sym} 1200 1560 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 1540 0 0 {name=l142 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 1580 0 0 {name=l143 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} 1260 1560 0 0 {name=l144 sig_type=std_logic lab=select5}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=M15 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l145 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 1580 1560 0 0 {name=l146 sig_type=std_logic lab=select5}
C {lab_pin.sym} 1620 1590 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l148 sig_type=std_logic lab=vss}
T {predriver} 1560 1620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1560 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l149 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 1980 1560 0 0 {name=l150 sig_type=std_logic lab=select5}
C {lab_pin.sym} 2020 1530 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1560 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M35 W=0.65 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l153 sig_type=std_logic lab=plate5}
C {lab_pin.sym} -20 1820 0 0 {name=l154 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 20 1850 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l156 sig_type=std_logic lab=vss}
T {plate driver for 32 units, settles before the earliest trip} -40 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1820 0 0 {name=M45 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l157 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 380 1820 0 0 {name=l158 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 420 1790 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1820 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 1820 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1820 0 0 {name=l161 sig_type=std_logic lab=code6}
C {lab_pin.sym} 840 1820 0 0 {name=l162 sig_type=std_logic lab=code_b6}
T {own first inverter} 760 1880 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_4.sym} 1200 1820 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 1800 0 0 {name=l163 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 1840 0 0 {name=l164 sig_type=std_logic lab=code_b6}
C {lab_pin.sym} 1260 1820 0 0 {name=l165 sig_type=std_logic lab=select6}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1820 0 0 {name=M16 W=0.65 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l166 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 1580 1820 0 0 {name=l167 sig_type=std_logic lab=select6}
C {lab_pin.sym} 1620 1850 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1820 0 0 {name=l169 sig_type=std_logic lab=vss}
T {predriver} 1560 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1820 0 0 {name=M26 W=1 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l170 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 1980 1820 0 0 {name=l171 sig_type=std_logic lab=select6}
C {lab_pin.sym} 2020 1790 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1820 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=M36 W=0.65 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l174 sig_type=std_logic lab=plate6}
C {lab_pin.sym} -20 2080 0 0 {name=l175 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 20 2110 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l177 sig_type=std_logic lab=vss}
T {plate driver for 64 units, settles before the earliest trip} -40 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=M46 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2110 0 0 {name=l178 sig_type=std_logic lab=plate6}
C {lab_pin.sym} 380 2080 0 0 {name=l179 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 420 2050 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2080 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 2080 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 2080 0 0 {name=l182 sig_type=std_logic lab=code7}
C {lab_pin.sym} 840 2080 0 0 {name=l183 sig_type=std_logic lab=code_b7}
T {own first inverter} 760 2140 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_4.sym} 1200 2080 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 2060 0 0 {name=l184 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1140 2100 0 0 {name=l185 sig_type=std_logic lab=code_b7}
C {lab_pin.sym} 1260 2080 0 0 {name=l186 sig_type=std_logic lab=select7}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2080 0 0 {name=M17 W=0.65 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l187 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 1580 2080 0 0 {name=l188 sig_type=std_logic lab=select7}
C {lab_pin.sym} 1620 2110 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2080 0 0 {name=l190 sig_type=std_logic lab=vss}
T {predriver} 1560 2140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2080 0 0 {name=M27 W=1 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l191 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 1980 2080 0 0 {name=l192 sig_type=std_logic lab=select7}
C {lab_pin.sym} 2020 2050 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2080 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=M37 W=0.65 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l195 sig_type=std_logic lab=plate7}
C {lab_pin.sym} -20 2340 0 0 {name=l196 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 20 2370 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l198 sig_type=std_logic lab=vss}
T {plate driver for 128 units, settles before the earliest trip} -40 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=M47 W=1 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l199 sig_type=std_logic lab=plate7}
C {lab_pin.sym} 380 2340 0 0 {name=l200 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 420 2310 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2340 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2340 0 0 {name=C0 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 2310 0 0 {name=l203 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 2370 0 0 {name=l204 sig_type=std_logic lab=plate0}
T {unit of the binary bank} 760 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2340 0 0 {name=C1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 0 {name=l205 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1200 2370 0 0 {name=l206 sig_type=std_logic lab=plate1}
T {2 units} 1160 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2340 0 0 {name=C2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1600 2310 0 0 {name=l207 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1600 2370 0 0 {name=l208 sig_type=std_logic lab=plate2}
T {4 units} 1560 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2340 0 0 {name=C3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 2000 2310 0 0 {name=l209 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2000 2370 0 0 {name=l210 sig_type=std_logic lab=plate3}
T {8 units} 1960 2400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=C4 model=cap_mim_m3_1 W=1.5 L=1.5 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l211 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 2630 0 0 {name=l212 sig_type=std_logic lab=plate4}
T {16 units} -40 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2600 0 0 {name=C5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=32 spiceprefix=X}
C {lab_pin.sym} 400 2570 0 0 {name=l213 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 400 2630 0 0 {name=l214 sig_type=std_logic lab=plate5}
T {32 units} 360 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2600 0 0 {name=C6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=64 spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l215 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 2630 0 0 {name=l216 sig_type=std_logic lab=plate6}
T {64 units} 760 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2600 0 0 {name=C7 model=cap_mim_m3_1 W=1.5 L=1.5 MF=128 spiceprefix=X}
C {lab_pin.sym} 1200 2570 0 0 {name=l217 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1200 2630 0 0 {name=l218 sig_type=std_logic lab=plate7}
T {128 units} 1160 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2600 0 0 {name=C8 model=cap_mim_m3_1 W=1.5 L=1.5 MF=110 spiceprefix=X}
C {lab_pin.sym} 1600 2570 0 0 {name=l219 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1600 2630 0 0 {name=l220 sig_type=std_logic lab=vss}
T {keeps the full-code ramp start below threshold} 1560 2660 0 0 0.15 0.15 {}
C {capa.sym} 2000 2600 0 0 {name=cwire_ramp m=1 value=30f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 2000 2570 0 0 {name=l221 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2000 2630 0 0 {name=l222 sig_type=std_logic lab=vss}
T {ramp wire across the array, 30 fF} 1960 2660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M1 W=60 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l223 sig_type=std_logic lab=source_top}
C {lab_pin.sym} -20 2860 0 0 {name=l224 sig_type=std_logic lab=switch_off}
C {lab_pin.sym} 20 2830 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {source switch, drops under 0.1 V} -40 2920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2860 0 0 {name=M2 W=2 L=0.5 nf=1 mult=140 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2890 0 0 {name=l227 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 380 2860 0 0 {name=l228 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 420 2830 0 0 {name=l229 sig_type=std_logic lab=source_top}
C {lab_pin.sym} 420 2860 0 0 {name=l230 sig_type=std_logic lab=vdd}
T {LSB = vdd Cu / I, units of the bias mirror} 360 2920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2860 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=5 spiceprefix=X}
C {lab_pin.sym} 800 2830 0 0 {name=l231 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 800 2890 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {holds vbias as the switch turns on} 760 2920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2860 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l233 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1180 2860 0 0 {name=l234 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1220 2890 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2860 0 0 {name=l236 sig_type=std_logic lab=vss}
T {resets the ramp well within 6 ns} 1160 2920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2860 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2890 0 0 {name=l237 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 1580 2860 0 0 {name=l238 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1620 2830 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2860 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {strong pull-up raises the threshold} 1560 2920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2860 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 0 {name=l241 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 1980 2860 0 0 {name=l242 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2020 2890 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2860 0 0 {name=l244 sig_type=std_logic lab=vss}
T {sense pull-down} 1960 2920 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 3120 0 0 {name=x50 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3120 0 0 {name=l245 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 40 3120 0 0 {name=l246 sig_type=std_logic lab=stop}
C {sky130_stdcells/inv_2.sym} 400 3120 0 0 {name=x51 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 3120 0 0 {name=l247 sig_type=std_logic lab=stop}
C {lab_pin.sym} 440 3120 0 0 {name=l248 sig_type=std_logic lab=trip_b}
C {sky130_stdcells/inv_2.sym} 800 3120 0 0 {name=x52 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 3120 0 0 {name=l249 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 840 3120 0 0 {name=l250 sig_type=std_logic lab=trip}
T {drives the PFD and the arbiter} 760 3180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 3120 0 0 {name=x60 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 3120 0 0 {name=l251 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1240 3120 0 0 {name=l252 sig_type=std_logic lab=clear_b}
T {own first inverter} 1160 3180 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 3120 0 0 {name=x61 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 3120 0 0 {name=l253 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1640 3120 0 0 {name=l254 sig_type=std_logic lab=clear_d1}
C {sky130_stdcells/dlygate4sd1_1.sym} 2000 3120 0 0 {name=x62 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 3120 0 0 {name=l255 sig_type=std_logic lab=clear_d1}
C {lab_pin.sym} 2040 3120 0 0 {name=l256 sig_type=std_logic lab=clear_mid}
T {first half of the clear delay} 1960 3180 0 0 0.15 0.15 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 2400 3120 0 0 {name=x63 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2360 3120 0 0 {name=l268 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 2440 3120 0 0 {name=l269 sig_type=std_logic lab=clear_late}
T {second gate widens the clear pulse to 0.18 ns at ff, 0.32 ns at ss} 2360 3180 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_2.sym} 0 3380 0 0 {name=x64 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 3360 0 0 {name=l257 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} -60 3400 0 0 {name=l258 sig_type=std_logic lab=clear_late}
C {lab_pin.sym} 60 3380 0 0 {name=l259 sig_type=std_logic lab=wipe}
T {short, so a trip 0.5 ns later still sets} -40 3440 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_2.sym} 400 3380 0 0 {name=x65 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 3360 0 0 {name=l260 sig_type=std_logic lab=stop}
C {lab_pin.sym} 340 3400 0 0 {name=l261 sig_type=std_logic lab=held}
C {lab_pin.sym} 460 3380 0 0 {name=l262 sig_type=std_logic lab=held_b}
T {nor2_2 lifts held_b into the inv_4 within the clear pulse} 360 3440 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 800 3380 0 0 {name=x66 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 3360 0 0 {name=l263 sig_type=std_logic lab=wipe}
C {lab_pin.sym} 740 3400 0 0 {name=l264 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 860 3380 0 0 {name=l265 sig_type=std_logic lab=held}
C {sky130_stdcells/inv_4.sym} 1200 3380 0 0 {name=x67 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 3380 0 0 {name=l266 sig_type=std_logic lab=held_b}
C {lab_pin.sym} 1240 3380 0 0 {name=l267 sig_type=std_logic lab=out}
T {drives the bang-bang detector} 1160 3440 0 0 0.15 0.15 {}
