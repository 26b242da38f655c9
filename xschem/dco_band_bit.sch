v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=band}
C {iopin.sym} -400 40 0 0 {name=p2 lab=ring0}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ring1}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ring2}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ring3}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ring4}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ring5}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {input inverter, drives six switch gates} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=on}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=on}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=band}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one capacitor and switch a ring node} -40 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l9 lab=ring0}
C {lab_pin.sym} 0 290 0 0 {name=l10 lab=plate0}
T {1.68 um square, about 6.7 fF} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=plate0}
C {lab_pin.sym} 380 260 0 0 {name=l12 lab=on}
C {lab_pin.sym} 420 290 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 420 260 0 0 {name=l14 lab=vss}
T {W = 0.5: about 16 ps with the unit, and a small load when open} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 260 0 0 {name=C2 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l15 lab=ring1}
C {lab_pin.sym} 800 290 0 0 {name=l16 lab=plate1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l17 lab=plate1}
C {lab_pin.sym} 1180 260 0 0 {name=l18 lab=on}
C {lab_pin.sym} 1220 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=C3 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l21 lab=ring2}
C {lab_pin.sym} 1600 290 0 0 {name=l22 lab=plate2}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l23 lab=plate2}
C {lab_pin.sym} -20 520 0 0 {name=l24 lab=on}
C {lab_pin.sym} 20 550 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=C4 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l27 lab=ring3}
C {lab_pin.sym} 400 550 0 0 {name=l28 lab=plate3}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l29 lab=plate3}
C {lab_pin.sym} 780 520 0 0 {name=l30 lab=on}
C {lab_pin.sym} 820 550 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=C5 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l33 lab=ring4}
C {lab_pin.sym} 1200 550 0 0 {name=l34 lab=plate4}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l35 lab=plate4}
C {lab_pin.sym} 1580 520 0 0 {name=l36 lab=on}
C {lab_pin.sym} 1620 550 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=C6 model=cap_mim_m3_1 W=1.68 L=1.68 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l39 lab=ring5}
C {lab_pin.sym} 0 810 0 0 {name=l40 lab=plate5}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l41 lab=plate5}
C {lab_pin.sym} 380 780 0 0 {name=l42 lab=on}
C {lab_pin.sym} 420 810 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l44 lab=vss}
