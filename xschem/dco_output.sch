v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=enable}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vbias}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vgate}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdump}
C {iopin.sym} -400 240 0 0 {name=p7 lab=foot}
C {opin.sym} -400 280 0 0 {name=p8 lab=out}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {enable inverters} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enable_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=enable_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=run}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=run}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {gate-line driver: 40 uA in, 80 uA into the line diode at tt} -40 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 260 0 0 {name=R1 model=res_xhigh_po_0p35 L=4.5 mult=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=vbias}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=vbias_filtered}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=vss}
T {33 k and 2 pF: a 2 MHz pole on the 100 MHz ripple of the reference. More R adds thermal noise to the ring current, more C slows the start of vbp_dco} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M26 W=40 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l21 lab=vbias_filtered}
C {lab_pin.sym} 420 290 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 260 0 0 {name=l23 lab=vdd}
T {gate capacitor, about 2 pF} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 260 0 0 {name=M20 W=4 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l25 lab=vbias_filtered}
C {lab_pin.sym} 820 290 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 820 260 0 0 {name=l27 lab=vdd}
T {two copies of the bias cell diode, 4/2 like it} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M21 W=32 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 1180 260 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1220 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l31 lab=vss}
T {W/L of 8 so M22 stays saturated at a vgate of 0.3 V. 32/4 has 16 times the gate area of 8/1 and a sixteenth of its flicker} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M22 W=32 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l32 lab=vgate}
C {lab_pin.sym} 1580 260 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 1620 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M23 W=6 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l37 lab=vgate}
C {lab_pin.sym} 20 550 0 0 {name=l38 lab=vgate}
C {lab_pin.sym} 20 520 0 0 {name=l39 lab=vdd}
T {four header devices: about 2 kohm on the 7 pF line, tau near 15 ns. They keep the headers' 6/1, so the headers copy them exactly} 40 560 0 0 0.2 0.2 {}
T {ring footer and dump sink} -40 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M24 W=60 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l40 lab=foot}
C {lab_pin.sym} -20 780 0 0 {name=l41 lab=run}
C {lab_pin.sym} 20 810 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l43 lab=vss}
T {cuts the ring current when stopped, about 10 mV drop at 1.5 mA} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 780 0 0 {name=M25 W=40 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l44 lab=vdump}
C {lab_pin.sym} 380 780 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 420 810 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l47 lab=vdump}
T {holds vdump within about 0.2 V of vtop for 20 to 230 uA of dumped fine current} 440 820 0 0 0.2 0.2 {}
T {sense inverters, NMOS twice PMOS to trip near half the ring swing} -40 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M6P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 20 1070 0 0 {name=l50 lab=sense_n}
C {lab_pin.sym} 20 1040 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M6N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l52 lab=sense_n}
C {lab_pin.sym} 380 1040 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 420 1070 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 1040 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1040 0 0 {name=M7P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 780 1040 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 820 1070 0 0 {name=l58 lab=sense_p}
C {lab_pin.sym} 820 1040 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=M7N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l60 lab=sense_p}
C {lab_pin.sym} 1180 1040 0 0 {name=l61 lab=inn}
C {lab_pin.sym} 1220 1070 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l63 lab=vss}
T {cross-coupled pair at half size, footed by run} -40 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M8P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l65 lab=sense_n}
C {lab_pin.sym} 20 1330 0 0 {name=l66 lab=sense_p}
C {lab_pin.sym} 20 1300 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M8N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l68 lab=sense_p}
C {lab_pin.sym} 380 1300 0 0 {name=l69 lab=sense_n}
C {lab_pin.sym} 420 1330 0 0 {name=l70 lab=latch_foot}
C {lab_pin.sym} 420 1300 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=M9P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l73 lab=sense_p}
C {lab_pin.sym} 820 1330 0 0 {name=l74 lab=sense_n}
C {lab_pin.sym} 820 1300 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M9N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l76 lab=sense_n}
C {lab_pin.sym} 1180 1300 0 0 {name=l77 lab=sense_p}
C {lab_pin.sym} 1220 1330 0 0 {name=l78 lab=latch_foot}
C {lab_pin.sym} 1220 1300 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l80 lab=latch_foot}
C {lab_pin.sym} 1580 1300 0 0 {name=l81 lab=run}
C {lab_pin.sym} 1620 1330 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l83 lab=vss}
T {NAND with run and output inverter for 30 fF and the clock buffer} -40 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l85 lab=sense_n}
C {lab_pin.sym} 20 1590 0 0 {name=l86 lab=gated}
C {lab_pin.sym} 20 1560 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 380 1560 0 0 {name=l89 lab=run}
C {lab_pin.sym} 420 1590 0 0 {name=l90 lab=gated}
C {lab_pin.sym} 420 1560 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l92 lab=gated}
C {lab_pin.sym} 780 1560 0 0 {name=l93 lab=sense_n}
C {lab_pin.sym} 820 1590 0 0 {name=l94 lab=stack}
C {lab_pin.sym} 820 1560 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l96 lab=stack}
C {lab_pin.sym} 1180 1560 0 0 {name=l97 lab=run}
C {lab_pin.sym} 1220 1590 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1560 0 0 {name=M14P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 1580 1560 0 0 {name=l101 lab=gated}
C {lab_pin.sym} 1620 1590 0 0 {name=l102 lab=out}
C {lab_pin.sym} 1620 1560 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M14N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l104 lab=out}
C {lab_pin.sym} -20 1820 0 0 {name=l105 lab=gated}
C {lab_pin.sym} 20 1850 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l107 lab=vss}
