* Laitro analog top: reference path, bias, DCO, divider, DTC, detectors and clock buffer

.subckt laitro_analog ref_in clk_logic early first up down band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 modulus0 modulus1 modulus2 divider_reset dco_enable
+ clk_out vdda vssa

* reference and bias
xref ref_in ref clk_logic vdda vssa reference_buffer
xbias ref vbp_dco vbp_dtc vdda vssa bias

* oscillator and core clock
xdco vbp_dco dco_enable band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15 ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 dco_out vdda vssa dco
xbuf dco_out clk_out vdda vssa clock_buffer

* feedback path
xdiv dco_out modulus0 modulus1 modulus2 divider_reset div_out vdda vssa divider
xdtc div_out dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 clk_logic vbp_dtc dtc_out trip vdda vssa dtc

* detectors
xbbpd ref dtc_out early vdda vssa bbpd
xpfd ref trip up down first vdda vssa pfd

* Wire estimates between blocks at about 0.15 fF a micrometre of second metal, for lengths of a placement in
* signal order (reference buffer and bias, DCO, divider, DTC, detectors). A drawn top replaces them.
cwire_clk_logic clk_logic vssa 30f
cwire_vbp_dco vbp_dco vssa 38f
cwire_vbp_dtc vbp_dtc vssa 38f
cwire_dco_out dco_out vssa 23f
cwire_div_out div_out vssa 15f
cwire_dtc_out dtc_out vssa 9f
cwire_trip trip vssa 9f

.ends
