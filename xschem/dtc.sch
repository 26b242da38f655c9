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
T {start latch} -40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=start_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {own first inverter} -40 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=start}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3 um, a quick start_b shortens the delay at code 0} 360 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=start_i}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {8 um, start_i follows start_b closely} 760 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=start_i}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=start_i}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {idle = not((start_i and armed) or run)} 1560 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=idle}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M8 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=idle}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=start_i}
C {lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=aoi_low}
C {lab_pin.sym} 420 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {12 um stack with M9 releases the ramp soon after start_i rises} 360 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M9 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=aoi_low}
C {lab_pin.sym} 780 260 0 0 {name=l34 sig_type=std_logic lab=armed}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1180 260 0 0 {name=l38 sig_type=std_logic lab=run}
C {lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_stdcells/nor2_1.sym} 1600 260 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 240 0 0 {name=l41 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1540 280 0 0 {name=l42 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=run}
T {run latch, cleared by the trip} 1560 320 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 2000 260 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 240 0 0 {name=l44 sig_type=std_logic lab=run}
C {lab_pin.sym} 1940 280 0 0 {name=l45 sig_type=std_logic lab=armed_bar}
C {lab_pin.sym} 2060 260 0 0 {name=l46 sig_type=std_logic lab=armed}
T {disarms once the ramp runs, so a long start pulse can't restart it} 1960 320 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 0 520 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 500 0 0 {name=l47 sig_type=std_logic lab=start_b}
C {lab_pin.sym} -60 540 0 0 {name=l48 sig_type=std_logic lab=armed}
C {lab_pin.sym} 60 520 0 0 {name=l49 sig_type=std_logic lab=armed_bar}
T {rearms while start is low} -40 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M11 W=30 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l50 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 380 520 0 0 {name=l51 sig_type=std_logic lab=idle}
C {lab_pin.sym} 420 490 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {drives the eight plate NANDs, 30 um for their wide pull-downs} 360 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M12 W=15 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l54 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 780 520 0 0 {name=l55 sig_type=std_logic lab=idle}
C {lab_pin.sym} 820 550 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l57 sig_type=std_logic lab=vss}
T {15 um, half of M11} 760 580 0 0 0.15 0.15 {}
T {bit 0, 1 unit} -40 750 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 820 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 820 0 0 {name=l58 sig_type=std_logic lab=code0}
C {lab_pin.sym} 40 820 0 0 {name=l59 sig_type=std_logic lab=code_b0}
T {own first inverter} -40 880 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 820 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 820 0 0 {name=l60 sig_type=std_logic lab=code_b0}
C {lab_pin.sym} 440 820 0 0 {name=l61 sig_type=std_logic lab=code_i0}
C {sky130_fd_pr/pfet_01v8.sym} 800 820 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l62 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 780 820 0 0 {name=l63 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 790 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 820 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 820 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l66 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1180 820 0 0 {name=l67 sig_type=std_logic lab=code_i0}
C {lab_pin.sym} 1220 790 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 820 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 790 0 0 {name=l70 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 1580 820 0 0 {name=l71 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 850 0 0 {name=l72 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 1620 820 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 820 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 790 0 0 {name=l74 sig_type=std_logic lab=stack0}
C {lab_pin.sym} 1980 820 0 0 {name=l75 sig_type=std_logic lab=code_i0}
C {lab_pin.sym} 2020 850 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 820 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M60 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1110 0 0 {name=l78 sig_type=std_logic lab=plate0}
C {lab_pin.sym} -20 1080 0 0 {name=l79 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 20 1050 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=l82 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 380 1080 0 0 {name=l83 sig_type=std_logic lab=plate_b0}
C {lab_pin.sym} 420 1110 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1080 0 0 {name=C0 model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1050 0 0 {name=l86 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 1110 0 0 {name=l87 sig_type=std_logic lab=plate0}
T {bit 1, 2 units} -40 1310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1380 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1380 0 0 {name=l88 sig_type=std_logic lab=code1}
C {lab_pin.sym} 40 1380 0 0 {name=l89 sig_type=std_logic lab=code_b1}
T {own first inverter} -40 1440 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1380 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1380 0 0 {name=l90 sig_type=std_logic lab=code_b1}
C {lab_pin.sym} 440 1380 0 0 {name=l91 sig_type=std_logic lab=code_i1}
C {sky130_fd_pr/pfet_01v8.sym} 800 1380 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 0 {name=l92 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 780 1380 0 0 {name=l93 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 1350 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1380 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1380 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l96 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 1180 1380 0 0 {name=l97 sig_type=std_logic lab=code_i1}
C {lab_pin.sym} 1220 1350 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1380 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1380 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1350 0 0 {name=l100 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 1580 1380 0 0 {name=l101 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 1410 0 0 {name=l102 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1620 1380 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1380 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 0 {name=l104 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1980 1380 0 0 {name=l105 sig_type=std_logic lab=code_i1}
C {lab_pin.sym} 2020 1410 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1380 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=M62 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l108 sig_type=std_logic lab=plate1}
C {lab_pin.sym} -20 1640 0 0 {name=l109 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 20 1610 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1640 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1640 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1610 0 0 {name=l112 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 380 1640 0 0 {name=l113 sig_type=std_logic lab=plate_b1}
C {lab_pin.sym} 420 1670 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1640 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1640 0 0 {name=C1 model=cap_mim_m3_1 W=1.2 L=1.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 1610 0 0 {name=l116 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 1670 0 0 {name=l117 sig_type=std_logic lab=plate1}
T {bit 2, 4 units} -40 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1940 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1940 0 0 {name=l118 sig_type=std_logic lab=code2}
C {lab_pin.sym} 40 1940 0 0 {name=l119 sig_type=std_logic lab=code_b2}
T {own first inverter} -40 2000 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 1940 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1940 0 0 {name=l120 sig_type=std_logic lab=code_b2}
C {lab_pin.sym} 440 1940 0 0 {name=l121 sig_type=std_logic lab=code_i2}
C {sky130_fd_pr/pfet_01v8.sym} 800 1940 0 0 {name=M28 W=0.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l122 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 780 1940 0 0 {name=l123 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 1910 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1940 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1940 0 0 {name=M29 W=0.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l126 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1180 1940 0 0 {name=l127 sig_type=std_logic lab=code_i2}
C {lab_pin.sym} 1220 1910 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1940 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1940 0 0 {name=M30 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1910 0 0 {name=l130 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 1580 1940 0 0 {name=l131 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 1970 0 0 {name=l132 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1620 1940 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1940 0 0 {name=M31 W=1.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1910 0 0 {name=l134 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1980 1940 0 0 {name=l135 sig_type=std_logic lab=code_i2}
C {lab_pin.sym} 2020 1970 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1940 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M64 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l138 sig_type=std_logic lab=plate2}
C {lab_pin.sym} -20 2200 0 0 {name=l139 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 20 2170 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M65 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l142 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 380 2200 0 0 {name=l143 sig_type=std_logic lab=plate_b2}
C {lab_pin.sym} 420 2230 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2200 0 0 {name=C2 model=cap_mim_m3_1 W=1.2 L=1.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l146 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 2230 0 0 {name=l147 sig_type=std_logic lab=plate2}
T {bit 3, 8 units} -40 2430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 2500 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2500 0 0 {name=l148 sig_type=std_logic lab=code3}
C {lab_pin.sym} 40 2500 0 0 {name=l149 sig_type=std_logic lab=code_b3}
T {own first inverter} -40 2560 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 2500 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2500 0 0 {name=l150 sig_type=std_logic lab=code_b3}
C {lab_pin.sym} 440 2500 0 0 {name=l151 sig_type=std_logic lab=code_i3}
C {sky130_fd_pr/pfet_01v8.sym} 800 2500 0 0 {name=M32 W=1.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2530 0 0 {name=l152 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 780 2500 0 0 {name=l153 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 2470 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2500 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=M33 W=1.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 0 {name=l156 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 1180 2500 0 0 {name=l157 sig_type=std_logic lab=code_i3}
C {lab_pin.sym} 1220 2470 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2500 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2500 0 0 {name=M34 W=2.14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2470 0 0 {name=l160 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 1580 2500 0 0 {name=l161 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 2530 0 0 {name=l162 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1620 2500 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2500 0 0 {name=M35 W=2.14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2470 0 0 {name=l164 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1980 2500 0 0 {name=l165 sig_type=std_logic lab=code_i3}
C {lab_pin.sym} 2020 2530 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2500 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2760 0 0 {name=M66 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2790 0 0 {name=l168 sig_type=std_logic lab=plate3}
C {lab_pin.sym} -20 2760 0 0 {name=l169 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 20 2730 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2760 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2760 0 0 {name=M67 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 0 0 {name=l172 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 380 2760 0 0 {name=l173 sig_type=std_logic lab=plate_b3}
C {lab_pin.sym} 420 2790 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2760 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2760 0 0 {name=C3 model=cap_mim_m3_1 W=1.2 L=1.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 800 2730 0 0 {name=l176 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 2790 0 0 {name=l177 sig_type=std_logic lab=plate3}
T {bit 4, 16 units} -40 2990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 3060 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3060 0 0 {name=l178 sig_type=std_logic lab=code4}
C {lab_pin.sym} 40 3060 0 0 {name=l179 sig_type=std_logic lab=code_b4}
T {own first inverter} -40 3120 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 3060 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 3060 0 0 {name=l180 sig_type=std_logic lab=code_b4}
C {lab_pin.sym} 440 3060 0 0 {name=l181 sig_type=std_logic lab=code_i4}
C {sky130_fd_pr/pfet_01v8.sym} 800 3060 0 0 {name=M36 W=2.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l182 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 780 3060 0 0 {name=l183 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 3030 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3060 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3060 0 0 {name=M37 W=2.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l186 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 1180 3060 0 0 {name=l187 sig_type=std_logic lab=code_i4}
C {lab_pin.sym} 1220 3030 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3060 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3060 0 0 {name=M38 W=4.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3030 0 0 {name=l190 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 1580 3060 0 0 {name=l191 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 3090 0 0 {name=l192 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1620 3060 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3060 0 0 {name=M39 W=4.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3030 0 0 {name=l194 sig_type=std_logic lab=stack4}
C {lab_pin.sym} 1980 3060 0 0 {name=l195 sig_type=std_logic lab=code_i4}
C {lab_pin.sym} 2020 3090 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3060 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3320 0 0 {name=M68 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l198 sig_type=std_logic lab=plate4}
C {lab_pin.sym} -20 3320 0 0 {name=l199 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 20 3290 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3320 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3320 0 0 {name=M69 W=3.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3290 0 0 {name=l202 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 380 3320 0 0 {name=l203 sig_type=std_logic lab=plate_b4}
C {lab_pin.sym} 420 3350 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3320 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3320 0 0 {name=C4 model=cap_mim_m3_1 W=1.2 L=1.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 800 3290 0 0 {name=l206 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 3350 0 0 {name=l207 sig_type=std_logic lab=plate4}
T {bit 5, 32 units} -40 3550 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 3620 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 3620 0 0 {name=l208 sig_type=std_logic lab=code5}
C {lab_pin.sym} 40 3620 0 0 {name=l209 sig_type=std_logic lab=code_b5}
T {own first inverter} -40 3680 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 3620 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 3620 0 0 {name=l210 sig_type=std_logic lab=code_b5}
C {lab_pin.sym} 440 3620 0 0 {name=l211 sig_type=std_logic lab=code_i5}
C {sky130_fd_pr/pfet_01v8.sym} 800 3620 0 0 {name=M40 W=5.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3650 0 0 {name=l212 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 780 3620 0 0 {name=l213 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 3590 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3620 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3620 0 0 {name=M41 W=5.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3650 0 0 {name=l216 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 1180 3620 0 0 {name=l217 sig_type=std_logic lab=code_i5}
C {lab_pin.sym} 1220 3590 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 3620 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3620 0 0 {name=M42 W=8.54 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3590 0 0 {name=l220 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 1580 3620 0 0 {name=l221 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 3650 0 0 {name=l222 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 1620 3620 0 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3620 0 0 {name=M43 W=8.54 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3590 0 0 {name=l224 sig_type=std_logic lab=stack5}
C {lab_pin.sym} 1980 3620 0 0 {name=l225 sig_type=std_logic lab=code_i5}
C {lab_pin.sym} 2020 3650 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3620 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3880 0 0 {name=M70 W=32 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3910 0 0 {name=l228 sig_type=std_logic lab=plate5}
C {lab_pin.sym} -20 3880 0 0 {name=l229 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 20 3850 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3880 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3880 0 0 {name=M71 W=6.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3850 0 0 {name=l232 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 380 3880 0 0 {name=l233 sig_type=std_logic lab=plate_b5}
C {lab_pin.sym} 420 3910 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3880 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3880 0 0 {name=C5 model=cap_mim_m3_1 W=1.2 L=1.2 MF=32 spiceprefix=X}
C {lab_pin.sym} 800 3850 0 0 {name=l236 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 3910 0 0 {name=l237 sig_type=std_logic lab=plate5}
T {bit 6, 64 units} -40 4110 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 4180 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 4180 0 0 {name=l238 sig_type=std_logic lab=code6}
C {lab_pin.sym} 40 4180 0 0 {name=l239 sig_type=std_logic lab=code_b6}
T {own first inverter} -40 4240 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 4180 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 4180 0 0 {name=l240 sig_type=std_logic lab=code_b6}
C {lab_pin.sym} 440 4180 0 0 {name=l241 sig_type=std_logic lab=code_i6}
C {sky130_fd_pr/pfet_01v8.sym} 800 4180 0 0 {name=M44 W=10.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4210 0 0 {name=l242 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 780 4180 0 0 {name=l243 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 4150 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 4180 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4180 0 0 {name=M45 W=10.67 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4210 0 0 {name=l246 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 1180 4180 0 0 {name=l247 sig_type=std_logic lab=code_i6}
C {lab_pin.sym} 1220 4150 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 4180 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4180 0 0 {name=M46 W=17.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4150 0 0 {name=l250 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 1580 4180 0 0 {name=l251 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 4210 0 0 {name=l252 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 1620 4180 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4180 0 0 {name=M47 W=17.06 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 4150 0 0 {name=l254 sig_type=std_logic lab=stack6}
C {lab_pin.sym} 1980 4180 0 0 {name=l255 sig_type=std_logic lab=code_i6}
C {lab_pin.sym} 2020 4210 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 4180 0 0 {name=l257 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4440 0 0 {name=M72 W=64 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4470 0 0 {name=l258 sig_type=std_logic lab=plate6}
C {lab_pin.sym} -20 4440 0 0 {name=l259 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 20 4410 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4440 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 4440 0 0 {name=M73 W=12.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4410 0 0 {name=l262 sig_type=std_logic lab=plate6}
C {lab_pin.sym} 380 4440 0 0 {name=l263 sig_type=std_logic lab=plate_b6}
C {lab_pin.sym} 420 4470 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 4440 0 0 {name=l265 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 4440 0 0 {name=C6 model=cap_mim_m3_1 W=1.2 L=1.2 MF=64 spiceprefix=X}
C {lab_pin.sym} 800 4410 0 0 {name=l266 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 4470 0 0 {name=l267 sig_type=std_logic lab=plate6}
T {bit 7, 128 units} -40 4670 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 4740 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 4740 0 0 {name=l268 sig_type=std_logic lab=code7}
C {lab_pin.sym} 40 4740 0 0 {name=l269 sig_type=std_logic lab=code_b7}
T {own first inverter} -40 4800 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 4740 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 4740 0 0 {name=l270 sig_type=std_logic lab=code_b7}
C {lab_pin.sym} 440 4740 0 0 {name=l271 sig_type=std_logic lab=code_i7}
C {sky130_fd_pr/pfet_01v8.sym} 800 4740 0 0 {name=M48 W=21.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 4770 0 0 {name=l272 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 780 4740 0 0 {name=l273 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 820 4710 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 4740 0 0 {name=l275 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4740 0 0 {name=M49 W=21.33 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 4770 0 0 {name=l276 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 1180 4740 0 0 {name=l277 sig_type=std_logic lab=code_i7}
C {lab_pin.sym} 1220 4710 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 4740 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4740 0 0 {name=M50 W=34.14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 4710 0 0 {name=l280 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 1580 4740 0 0 {name=l281 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1620 4770 0 0 {name=l282 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 1620 4740 0 0 {name=l283 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4740 0 0 {name=M51 W=34.14 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 4710 0 0 {name=l284 sig_type=std_logic lab=stack7}
C {lab_pin.sym} 1980 4740 0 0 {name=l285 sig_type=std_logic lab=code_i7}
C {lab_pin.sym} 2020 4770 0 0 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 4740 0 0 {name=l287 sig_type=std_logic lab=vss}
T {NAND pull-downs of 0.27 um a unit from bit 2 up, so plate_b falls early in the ramp} 1560 4800 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=M74 W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5030 0 0 {name=l288 sig_type=std_logic lab=plate7}
C {lab_pin.sym} -20 5000 0 0 {name=l289 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 20 4970 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5000 0 0 {name=l291 sig_type=std_logic lab=vdd}
T {1 um a unit from bit 2 up, so every plate settles before the codes in use trip. Bits 0 and 1 keep 0.5 um a unit} -40 5060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5000 0 0 {name=M75 W=25.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4970 0 0 {name=l292 sig_type=std_logic lab=plate7}
C {lab_pin.sym} 380 5000 0 0 {name=l293 sig_type=std_logic lab=plate_b7}
C {lab_pin.sym} 420 5030 0 0 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 5000 0 0 {name=l295 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 5000 0 0 {name=C7 model=cap_mim_m3_1 W=1.2 L=1.2 MF=128 spiceprefix=X}
C {lab_pin.sym} 800 4970 0 0 {name=l296 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 5030 0 0 {name=l297 sig_type=std_logic lab=plate7}
T {ramp} -40 5230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 5300 0 0 {name=C8 model=cap_mim_m3_1 W=9.55 L=9.55 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 5270 0 0 {name=l298 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 5330 0 0 {name=l299 sig_type=std_logic lab=vss}
T {four large plates set the code-0 ramp, 1.58 ns at tt, and move less than a unit at the cap corners} -40 5360 0 0 0.15 0.15 {}
T {current source, always on, about 1 mA at tt} -40 5530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5600 0 0 {name=M80 W=8 L=1 nf=1 mult=57 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5630 0 0 {name=l306 sig_type=std_logic lab=source_drain}
C {lab_pin.sym} -20 5600 0 0 {name=l307 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 20 5570 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5600 0 0 {name=l309 sig_type=std_logic lab=vdd}
T {57 units of the bias cell's mirror device, LSB = vdd Cu / I. 8/1 for matching against the one unit in the bias cell} -40 5660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 5600 0 0 {name=M81 W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5630 0 0 {name=l310 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 380 5600 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 5570 0 0 {name=l312 sig_type=std_logic lab=source_drain}
C {lab_pin.sym} 420 5600 0 0 {name=l313 sig_type=std_logic lab=vdd}
T {cascode with its gate at vss holds source_drain near 1.1 V, so vbias sees no ramp} 360 5660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 5600 0 0 {name=M82 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 5570 0 0 {name=l314 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 780 5600 0 0 {name=l315 sig_type=std_logic lab=idle}
C {lab_pin.sym} 820 5630 0 0 {name=l316 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 5600 0 0 {name=l317 sig_type=std_logic lab=vss}
T {takes the whole current between ramps, ramp near 40 mV} 760 5660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 5600 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=15 spiceprefix=X}
C {lab_pin.sym} 1200 5570 0 0 {name=l318 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1200 5630 0 0 {name=l319 sig_type=std_logic lab=vdd}
T {holds vbias, 3 pF: the cascode leaves saturation near the 0.85 V threshold and kicks vbias through the units' drain overlap} 1160 5660 0 0 0.15 0.15 {}
T {sense and output latch} -40 5830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5900 0 0 {name=M83 W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5930 0 0 {name=l320 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} -20 5900 0 0 {name=l321 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 5870 0 0 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5900 0 0 {name=l323 sig_type=std_logic lab=vdd}
T {40 um pull-up puts the threshold near vdd less a pfet threshold (0.85 V at tt), which tracks the reference's current at -40 C and 1.71 V} -40 5960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5900 0 0 {name=M84 W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 5870 0 0 {name=l324 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 380 5900 0 0 {name=l325 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 420 5930 0 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 5900 0 0 {name=l327 sig_type=std_logic lab=vss}
T {20 um, sets the threshold against the 40 um pull-up} 360 5960 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 800 5900 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 5900 0 0 {name=l328 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 840 5900 0 0 {name=l329 sig_type=std_logic lab=stop}
C {sky130_stdcells/inv_1.sym} 1200 5900 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 5900 0 0 {name=l330 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1240 5900 0 0 {name=l331 sig_type=std_logic lab=trip_b}
C {sky130_stdcells/inv_2.sym} 1600 5900 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 5900 0 0 {name=l332 sig_type=std_logic lab=trip_b}
C {lab_pin.sym} 1640 5900 0 0 {name=l333 sig_type=std_logic lab=trip}
T {drives the PFD and the arbiter} 1560 5960 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_2.sym} 2000 5900 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 5880 0 0 {name=l334 sig_type=std_logic lab=sensed_b}
C {lab_pin.sym} 1940 5920 0 0 {name=l335 sig_type=std_logic lab=held}
C {lab_pin.sym} 2060 5900 0 0 {name=l336 sig_type=std_logic lab=out}
T {sets out one gate after the sense} 1960 5960 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 0 6160 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 6140 0 0 {name=l337 sig_type=std_logic lab=out}
C {lab_pin.sym} -60 6180 0 0 {name=l338 sig_type=std_logic lab=wipe_b}
C {lab_pin.sym} 60 6160 0 0 {name=l339 sig_type=std_logic lab=held}
T {clear pulse} -40 6390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 6460 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 6460 0 0 {name=l340 sig_type=std_logic lab=clear}
C {lab_pin.sym} 40 6460 0 0 {name=l341 sig_type=std_logic lab=clear_b}
T {own first inverter} -40 6520 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 400 6460 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 6460 0 0 {name=l342 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 440 6460 0 0 {name=l343 sig_type=std_logic lab=clear_d}
C {sky130_stdcells/dlygate4sd1_1.sym} 800 6460 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 6460 0 0 {name=l344 sig_type=std_logic lab=clear_d}
C {lab_pin.sym} 840 6460 0 0 {name=l345 sig_type=std_logic lab=clear_mid}
C {sky130_stdcells/dlygate4sd1_1.sym} 1200 6460 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 6460 0 0 {name=l346 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 1240 6460 0 0 {name=l347 sig_type=std_logic lab=clear_late}
T {two delay gates keep the clear pulse above 0.18 ns at ff} 1160 6520 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1600 6460 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 6460 0 0 {name=l348 sig_type=std_logic lab=clear_late}
C {lab_pin.sym} 1640 6460 0 0 {name=l349 sig_type=std_logic lab=clear_late_b}
C {sky130_stdcells/nand2_1.sym} 2000 6460 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 6440 0 0 {name=l350 sig_type=std_logic lab=clear_d}
C {lab_pin.sym} 1940 6480 0 0 {name=l351 sig_type=std_logic lab=clear_late_b}
C {lab_pin.sym} 2060 6460 0 0 {name=l352 sig_type=std_logic lab=wipe_b}
