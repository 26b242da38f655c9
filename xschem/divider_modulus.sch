v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulus register, static, transparent under hold} -400 -120 0 0 0.4 0.4 {}
T {slave transparent while clk or hold is high, master while clk is low} -20 -75 0 0 0.3 0.3 {}
T {bit 0} -20 405 0 0 0.3 0.3 {}
T {bit 1} -20 885 0 0 0.3 0.3 {}
T {bit 2} -20 1365 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=slave_b_stack}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {minimum, 100 MHz clock} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=slave_b_stack}
C {lab_pin.sym} 580 30 0 1 {name=l6 lab=slave_b}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=hold}
T {minimum, 100 MHz clock} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=slave_b}
C {lab_pin.sym} 1140 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=clk}
T {minimum, 100 MHz clock} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=slave_b}
C {lab_pin.sym} 1700 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=hold}
T {minimum, 100 MHz clock} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 2260 30 0 1 {name=l18 lab=slave}
C {lab_pin.sym} 2260 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=slave_b}
T {minimum, 100 MHz clock} 2400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=slave}
C {lab_pin.sym} 2820 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=slave_b}
T {minimum, 100 MHz clock} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=delay1}
C {lab_pin.sym} 20 160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l28 lab=clk}
T {minimum, delay stage} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l29 lab=delay1}
C {lab_pin.sym} 580 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l32 lab=clk}
T {minimum, delay stage} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 160 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1140 190 0 1 {name=l34 lab=delay2}
C {lab_pin.sym} 1140 160 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 160 0 0 {name=l36 lab=delay1}
T {minimum, delay stage} 1280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l37 lab=delay2}
C {lab_pin.sym} 1700 190 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 160 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1660 160 0 0 {name=l40 lab=delay1}
T {minimum, delay stage} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 160 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2260 190 0 1 {name=l42 lab=master}
C {lab_pin.sym} 2260 160 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 160 0 0 {name=l44 lab=delay2}
T {minimum, delay stage} 2400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l45 lab=master}
C {lab_pin.sym} 2820 190 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2820 160 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2780 160 0 0 {name=l48 lab=delay2}
T {minimum, delay stage} 2960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l50 lab=master_b}
C {lab_pin.sym} 20 320 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l52 lab=master}
T {minimum, delay stage} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l53 lab=master_b}
C {lab_pin.sym} 580 350 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 320 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l56 lab=master}
T {minimum, delay stage} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l58 lab=data0_b}
C {lab_pin.sym} 20 480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l60 lab=modulus0}
T {first inverter, minimum load on the driver} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 480 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l61 lab=data0_b}
C {lab_pin.sym} 580 510 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 580 480 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 480 0 0 {name=l64 lab=modulus0}
T {first inverter, minimum load on the driver} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l65 lab=master0}
C {lab_pin.sym} 1140 510 0 1 {name=l66 lab=data0_b}
C {lab_pin.sym} 1140 480 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l68 lab=master}
T {minimum, static latch} 1280 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l69 lab=data0_b}
C {lab_pin.sym} 1700 510 0 1 {name=l70 lab=master0}
C {lab_pin.sym} 1700 480 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l72 lab=master_b}
T {minimum, static latch} 1840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 480 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2260 510 0 1 {name=l74 lab=master0_b}
C {lab_pin.sym} 2260 480 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2220 480 0 0 {name=l76 lab=master0}
T {minimum, static latch} 2400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l77 lab=master0_b}
C {lab_pin.sym} 2820 510 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2780 480 0 0 {name=l80 lab=master0}
T {minimum, static latch} 2960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l82 lab=master0_keep_p}
C {lab_pin.sym} 20 640 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l84 lab=master0_b}
T {weak keeper} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l85 lab=master0_keep_p}
C {lab_pin.sym} 580 670 0 1 {name=l86 lab=master0}
C {lab_pin.sym} 580 640 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l88 lab=master}
T {weak keeper} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l89 lab=master0}
C {lab_pin.sym} 1140 670 0 1 {name=l90 lab=master0_keep_n}
C {lab_pin.sym} 1140 640 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l92 lab=master_b}
T {weak keeper} 1280 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l93 lab=master0_keep_n}
C {lab_pin.sym} 1700 670 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1700 640 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1660 640 0 0 {name=l96 lab=master0_b}
T {weak keeper} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l97 lab=slave0}
C {lab_pin.sym} 2260 670 0 1 {name=l98 lab=master0_b}
C {lab_pin.sym} 2260 640 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2220 640 0 0 {name=l100 lab=slave}
T {minimum, static latch} 2400 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 640 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l101 lab=master0_b}
C {lab_pin.sym} 2820 670 0 1 {name=l102 lab=slave0}
C {lab_pin.sym} 2820 640 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2780 640 0 0 {name=l104 lab=slave_b}
T {minimum, static latch} 2960 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l106 lab=program0_b}
C {lab_pin.sym} 20 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=slave0}
T {drives one NOR input of a 2/3 cell} 160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 800 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l109 lab=program0_b}
C {lab_pin.sym} 580 830 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 580 800 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l112 lab=slave0}
T {drives one NOR input of a 2/3 cell} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 800 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1140 830 0 1 {name=l114 lab=slave0_keep_p}
C {lab_pin.sym} 1140 800 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 800 0 0 {name=l116 lab=program0_b}
T {weak keeper} 1280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l117 lab=slave0_keep_p}
C {lab_pin.sym} 1700 830 0 1 {name=l118 lab=slave0}
C {lab_pin.sym} 1700 800 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1660 800 0 0 {name=l120 lab=slave}
T {weak keeper} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 800 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l121 lab=slave0}
C {lab_pin.sym} 2260 830 0 1 {name=l122 lab=slave0_keep_n}
C {lab_pin.sym} 2260 800 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l124 lab=slave_b}
T {weak keeper} 2400 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l125 lab=slave0_keep_n}
C {lab_pin.sym} 2820 830 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l128 lab=program0_b}
T {weak keeper} 2960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l130 lab=data1_b}
C {lab_pin.sym} 20 960 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l132 lab=modulus1}
T {first inverter, minimum load on the driver} 160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l133 lab=data1_b}
C {lab_pin.sym} 580 990 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 580 960 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l136 lab=modulus1}
T {first inverter, minimum load on the driver} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l137 lab=master1}
C {lab_pin.sym} 1140 990 0 1 {name=l138 lab=data1_b}
C {lab_pin.sym} 1140 960 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l140 lab=master}
T {minimum, static latch} 1280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l141 lab=data1_b}
C {lab_pin.sym} 1700 990 0 1 {name=l142 lab=master1}
C {lab_pin.sym} 1700 960 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l144 lab=master_b}
T {minimum, static latch} 1840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 960 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2260 990 0 1 {name=l146 lab=master1_b}
C {lab_pin.sym} 2260 960 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2220 960 0 0 {name=l148 lab=master1}
T {minimum, static latch} 2400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l149 lab=master1_b}
C {lab_pin.sym} 2820 990 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2780 960 0 0 {name=l152 lab=master1}
T {minimum, static latch} 2960 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l154 lab=master1_keep_p}
C {lab_pin.sym} 20 1120 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l156 lab=master1_b}
T {weak keeper} 160 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1120 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1090 0 1 {name=l157 lab=master1_keep_p}
C {lab_pin.sym} 580 1150 0 1 {name=l158 lab=master1}
C {lab_pin.sym} 580 1120 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l160 lab=master}
T {weak keeper} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1120 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1090 0 1 {name=l161 lab=master1}
C {lab_pin.sym} 1140 1150 0 1 {name=l162 lab=master1_keep_n}
C {lab_pin.sym} 1140 1120 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1100 1120 0 0 {name=l164 lab=master_b}
T {weak keeper} 1280 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l165 lab=master1_keep_n}
C {lab_pin.sym} 1700 1150 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1660 1120 0 0 {name=l168 lab=master1_b}
T {weak keeper} 1840 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1120 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1090 0 1 {name=l169 lab=slave1}
C {lab_pin.sym} 2260 1150 0 1 {name=l170 lab=master1_b}
C {lab_pin.sym} 2260 1120 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2220 1120 0 0 {name=l172 lab=slave}
T {minimum, static latch} 2400 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1120 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l173 lab=master1_b}
C {lab_pin.sym} 2820 1150 0 1 {name=l174 lab=slave1}
C {lab_pin.sym} 2820 1120 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2780 1120 0 0 {name=l176 lab=slave_b}
T {minimum, static latch} 2960 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l178 lab=program1_b}
C {lab_pin.sym} 20 1280 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l180 lab=slave1}
T {drives one NOR input of a 2/3 cell} 160 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1280 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l181 lab=program1_b}
C {lab_pin.sym} 580 1310 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 580 1280 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l184 lab=slave1}
T {drives one NOR input of a 2/3 cell} 720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1280 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1140 1310 0 1 {name=l186 lab=slave1_keep_p}
C {lab_pin.sym} 1140 1280 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1100 1280 0 0 {name=l188 lab=program1_b}
T {weak keeper} 1280 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l189 lab=slave1_keep_p}
C {lab_pin.sym} 1700 1310 0 1 {name=l190 lab=slave1}
C {lab_pin.sym} 1700 1280 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l192 lab=slave}
T {weak keeper} 1840 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1250 0 1 {name=l193 lab=slave1}
C {lab_pin.sym} 2260 1310 0 1 {name=l194 lab=slave1_keep_n}
C {lab_pin.sym} 2260 1280 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2220 1280 0 0 {name=l196 lab=slave_b}
T {weak keeper} 2400 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1280 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l197 lab=slave1_keep_n}
C {lab_pin.sym} 2820 1310 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2820 1280 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2780 1280 0 0 {name=l200 lab=program1_b}
T {weak keeper} 2960 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l202 lab=data2_b}
C {lab_pin.sym} 20 1440 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l204 lab=modulus2}
T {first inverter, minimum load on the driver} 160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1440 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1410 0 1 {name=l205 lab=data2_b}
C {lab_pin.sym} 580 1470 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 580 1440 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 540 1440 0 0 {name=l208 lab=modulus2}
T {first inverter, minimum load on the driver} 720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 1 {name=l209 lab=master2}
C {lab_pin.sym} 1140 1470 0 1 {name=l210 lab=data2_b}
C {lab_pin.sym} 1140 1440 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l212 lab=master}
T {minimum, static latch} 1280 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1440 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l213 lab=data2_b}
C {lab_pin.sym} 1700 1470 0 1 {name=l214 lab=master2}
C {lab_pin.sym} 1700 1440 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1660 1440 0 0 {name=l216 lab=master_b}
T {minimum, static latch} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1440 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1410 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2260 1470 0 1 {name=l218 lab=master2_b}
C {lab_pin.sym} 2260 1440 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2220 1440 0 0 {name=l220 lab=master2}
T {minimum, static latch} 2400 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1440 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l221 lab=master2_b}
C {lab_pin.sym} 2820 1470 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2820 1440 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2780 1440 0 0 {name=l224 lab=master2}
T {minimum, static latch} 2960 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l226 lab=master2_keep_p}
C {lab_pin.sym} 20 1600 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l228 lab=master2_b}
T {weak keeper} 160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l229 lab=master2_keep_p}
C {lab_pin.sym} 580 1630 0 1 {name=l230 lab=master2}
C {lab_pin.sym} 580 1600 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l232 lab=master}
T {weak keeper} 720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1600 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l233 lab=master2}
C {lab_pin.sym} 1140 1630 0 1 {name=l234 lab=master2_keep_n}
C {lab_pin.sym} 1140 1600 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1100 1600 0 0 {name=l236 lab=master_b}
T {weak keeper} 1280 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l237 lab=master2_keep_n}
C {lab_pin.sym} 1700 1630 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1660 1600 0 0 {name=l240 lab=master2_b}
T {weak keeper} 1840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l241 lab=slave2}
C {lab_pin.sym} 2260 1630 0 1 {name=l242 lab=master2_b}
C {lab_pin.sym} 2260 1600 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2220 1600 0 0 {name=l244 lab=slave}
T {minimum, static latch} 2400 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1600 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l245 lab=master2_b}
C {lab_pin.sym} 2820 1630 0 1 {name=l246 lab=slave2}
C {lab_pin.sym} 2820 1600 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 2780 1600 0 0 {name=l248 lab=slave_b}
T {minimum, static latch} 2960 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l250 lab=program2_b}
C {lab_pin.sym} 20 1760 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l252 lab=slave2}
T {drives one NOR input of a 2/3 cell} 160 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1760 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1730 0 1 {name=l253 lab=program2_b}
C {lab_pin.sym} 580 1790 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 580 1760 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 540 1760 0 0 {name=l256 lab=slave2}
T {drives one NOR input of a 2/3 cell} 720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1760 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1140 1790 0 1 {name=l258 lab=slave2_keep_p}
C {lab_pin.sym} 1140 1760 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1100 1760 0 0 {name=l260 lab=program2_b}
T {weak keeper} 1280 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l261 lab=slave2_keep_p}
C {lab_pin.sym} 1700 1790 0 1 {name=l262 lab=slave2}
C {lab_pin.sym} 1700 1760 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1660 1760 0 0 {name=l264 lab=slave}
T {weak keeper} 1840 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1760 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1730 0 1 {name=l265 lab=slave2}
C {lab_pin.sym} 2260 1790 0 1 {name=l266 lab=slave2_keep_n}
C {lab_pin.sym} 2260 1760 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2220 1760 0 0 {name=l268 lab=slave_b}
T {weak keeper} 2400 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1760 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l269 lab=slave2_keep_n}
C {lab_pin.sym} 2820 1790 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2820 1760 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2780 1760 0 0 {name=l272 lab=program2_b}
T {weak keeper} 2960 1750 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=modulus0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=modulus1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=modulus2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hold}
C {opin.sym} -400 200 0 0 {name=p6 lab=program0_b}
C {opin.sym} -400 240 0 0 {name=p7 lab=program1_b}
C {opin.sym} -400 280 0 0 {name=p8 lab=program2_b}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
