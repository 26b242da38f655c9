v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ft}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vgate}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vtop}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ft}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=steer_off}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, minimum} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=steer_off}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ft}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input inverter, minimum} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 W=0.42 L=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vgate}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=source}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {long for about 0.74 uA: one fine LSB} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=source}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=steer_off}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vtop}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {steers the LSB into the ring, minimum} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=source}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=steer_off}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
T {dumps the LSB so the source stays saturated} 40 290 0 0 0.2 0.2 {}
