* d_osc's initial phase across a change of control: run with ngspice -b, once for each init_phase
* At 0.5 GHz until 5.2 ns and 1 GHz after it, the sixth rising edge does not move by init_phase / 360 of a period:
* 0, 90 and 180 degrees give 8.025, 7.895 and 8.525 ns (ngspice 45, 21 December 2026).
vc c 0 pwl(0 0 5.2n 0 5.21n 1)
.model o d_osc(cntl_array=[0 1] freq_array=[0.5e9 1e9] duty_cycle=0.5 init_phase=90 rise_delay=1p fall_delay=1p)
ao c d o
.model b dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)
ab [d] [v] b
.tran 1p 12n
.control
run
meas tran r6 when v(v)=0.5 rise=6
.endc
.end
