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
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vtop}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vtop}
T {minimum length: at 0.2 um vtop left the header too little headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {minimum length: at 0.2 um vtop left the header too little headroom} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2P W=40 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vtop}
T {as M1, other phase} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2N W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {as M1, other phase} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M3P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=vtop}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vtop}
T {a quarter of M1: keeps the phases apart} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M3N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vss}
T {a quarter of M1: keeps the phases apart} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M4P W=10 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=vtop}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vtop}
T {a quarter of M1: keeps the phases apart} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M4N W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
T {a quarter of M1: keeps the phases apart} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M5 W=2 L=1 nf=1 mult=22 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=vgate}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vtop}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
T {22 copies of the bias reference: a third of the fixed current} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 400 500 0 0 {name=cwire_outp m=1 value=3f}
C {lab_pin.sym} 400 470 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 400 530 0 0 {name=l38 lab=vss}
T {estimate: 3 fF of ring wire and band bus} 440 540 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=cwire_outn m=1 value=3f}
C {lab_pin.sym} 800 470 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 800 530 0 0 {name=l40 lab=vss}
T {estimate: 3 fF of ring wire and band bus} 840 540 0 0 0.2 0.2 {}
