v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell} -400 -120 0 0 0.4 0.4 {}
T {count <= NOT(count OR (count_last AND swallow))} -20 -75 0 0 0.3 0.3 {}
T {count_last <= count} -20 405 0 0 0.3 0.3 {}
T {mode_b <= NOT(mode_in AND count)} -20 725 0 0 0.3 0.3 {}
T {outputs, swallow = mode AND program} -20 1205 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=count_top}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=count}
T {three-high pull-up, widened for 1.6 GHz} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=count_top}
C {lab_pin.sym} 580 30 0 1 {name=l6 lab=count_mid}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=count_last}
T {three-high pull-up, widened for 1.6 GHz} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M3 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=count_top}
C {lab_pin.sym} 1140 30 0 1 {name=l10 lab=count_mid}
C {lab_pin.sym} 1140 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=swallow}
T {three-high pull-up, widened for 1.6 GHz} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M4 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=count_mid}
C {lab_pin.sym} 1700 30 0 1 {name=l14 lab=count_first}
C {lab_pin.sym} 1700 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=clk}
T {clock next to the output against charge sharing} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M5 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l17 lab=count_first}
C {lab_pin.sym} 2260 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=count}
T {single pull-down} 2400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=count_first}
C {lab_pin.sym} 2820 30 0 1 {name=l22 lab=count_low}
C {lab_pin.sym} 2820 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=count_last}
T {two-high pull-down} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=count_low}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l28 lab=swallow}
T {two-high pull-down} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 160 0 0 {name=M8 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 190 0 1 {name=l30 lab=count_second}
C {lab_pin.sym} 580 160 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 160 0 0 {name=l32 lab=clk}
T {precharge, one gate load} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l33 lab=count_second}
C {lab_pin.sym} 1140 190 0 1 {name=l34 lab=count_eval}
C {lab_pin.sym} 1140 160 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l36 lab=count_first}
T {two-high evaluate stack} 1280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l37 lab=count_eval}
C {lab_pin.sym} 1700 190 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1700 160 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1660 160 0 0 {name=l40 lab=clk}
T {two-high evaluate stack} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 160 0 0 {name=M11 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2260 190 0 1 {name=l42 lab=count_gate}
C {lab_pin.sym} 2260 160 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2220 160 0 0 {name=l44 lab=hold}
T {in series with the output pull-up} 2400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 160 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l45 lab=count_gate}
C {lab_pin.sym} 2820 190 0 1 {name=l46 lab=count}
C {lab_pin.sym} 2820 160 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2780 160 0 0 {name=l48 lab=count_second}
T {two-high pull-up sets the rise time} 2960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=count}
C {lab_pin.sym} 20 350 0 1 {name=l50 lab=count_hold}
C {lab_pin.sym} 20 320 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l52 lab=clk}
T {two-high pull-down} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l53 lab=count_hold}
C {lab_pin.sym} 580 350 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 580 320 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l56 lab=count_second}
T {two-high pull-down} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l57 lab=count}
C {lab_pin.sym} 1140 350 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l60 lab=hold}
T {minimum, static reset only} 1280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l62 lab=last_top}
C {lab_pin.sym} 20 480 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l64 lab=count_b}
T {two-high pull-up} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 480 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l65 lab=last_top}
C {lab_pin.sym} 580 510 0 1 {name=l66 lab=last_first}
C {lab_pin.sym} 580 480 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l68 lab=clk}
T {two-high pull-up, clock next to the output} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l69 lab=last_first}
C {lab_pin.sym} 1140 510 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1140 480 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l72 lab=count_b}
T {single pull-down} 1280 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=M19 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1700 510 0 1 {name=l74 lab=last_second}
C {lab_pin.sym} 1700 480 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1660 480 0 0 {name=l76 lab=clk}
T {precharge, one gate load} 1840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 480 0 0 {name=M20 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l77 lab=last_second}
C {lab_pin.sym} 2260 510 0 1 {name=l78 lab=last_eval}
C {lab_pin.sym} 2260 480 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2220 480 0 0 {name=l80 lab=last_first}
T {two-high evaluate stack} 2400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=M21 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l81 lab=last_eval}
C {lab_pin.sym} 2820 510 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2780 480 0 0 {name=l84 lab=clk}
T {two-high evaluate stack} 2960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l86 lab=count_last}
C {lab_pin.sym} 20 640 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l88 lab=last_second}
T {output pull-up} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 640 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 580 670 0 1 {name=l90 lab=count_last}
C {lab_pin.sym} 580 640 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l92 lab=hold_b}
T {minimum, static reset only} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 640 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 610 0 1 {name=l93 lab=count_last}
C {lab_pin.sym} 1140 670 0 1 {name=l94 lab=last_hold}
C {lab_pin.sym} 1140 640 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l96 lab=clk}
T {three-high pull-down} 1280 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l97 lab=last_hold}
C {lab_pin.sym} 1700 670 0 1 {name=l98 lab=last_gate}
C {lab_pin.sym} 1700 640 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1660 640 0 0 {name=l100 lab=last_second}
T {three-high pull-down} 1840 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 640 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 610 0 1 {name=l101 lab=last_gate}
C {lab_pin.sym} 2260 670 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2260 640 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2220 640 0 0 {name=l104 lab=hold_b}
T {three-high pull-down} 2400 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M27 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l106 lab=mode_top}
C {lab_pin.sym} 20 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=mode_in}
T {two-high pull-up} 160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=M28 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 580 830 0 1 {name=l110 lab=mode_top}
C {lab_pin.sym} 580 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l112 lab=count}
T {two-high pull-up} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 800 0 0 {name=M29 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l113 lab=mode_top}
C {lab_pin.sym} 1140 830 0 1 {name=l114 lab=mode_first}
C {lab_pin.sym} 1140 800 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1100 800 0 0 {name=l116 lab=clk}
T {clock next to the output against charge sharing} 1280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=M30 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l117 lab=mode_first}
C {lab_pin.sym} 1700 830 0 1 {name=l118 lab=mode_low}
C {lab_pin.sym} 1700 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1660 800 0 0 {name=l120 lab=mode_in}
T {two-high pull-down} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 800 0 0 {name=M31 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l121 lab=mode_low}
C {lab_pin.sym} 2260 830 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2260 800 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l124 lab=count}
T {two-high pull-down} 2400 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M32 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2820 830 0 1 {name=l126 lab=mode_second}
C {lab_pin.sym} 2820 800 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l128 lab=clk}
T {precharge, one gate load} 2960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M33 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 lab=mode_second}
C {lab_pin.sym} 20 990 0 1 {name=l130 lab=mode_eval}
C {lab_pin.sym} 20 960 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l132 lab=mode_first}
T {two-high evaluate stack} 160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=M34 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l133 lab=mode_eval}
C {lab_pin.sym} 580 990 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 580 960 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l136 lab=clk}
T {two-high evaluate stack} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 960 0 0 {name=M35 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1140 990 0 1 {name=l138 lab=mode_gate}
C {lab_pin.sym} 1140 960 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1100 960 0 0 {name=l140 lab=hold}
T {in series with the output pull-up} 1280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M36 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l141 lab=mode_gate}
C {lab_pin.sym} 1700 990 0 1 {name=l142 lab=mode_b}
C {lab_pin.sym} 1700 960 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l144 lab=mode_second}
T {two-high pull-up sets the rise time} 1840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l145 lab=mode_b}
C {lab_pin.sym} 2260 990 0 1 {name=l146 lab=mode_hold}
C {lab_pin.sym} 2260 960 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l148 lab=clk}
T {two-high pull-down} 2400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l149 lab=mode_hold}
C {lab_pin.sym} 2820 990 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2780 960 0 0 {name=l152 lab=mode_second}
T {two-high pull-down} 2960 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l153 lab=mode_b}
C {lab_pin.sym} 20 1150 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l155 lab=vss}
C {lab_pin.sym} -20 1120 0 0 {name=l156 lab=hold}
T {minimum, static reset only} 160 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M40 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l158 lab=count_b}
C {lab_pin.sym} 20 1280 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l160 lab=count}
T {fan-up to the output inverter} 160 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1280 0 0 {name=M41 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l161 lab=count_b}
C {lab_pin.sym} 580 1310 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 580 1280 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l164 lab=count}
T {fan-up to the output inverter} 720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1280 0 0 {name=M42 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 1140 1310 0 1 {name=l166 lab=out}
C {lab_pin.sym} 1140 1280 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1100 1280 0 0 {name=l168 lab=count_b}
T {drives the next cell's clock in about 40 ps} 1280 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1280 0 0 {name=M43 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l169 lab=out}
C {lab_pin.sym} 1700 1310 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1700 1280 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1660 1280 0 0 {name=l172 lab=count_b}
T {drives the next cell's clock in about 40 ps} 1840 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1280 0 0 {name=M44 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1250 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2260 1310 0 1 {name=l174 lab=mode_out}
C {lab_pin.sym} 2260 1280 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2220 1280 0 0 {name=l176 lab=mode_b}
T {drives the previous cell and the early gate} 2400 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1280 0 0 {name=M45 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l177 lab=mode_out}
C {lab_pin.sym} 2820 1310 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 2820 1280 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2780 1280 0 0 {name=l180 lab=mode_b}
T {drives the previous cell and the early gate} 2960 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M46 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l182 lab=swallow_stack}
C {lab_pin.sym} 20 1440 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l184 lab=mode_b}
T {two-high pull-up, half a cycle to settle} 160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1440 0 0 {name=M47 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1410 0 1 {name=l185 lab=swallow_stack}
C {lab_pin.sym} 580 1470 0 1 {name=l186 lab=swallow}
C {lab_pin.sym} 580 1440 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 540 1440 0 0 {name=l188 lab=program_b}
T {two-high pull-up, half a cycle to settle} 720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 1 {name=l189 lab=swallow}
C {lab_pin.sym} 1140 1470 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1140 1440 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l192 lab=mode_b}
T {two-high pull-up, half a cycle to settle} 1280 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l193 lab=swallow}
C {lab_pin.sym} 1700 1470 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 1700 1440 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 1660 1440 0 0 {name=l196 lab=program_b}
T {two-high pull-up, half a cycle to settle} 1840 1430 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=mode_in}
C {ipin.sym} -400 80 0 0 {name=p3 lab=program_b}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 160 0 0 {name=p5 lab=hold_b}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {opin.sym} -400 240 0 0 {name=p7 lab=mode_out}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
