v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -600 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {opin.sym} -600 -370 0 0 {name=p_out lab=out}
C {iopin.sym} -600 -340 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -310 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mp1 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {2.5 um: p/n of 2.5 for equal edges} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mn1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=a1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {1 um: about 5 fF on the DCO output} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mp2 W=4.5 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=a2}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
T {9 um: taper of about 3.5} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mn2 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {3.5 um: taper of about 3.5} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mp3 W=5 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=a3}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdd}
T {30 um: taper of about 3.5} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mn3 W=4 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=a3}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {12 um: taper of about 3.5} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=Mp4 W=5 L=0.15 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=a3}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=out}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vdd}
T {100 um: p/n near 2.9 for equal edges into the load} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mn4 W=5 L=0.15 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=a3}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
T {35 um: fanout of about 3 into 0.5 pF} 960 90 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=cwire_out value=10f}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=vss}
T {about 50 um of wide met3 to the clock-tree port} 1320 -10 0 0 0.2 0.2 {}
