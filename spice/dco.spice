* Laitro ring DCO

.subckt dco vbias enable band0 band1 band2 band3 band4
+ ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12 ft13 ft14 ft15
+ ft16 ft17 ft18 ft19 ft20 ft21 ft22 ft23 ft24 ft25 ft26 ft27 ft28 ft29 ft30
+ fb0 fb1 fb2 out vdd vss

* ring, one side per phase
xstage1 a3 b3 b1 a1 vtop vgate foot vdd vss dco_stage
xstage2 a1 b1 b2 a2 vtop vgate foot vdd vss dco_stage
xstage3 a2 b2 b3 a3 vtop vgate foot vdd vss dco_stage

* band bank
xband0 band0 a1 b1 a2 b2 a3 b3 vdd vss dco_band_bit m=1 units=1
xband1 band1 a1 b1 a2 b2 a3 b3 vdd vss dco_band_bit m=2 units=2
xband2 band2 a1 b1 a2 b2 a3 b3 vdd vss dco_band_bit m=4 units=4
xband3 band3 a1 b1 a2 b2 a3 b3 vdd vss dco_band_bit m=8 units=8
xband4 band4 a1 b1 a2 b2 a3 b3 vdd vss dco_band_bit m=16 units=16

* fine DAC
xfine_therm0 ft0 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm1 ft1 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm2 ft2 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm3 ft3 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm4 ft4 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm5 ft5 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm6 ft6 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm7 ft7 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm8 ft8 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm9 ft9 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm10 ft10 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm11 ft11 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm12 ft12 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm13 ft13 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm14 ft14 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm15 ft15 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm16 ft16 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm17 ft17 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm18 ft18 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm19 ft19 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm20 ft20 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm21 ft21 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm22 ft22 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm23 ft23 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm24 ft24 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm25 ft25 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm26 ft26 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm27 ft27 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm28 ft28 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm29 ft29 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_therm30 ft30 vgate vtop vdump vdd vss dco_dac_unit m=8 units=8
xfine_bin0 fb0 vgate vtop vdump vdd vss dco_dac_unit m=1 units=1
xfine_bin1 fb1 vgate vtop vdump vdd vss dco_dac_unit m=2 units=2
xfine_bin2 fb2 vgate vtop vdump vdd vss dco_dac_unit m=4 units=4

* gate-line driver, footer, dump sink and clock output
xoutput enable vbias a3 b3 vgate vdump foot out vdd vss dco_output

.ends dco
