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
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enable_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, minimum} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enable_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {input inverter, minimum} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=enable_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=run}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {enable buffer, small} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=run}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enable_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {enable buffer, small} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=vbias}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=run}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=vgate}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
T {pass gate, minimum length: static line} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=enable_b}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vgate}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vdd}
T {pass gate, twice M3 for the PMOS half} 440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=run}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=vgate}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vdd}
T {pulls the gate line up: every source off when stopped} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M6P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=sense_n}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vdd}
T {NMOS twice PMOS: trips near half the 1.1 V ring swing} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=sense_n}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=inp}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
T {NMOS twice PMOS: trips near half the 1.1 V ring swing} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M7P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=sense_p}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vdd}
T {NMOS twice PMOS: trips near half the 1.1 V ring swing} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=sense_p}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 820 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vss}
T {NMOS twice PMOS: trips near half the 1.1 V ring swing} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M8P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=sense_n}
C {lab_pin.sym} 1220 530 0 0 {name=l47 lab=sense_p}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vdd}
T {half of the sense inverter: holds the phases apart} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M8N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l49 lab=sense_p}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=sense_n}
C {lab_pin.sym} 20 780 0 0 {name=l51 lab=latch_foot}
C {lab_pin.sym} 20 750 0 0 {name=l52 lab=vss}
T {half of the sense inverter: holds the phases apart} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 750 0 0 {name=M9P W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 380 750 0 0 {name=l54 lab=sense_p}
C {lab_pin.sym} 420 780 0 0 {name=l55 lab=sense_n}
C {lab_pin.sym} 420 750 0 0 {name=l56 lab=vdd}
T {half of the sense inverter} 440 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M9N W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l57 lab=sense_n}
C {lab_pin.sym} 780 750 0 0 {name=l58 lab=sense_p}
C {lab_pin.sym} 820 780 0 0 {name=l59 lab=latch_foot}
C {lab_pin.sym} 820 750 0 0 {name=l60 lab=vss}
T {half of the sense inverter} 840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l61 lab=latch_foot}
C {lab_pin.sym} 1180 750 0 0 {name=l62 lab=run}
C {lab_pin.sym} 1220 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 750 0 0 {name=l64 lab=vss}
T {opens the latch when stopped: both sense outputs rest high} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M10 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=sense_n}
C {lab_pin.sym} 20 1030 0 0 {name=l67 lab=gated}
C {lab_pin.sym} 20 1000 0 0 {name=l68 lab=vdd}
T {NAND with run: twice the sense inverter} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=run}
C {lab_pin.sym} 420 1030 0 0 {name=l71 lab=gated}
C {lab_pin.sym} 420 1000 0 0 {name=l72 lab=vdd}
T {NAND, static input: small} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l73 lab=gated}
C {lab_pin.sym} 780 1000 0 0 {name=l74 lab=sense_n}
C {lab_pin.sym} 820 1030 0 0 {name=l75 lab=stack}
C {lab_pin.sym} 820 1000 0 0 {name=l76 lab=vss}
T {NAND with run: twice the sense inverter} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l77 lab=stack}
C {lab_pin.sym} 1180 1000 0 0 {name=l78 lab=run}
C {lab_pin.sym} 1220 1030 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l80 lab=vss}
T {NAND, in the stack: as M12} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=M14P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l82 lab=gated}
C {lab_pin.sym} 20 1280 0 0 {name=l83 lab=out}
C {lab_pin.sym} 20 1250 0 0 {name=l84 lab=vdd}
T {drives 30 fF and the clock buffer input} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=M14N W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l85 lab=out}
C {lab_pin.sym} 380 1250 0 0 {name=l86 lab=gated}
C {lab_pin.sym} 420 1280 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1250 0 0 {name=l88 lab=vss}
T {drives 30 fF and the clock buffer input} 440 1290 0 0 0.2 0.2 {}
