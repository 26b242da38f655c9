* Laitro multi-modulus divider: three 2/3 cells, retiming, modulus register

.subckt divider clk modulus0 modulus1 modulus2 reset out vdd vss
xretime clk count0 count1 mode2 reset out load hold hold_b vdd vss divider_retime
xmodulus modulus0 modulus1 modulus2 load hold program0_b program1_b program2_b vdd vss divider_modulus

* Vaucher chain, the last cell's mode input tied high
xcell0 clk mode1 program0_b hold hold_b count0 mode0 vdd vss divider_cell
xcell1 count0 mode2 program1_b hold hold_b count1 mode1 vdd vss divider_cell
xcell2 count1 vdd program2_b hold hold_b count2 mode2 vdd vss divider_cell

* wire estimates, 0.1 fF/um
* clk about 40 um across cell 0 and the retiming cell
cwire_clk clk vss 4f
* between adjacent cells about 20 um, to the retiming cell about 30 um
cwire_count0 count0 vss 3f
cwire_count1 count1 vss 3f
cwire_mode1 mode1 vss 2f
cwire_mode2 mode2 vss 3f
* load to the modulus register, about 30 um
cwire_load load vss 3f
* hold and hold_b reach every flop, about 80 um each
cwire_hold hold vss 8f
cwire_hold_b hold_b vss 8f
* register to cells about 30 um each
cwire_program0_b program0_b vss 3f
cwire_program1_b program1_b vss 3f
cwire_program2_b program2_b vss 3f
.ends
