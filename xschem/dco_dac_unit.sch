v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ft}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vgate}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vtop}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdump}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {input inverters} -40 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ft}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=steer_off}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=steer_off}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ft}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=steer_off}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=steer_on}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=steer_on}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=steer_off}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {source, one fine LSB, about 1.0 uA at tt} -40 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3 W=0.5 L=2.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vgate}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=source}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {W/L a 32nd of the header device} 40 300 0 0 0.2 0.2 {}
T {steering pair} -40 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l21 lab=source}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=steer_off}
C {lab_pin.sym} 20 550 0 0 {name=l23 lab=vtop}
C {lab_pin.sym} 20 520 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 520 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l25 lab=source}
C {lab_pin.sym} 380 520 0 0 {name=l26 lab=steer_on}
C {lab_pin.sym} 420 550 0 0 {name=l27 lab=vdump}
C {lab_pin.sym} 420 520 0 0 {name=l28 lab=vdd}
T {dumps into vdump, near vtop, so the source drain hardly moves} 440 560 0 0 0.2 0.2 {}
