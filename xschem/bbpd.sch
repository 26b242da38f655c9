v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bang-bang phase detector} -600 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p_clk lab=clk}
C {ipin.sym} -600 -370 0 0 {name=p_d lab=d}
C {opin.sym} -600 -340 0 0 {name=p_early lab=early}
C {iopin.sym} -600 -310 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
T {d and its complement, matched delay} -200 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=Mdp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=d}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=db}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {inverter, p/n 2.4 for a mid-rail trip} -140 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -160 0 0 {name=Mdn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -190 0 1 {name=l5 lab=db}
C {lab_pin.sym} -220 -160 0 0 {name=l6 lab=d}
C {lab_pin.sym} -180 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -180 -160 0 1 {name=l8 lab=vss}
T {inverter, sized with the pass gate} -140 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Mtn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=dt}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=d}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vss}
T {pass gate, delay matched to the inverter} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=Mtp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l13 lab=d}
C {lab_pin.sym} 180 -160 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 -130 0 1 {name=l15 lab=dt}
C {lab_pin.sym} 220 -160 0 1 {name=l16 lab=vdd}
T {pass gate, delay matched to the inverter} 260 -170 0 0 0.2 0.2 {}
T {sample and hold} 400 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mckp W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=vdd}
T {clock delay, sets the sampling instant} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=Mckn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} 380 -160 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 -130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -160 0 1 {name=l24 lab=vss}
T {clock delay, sets the sampling instant} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=Mcdp W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 420 -570 0 1 {name=l27 lab=clkd}
C {lab_pin.sym} 420 -600 0 1 {name=l28 lab=vdd}
T {drives the tail, precharge and switches} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=Mcdn W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=l29 lab=clkd}
C {lab_pin.sym} 380 -460 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 420 -430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 -460 0 1 {name=l32 lab=vss}
T {drives the tail, precharge and switches} 460 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=Msan W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=dts}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=dt}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=vss}
T {track and hold, sized to follow d within the edge} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=Msap W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l37 lab=dt}
C {lab_pin.sym} 580 -160 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 620 -130 0 1 {name=l39 lab=dts}
C {lab_pin.sym} 620 -160 0 1 {name=l40 lab=vdd}
T {track and hold, sized to follow d within the edge} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Msbn W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l41 lab=dbs}
C {lab_pin.sym} 780 -300 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 820 -270 0 1 {name=l43 lab=db}
C {lab_pin.sym} 820 -300 0 1 {name=l44 lab=vss}
T {track and hold, sized to follow d within the edge} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=Msbp W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l45 lab=db}
C {lab_pin.sym} 780 -160 0 0 {name=l46 lab=clkd}
C {lab_pin.sym} 820 -130 0 1 {name=l47 lab=dbs}
C {lab_pin.sym} 820 -160 0 1 {name=l48 lab=vdd}
T {track and hold, sized to follow d within the edge} 860 -170 0 0 0.2 0.2 {}
T {StrongARM latch} -200 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtail W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=clkd}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {tail, as wide as the input pair} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 280 0 0 {name=Min1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 250 0 1 {name=l53 lab=xa}
C {lab_pin.sym} -220 280 0 0 {name=l54 lab=dts}
C {lab_pin.sym} -180 310 0 1 {name=l55 lab=tail}
C {lab_pin.sym} -180 280 0 1 {name=l56 lab=vss}
T {input pair, 2 um for low offset and hold capacitance} -140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=Min2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l57 lab=xb}
C {lab_pin.sym} 180 280 0 0 {name=l58 lab=dbs}
C {lab_pin.sym} 220 310 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 220 280 0 1 {name=l60 lab=vss}
T {input pair, 2 um for low offset and hold capacitance} 260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=Mn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l61 lab=outa}
C {lab_pin.sym} -220 160 0 0 {name=l62 lab=outb}
C {lab_pin.sym} -180 190 0 1 {name=l63 lab=xa}
C {lab_pin.sym} -180 160 0 1 {name=l64 lab=vss}
T {regeneration} -140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=Mn2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l65 lab=outb}
C {lab_pin.sym} 180 160 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 220 190 0 1 {name=l67 lab=xb}
C {lab_pin.sym} 220 160 0 1 {name=l68 lab=vss}
T {regeneration} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=Mp1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -220 40 0 0 {name=l70 lab=outb}
C {lab_pin.sym} -180 70 0 1 {name=l71 lab=outa}
C {lab_pin.sym} -180 40 0 1 {name=l72 lab=vdd}
T {regeneration} -140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=Mp2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 220 70 0 1 {name=l75 lab=outb}
C {lab_pin.sym} 220 40 0 1 {name=l76 lab=vdd}
T {regeneration} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 40 0 0 {name=Mpre1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 10 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -520 40 0 0 {name=l78 lab=clkd}
C {lab_pin.sym} -480 70 0 1 {name=l79 lab=outa}
C {lab_pin.sym} -480 40 0 1 {name=l80 lab=vdd}
T {precharge, small} -440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 40 0 0 {name=Mpre2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 40 0 0 {name=l82 lab=clkd}
C {lab_pin.sym} 520 70 0 1 {name=l83 lab=outb}
C {lab_pin.sym} 520 40 0 1 {name=l84 lab=vdd}
T {precharge, small} 560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 280 0 0 {name=Mpre3 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 250 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -520 280 0 0 {name=l86 lab=clkd}
C {lab_pin.sym} -480 310 0 1 {name=l87 lab=xa}
C {lab_pin.sym} -480 280 0 1 {name=l88 lab=vdd}
T {precharge, small} -440 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 280 0 0 {name=Mpre4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 480 280 0 0 {name=l90 lab=clkd}
C {lab_pin.sym} 520 310 0 1 {name=l91 lab=xb}
C {lab_pin.sym} 520 280 0 1 {name=l92 lab=vdd}
T {precharge, small} 560 270 0 0 0.2 0.2 {}
T {NAND SR latch} 800 -40 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 900 40 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 20 0 0 {name=l93 lab=outa}
C {lab_pin.sym} 840 60 0 0 {name=l94 lab=early_b}
C {lab_pin.sym} 960 40 0 1 {name=l95 lab=early_q}
T {same load on both latch outputs} 860 80 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 900 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 180 0 0 {name=l96 lab=outb}
C {lab_pin.sym} 840 220 0 0 {name=l97 lab=early_q}
C {lab_pin.sym} 960 200 0 1 {name=l98 lab=early_b}
T {same load on both latch outputs} 860 240 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1200 40 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 40 0 0 {name=l99 lab=early_q}
C {lab_pin.sym} 1240 40 0 1 {name=l100 lab=early}
T {drives the wire to the logic} 1160 80 0 0 0.2 0.2 {}
C {capa.sym} 1400 80 0 0 {name=cwire_early value=5f}
C {lab_pin.sym} 1400 50 0 0 {name=l101 lab=early}
C {lab_pin.sym} 1400 110 0 0 {name=l102 lab=vss}
T {about 30 um of met1 to the logic} 1420 70 0 0 0.2 0.2 {}
