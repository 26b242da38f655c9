# Co-simulation outputs above bit 31

The first build of the co-simulation library returned wrong values on the upper 22 bits of the 54-bit output vector. A test module that shifted a one through all 54 outputs showed bit 32 following bit 0, bit 33 following bit 1 and so on up to bit 53.

The cause is the shim that vlnggen compiles around the Verilated model. It tests each output bit with `1 << i`, which is an `int` shift, so for bits 32 and up the result is undefined and on this host wraps to bit i − 32. Inputs are not affected because the input vector has 31 bits.

We keep the single 54-bit vector and build from a corrected shim. `make cosim` copies the installed shim into `build/cosim/src` with every `1 <<` changed to `1ULL <<`, and runs vlnggen from `build/cosim`, where it finds that copy before the installed one. The same shift test then read all 54 bits correctly, and so did the deck that decodes band, fine, DTC code, modulus and the status bits from the library.
