v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference buffer} -200 -120 0 0 0.4 0.4 {}
T {inv_4: drives inv_8 plus the logic clock and the DTC clear} 0 50 0 0 0.2 0.2 {}
T {inv_8: bbpd clock (about 15 fF), PFD and arbiter flops, bias clock, 30 fF of wire} 200 50 0 0 0.2 0.2 {}
T {about 200 um of met2 to the bbpd, PFD and bias} 400 -80 0 0 0.2 0.2 {}
T {about 200 um of met2 to the logic clock pin and the DTC} 100 -80 0 0 0.2 0.2 {}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=ref_in}
C {opin.sym} -100 -40 0 0 {name=p2 lab=ref}
C {opin.sym} -100 -10 0 0 {name=p3 lab=clk_logic}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 50 0 0 {name=p5 lab=vss}
C {sky130_stdcells/inv_4.sym} 40 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=clk_logic}
C {sky130_stdcells/inv_8.sym} 240 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 200 0 0 0 {name=l3 lab=clk_logic}
C {lab_pin.sym} 280 0 0 1 {name=l4 lab=ref}
C {capa.sym} 420 -20 0 0 {name=cwire_ref value=30f}
C {lab_pin.sym} 420 -50 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 420 10 0 0 {name=l6 lab=vss}
C {capa.sym} 120 -20 0 0 {name=cwire_clk_logic value=30f}
C {lab_pin.sym} 120 -50 0 0 {name=l7 lab=clk_logic}
C {lab_pin.sym} 120 10 0 0 {name=l8 lab=vss}
