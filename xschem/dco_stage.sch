v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vtop}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vgate}
C {iopin.sym} -400 240 0 0 {name=p7 lab=foot}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {inverters, one a phase} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1P W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vtop}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vtop}
T {lvt at its least length: keeps the speed at -40 C with vtop near 1.1 V. W = 32: this gate is most of the fastest band's load} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=foot}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2P W=32 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vtop}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2N W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=foot}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {keepers, a quarter of the inverters} -40 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M3P W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vtop}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vtop}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M3N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420 290 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 420 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 260 0 0 {name=M4P W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820 290 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 820 260 0 0 {name=l28 lab=vtop}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M4N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1220 290 0 0 {name=l31 lab=foot}
C {lab_pin.sym} 1220 260 0 0 {name=l32 lab=vss}
T {header, a third of the fixed current, about 0.52 mA at tt} -40 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M5 W=6 L=1 nf=1 mult=25 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=vgate}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=vtop}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vdd}
T {25 copies of the gate-line diode at about 21 uA each, W = 6 for headroom at slow and cold} 40 560 0 0 0.2 0.2 {}
T {wire load} -40 700 0 0 0.25 0.25 {}
C {capa.sym} 0 780 0 0 {name=cwire_outp m=1 value=12f}
C {lab_pin.sym} 0 750 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 0 810 0 0 {name=l38 lab=vss}
T {estimate: ring wire and the band bus across 31 units} 40 820 0 0 0.2 0.2 {}
C {capa.sym} 400 780 0 0 {name=cwire_outn m=1 value=12f}
C {lab_pin.sym} 400 750 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 400 810 0 0 {name=l40 lab=vss}
