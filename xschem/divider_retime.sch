v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retiming and reset synchroniser} -400 -120 0 0 0.4 0.4 {}
T {reset input and synchroniser} -20 -75 0 0 0.3 0.3 {}
T {early <= mode2 AND count1 AND NOT count0, true in the cycle before mode0 rises} -20 725 0 0 0.3 0.3 {}
T {retiming on the falling then the rising clk edge} -20 1205 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=reset_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=reset}
T {first inverter, minimum load on the driver} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=reset_b}
C {lab_pin.sym} 580 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=reset}
T {first inverter, minimum load on the driver} 720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l10 lab=sample_top}
C {lab_pin.sym} 1140 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=reset_b}
T {two-high pull-up} 1280 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l13 lab=sample_top}
C {lab_pin.sym} 1700 30 0 1 {name=l14 lab=sample_first}
C {lab_pin.sym} 1700 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=clk}
T {two-high pull-up, clock next to the output} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l17 lab=sample_first}
C {lab_pin.sym} 2260 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 2260 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l20 lab=reset_b}
T {single pull-down} 2400 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M6 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l22 lab=sample_second}
C {lab_pin.sym} 2820 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=clk}
T {precharge, one gate load} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M7 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 lab=sample_second}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=sample_eval}
C {lab_pin.sym} 20 160 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l28 lab=sample_first}
T {two-high evaluate stack} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l29 lab=sample_eval}
C {lab_pin.sym} 580 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 160 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l32 lab=clk}
T {two-high evaluate stack} 720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 160 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1140 190 0 1 {name=l34 lab=reset_sampled}
C {lab_pin.sym} 1140 160 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1100 160 0 0 {name=l36 lab=sample_second}
T {output pull-up} 1280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 160 0 0 {name=M10 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l37 lab=reset_sampled}
C {lab_pin.sym} 1700 190 0 1 {name=l38 lab=sample_hold}
C {lab_pin.sym} 1700 160 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1660 160 0 0 {name=l40 lab=clk}
T {two-high pull-down} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 160 0 0 {name=M11 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l41 lab=sample_hold}
C {lab_pin.sym} 2260 190 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2260 160 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2220 160 0 0 {name=l44 lab=sample_second}
T {two-high pull-down} 2400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 160 0 0 {name=M12 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2820 190 0 1 {name=l46 lab=clk_b}
C {lab_pin.sym} 2820 160 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2780 160 0 0 {name=l48 lab=clk}
T {clocks the falling-edge flops} 2960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M13 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=clk_b}
C {lab_pin.sym} 20 350 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l52 lab=clk}
T {clocks the falling-edge flops} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 320 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 350 0 1 {name=l54 lab=release_top}
C {lab_pin.sym} 580 320 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 320 0 0 {name=l56 lab=reset_sampled}
T {two-high pull-up} 720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 320 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l57 lab=release_top}
C {lab_pin.sym} 1140 350 0 1 {name=l58 lab=release_first}
C {lab_pin.sym} 1140 320 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1100 320 0 0 {name=l60 lab=clk_b}
T {two-high pull-up, clock next to the output} 1280 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l61 lab=release_first}
C {lab_pin.sym} 1700 350 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1700 320 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1660 320 0 0 {name=l64 lab=reset_sampled}
T {single pull-down} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 320 0 0 {name=M17 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2260 350 0 1 {name=l66 lab=release_second}
C {lab_pin.sym} 2260 320 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2220 320 0 0 {name=l68 lab=clk_b}
T {precharge, one gate load} 2400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=M18 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l69 lab=release_second}
C {lab_pin.sym} 2820 350 0 1 {name=l70 lab=release_eval}
C {lab_pin.sym} 2820 320 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2780 320 0 0 {name=l72 lab=release_first}
T {two-high evaluate stack} 2960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M19 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l73 lab=release_eval}
C {lab_pin.sym} 20 510 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l76 lab=clk_b}
T {two-high evaluate stack} 160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 480 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 580 510 0 1 {name=l78 lab=release_b}
C {lab_pin.sym} 580 480 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l80 lab=release_second}
T {output pull-up} 720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=M21 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l81 lab=release_b}
C {lab_pin.sym} 1140 510 0 1 {name=l82 lab=release_hold}
C {lab_pin.sym} 1140 480 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l84 lab=clk_b}
T {two-high pull-down} 1280 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l85 lab=release_hold}
C {lab_pin.sym} 1700 510 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=release_second}
T {two-high pull-down} 1840 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 480 0 0 {name=M23 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2260 510 0 1 {name=l90 lab=hold}
C {lab_pin.sym} 2260 480 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2220 480 0 0 {name=l92 lab=release_b}
T {low threshold ignores the dip of release_b, fast release} 2400 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=M24 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l93 lab=hold}
C {lab_pin.sym} 2820 510 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2780 480 0 0 {name=l96 lab=release_b}
T {low threshold ignores the dip of release_b, fast release} 2960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M25 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l98 lab=hold_b}
C {lab_pin.sym} 20 640 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l100 lab=hold}
T {drives about 25 reset gates} 160 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 640 0 0 {name=M26 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l101 lab=hold_b}
C {lab_pin.sym} 580 670 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 580 640 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 640 0 0 {name=l104 lab=hold}
T {drives about 25 reset gates} 720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l106 lab=early_b}
C {lab_pin.sym} 20 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l108 lab=mode2}
T {has two DCO cycles to settle} 160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 800 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 580 830 0 1 {name=l110 lab=early_b}
C {lab_pin.sym} 580 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 800 0 0 {name=l112 lab=count1}
T {has two DCO cycles to settle} 720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l113 lab=early_b}
C {lab_pin.sym} 1140 830 0 1 {name=l114 lab=early_b_stack}
C {lab_pin.sym} 1140 800 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1100 800 0 0 {name=l116 lab=mode2}
T {has two DCO cycles to settle} 1280 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l117 lab=early_b_stack}
C {lab_pin.sym} 1700 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1700 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1660 800 0 0 {name=l120 lab=count1}
T {has two DCO cycles to settle} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 800 0 0 {name=M31 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 770 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2260 830 0 1 {name=l122 lab=early_top}
C {lab_pin.sym} 2260 800 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l124 lab=early_b}
T {three-high pull-up} 2400 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=M32 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l125 lab=early_top}
C {lab_pin.sym} 2820 830 0 1 {name=l126 lab=early_mid}
C {lab_pin.sym} 2820 800 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l128 lab=count0}
T {three-high pull-up} 2960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M33 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l129 lab=early_mid}
C {lab_pin.sym} 20 990 0 1 {name=l130 lab=early_first}
C {lab_pin.sym} 20 960 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l132 lab=clk}
T {clock next to the output against charge sharing} 160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 960 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l133 lab=early_first}
C {lab_pin.sym} 580 990 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 580 960 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l136 lab=early_b}
T {single pull-down} 720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 960 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 930 0 1 {name=l137 lab=early_first}
C {lab_pin.sym} 1140 990 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1140 960 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l140 lab=count0}
T {single pull-down} 1280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 960 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1700 990 0 1 {name=l142 lab=early_second}
C {lab_pin.sym} 1700 960 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1660 960 0 0 {name=l144 lab=clk}
T {precharge, one gate load} 1840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 960 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 930 0 1 {name=l145 lab=early_second}
C {lab_pin.sym} 2260 990 0 1 {name=l146 lab=early_eval}
C {lab_pin.sym} 2260 960 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2220 960 0 0 {name=l148 lab=early_first}
T {two-high evaluate stack} 2400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l149 lab=early_eval}
C {lab_pin.sym} 2820 990 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2820 960 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2780 960 0 0 {name=l152 lab=clk}
T {two-high evaluate stack} 2960 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M39 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l154 lab=early_gate}
C {lab_pin.sym} 20 1120 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l156 lab=hold}
T {in series with the output pull-up} 160 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1120 0 0 {name=M40 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1090 0 1 {name=l157 lab=early_gate}
C {lab_pin.sym} 580 1150 0 1 {name=l158 lab=early}
C {lab_pin.sym} 580 1120 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 540 1120 0 0 {name=l160 lab=early_second}
T {two-high pull-up sets the rise time} 720 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1120 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1090 0 1 {name=l161 lab=early}
C {lab_pin.sym} 1140 1150 0 1 {name=l162 lab=early_hold}
C {lab_pin.sym} 1140 1120 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1100 1120 0 0 {name=l164 lab=clk}
T {two-high pull-down} 1280 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1120 0 0 {name=M42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1090 0 1 {name=l165 lab=early_hold}
C {lab_pin.sym} 1700 1150 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1700 1120 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1660 1120 0 0 {name=l168 lab=early_second}
T {two-high pull-down} 1840 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1120 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1090 0 1 {name=l169 lab=early}
C {lab_pin.sym} 2260 1150 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2260 1120 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2220 1120 0 0 {name=l172 lab=hold}
T {minimum, static reset only} 2400 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l174 lab=late_top}
C {lab_pin.sym} 20 1280 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l176 lab=early}
T {two-high pull-up} 160 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1280 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1250 0 1 {name=l177 lab=late_top}
C {lab_pin.sym} 580 1310 0 1 {name=l178 lab=late_first}
C {lab_pin.sym} 580 1280 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 540 1280 0 0 {name=l180 lab=clk_b}
T {two-high pull-up, clock next to the output} 720 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 1 {name=l181 lab=late_first}
C {lab_pin.sym} 1140 1310 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1140 1280 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1100 1280 0 0 {name=l184 lab=early}
T {single pull-down} 1280 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1280 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1700 1310 0 1 {name=l186 lab=late_second}
C {lab_pin.sym} 1700 1280 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l188 lab=clk_b}
T {precharge, one gate load} 1840 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1280 0 0 {name=M48 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1250 0 1 {name=l189 lab=late_second}
C {lab_pin.sym} 2260 1310 0 1 {name=l190 lab=late_eval}
C {lab_pin.sym} 2260 1280 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2220 1280 0 0 {name=l192 lab=late_first}
T {two-high evaluate stack} 2400 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1280 0 0 {name=M49 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 1 {name=l193 lab=late_eval}
C {lab_pin.sym} 2820 1310 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 2820 1280 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2780 1280 0 0 {name=l196 lab=clk_b}
T {two-high evaluate stack} 2960 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M50 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l198 lab=late_b}
C {lab_pin.sym} 20 1440 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l200 lab=late_second}
T {output pull-up} 160 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1440 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1410 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 580 1470 0 1 {name=l202 lab=late_b}
C {lab_pin.sym} 580 1440 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 540 1440 0 0 {name=l204 lab=hold_b}
T {minimum, static reset only} 720 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1440 0 0 {name=M52 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1410 0 1 {name=l205 lab=late_b}
C {lab_pin.sym} 1140 1470 0 1 {name=l206 lab=late_hold}
C {lab_pin.sym} 1140 1440 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l208 lab=clk_b}
T {three-high pull-down} 1280 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1440 0 0 {name=M53 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 1 {name=l209 lab=late_hold}
C {lab_pin.sym} 1700 1470 0 1 {name=l210 lab=late_gate}
C {lab_pin.sym} 1700 1440 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1660 1440 0 0 {name=l212 lab=late_second}
T {three-high pull-down} 1840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1440 0 0 {name=M54 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1410 0 1 {name=l213 lab=late_gate}
C {lab_pin.sym} 2260 1470 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 2260 1440 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2220 1440 0 0 {name=l216 lab=hold_b}
T {three-high pull-down} 2400 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1440 0 0 {name=M55 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 2820 1470 0 1 {name=l218 lab=load}
C {lab_pin.sym} 2820 1440 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2780 1440 0 0 {name=l220 lab=late_b}
T {low threshold ignores the dip of late_b at each clk_b edge} 2960 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M56 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l221 lab=load}
C {lab_pin.sym} 20 1630 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l223 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l224 lab=late_b}
T {low threshold ignores the dip of late_b at each clk_b edge} 160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 580 1630 0 1 {name=l226 lab=retime_top}
C {lab_pin.sym} 580 1600 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=l228 lab=late_b}
T {two-high pull-up} 720 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1600 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l229 lab=retime_top}
C {lab_pin.sym} 1140 1630 0 1 {name=l230 lab=retime_first}
C {lab_pin.sym} 1140 1600 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1100 1600 0 0 {name=l232 lab=clk}
T {two-high pull-up, clock next to the output} 1280 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l233 lab=retime_first}
C {lab_pin.sym} 1700 1630 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 1700 1600 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1660 1600 0 0 {name=l236 lab=late_b}
T {single pull-down} 1840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1600 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2260 1630 0 1 {name=l238 lab=retime_second}
C {lab_pin.sym} 2260 1600 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2220 1600 0 0 {name=l240 lab=clk}
T {precharge, one gate load} 2400 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 1 {name=l241 lab=retime_second}
C {lab_pin.sym} 2820 1630 0 1 {name=l242 lab=retime_eval}
C {lab_pin.sym} 2820 1600 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2780 1600 0 0 {name=l244 lab=retime_first}
T {two-high evaluate stack} 2960 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l245 lab=retime_eval}
C {lab_pin.sym} 20 1790 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l247 lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l248 lab=clk}
T {two-high evaluate stack} 160 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1760 0 0 {name=M63 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1730 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 580 1790 0 1 {name=l250 lab=retime_gate}
C {lab_pin.sym} 580 1760 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 540 1760 0 0 {name=l252 lab=hold}
T {in series with the output pull-up} 720 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1760 0 0 {name=M64 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 1 {name=l253 lab=retime_gate}
C {lab_pin.sym} 1140 1790 0 1 {name=l254 lab=retimed}
C {lab_pin.sym} 1140 1760 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1100 1760 0 0 {name=l256 lab=retime_second}
T {two-high pull-up sets the rise time} 1280 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=M65 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l257 lab=retimed}
C {lab_pin.sym} 1700 1790 0 1 {name=l258 lab=retime_hold}
C {lab_pin.sym} 1700 1760 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1660 1760 0 0 {name=l260 lab=clk}
T {two-high pull-down} 1840 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1760 0 0 {name=M66 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1730 0 1 {name=l261 lab=retime_hold}
C {lab_pin.sym} 2260 1790 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2260 1760 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2220 1760 0 0 {name=l264 lab=retime_second}
T {two-high pull-down} 2400 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1760 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l265 lab=retimed}
C {lab_pin.sym} 2820 1790 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2820 1760 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2780 1760 0 0 {name=l268 lab=hold}
T {minimum, static reset only} 2960 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M68 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l270 lab=out_b}
C {lab_pin.sym} 20 1920 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l272 lab=retimed}
T {fan-up to the output inverter} 160 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1920 0 0 {name=M69 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1890 0 1 {name=l273 lab=out_b}
C {lab_pin.sym} 580 1950 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 580 1920 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 540 1920 0 0 {name=l276 lab=retimed}
T {fan-up to the output inverter} 720 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1920 0 0 {name=M70 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1890 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1140 1950 0 1 {name=l278 lab=out}
C {lab_pin.sym} 1140 1920 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1100 1920 0 0 {name=l280 lab=out_b}
T {drives the DTC start input} 1280 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1920 0 0 {name=M71 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l281 lab=out}
C {lab_pin.sym} 1700 1950 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1700 1920 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1660 1920 0 0 {name=l284 lab=out_b}
T {drives the DTC start input} 1840 1910 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=count0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=count1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=mode2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=reset}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {opin.sym} -400 240 0 0 {name=p7 lab=load}
C {opin.sym} -400 280 0 0 {name=p8 lab=hold}
C {opin.sym} -400 320 0 0 {name=p9 lab=hold_b}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
