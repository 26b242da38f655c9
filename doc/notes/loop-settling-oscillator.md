# Behavioural oscillator inside d_cosim crashed ngspice

The first settling run modelled the DCO and divider together in SystemVerilog with real delays, built by
vlnggen with `--timing`. The model ran correctly as a Verilator binary, but ngspice aborted with a double free
at the start of the transient when it loaded the same code as a d_cosim library. We did not find the cause.

The oscillator is now an XSPICE d_osc whose control voltage is band × 256 + fine, with the DCO bench's frequencies
at fine codes 0, 128 and 255 of every band as its table. Only the divider's counter stays in the cosim library,
which needs no delays, and the divider latency fitted from the transistor run rides on the d_cosim output delay.
