# Loop logic

The loop logic (`laitro_control`) runs on the inverted reference, so its rising edge comes 5 ns after each reference edge. At that edge it samples the detector's `early`, updates the loop filter, the modulator and the DTC calibration, and presents new band, fine, DTC code and modulus to the analog blocks. Every output is a flop output with an asynchronous reset, and `rst_n` is released through a two-flop synchroniser.

| Module | Function |
|---|---|
| `laitro_control` | top, reset synchroniser |
| `sequencer` | settling count, preset loading, divider release, tracking |
| `loop_filter` | PI filter on the bang-bang sign with a gear input |
| `thermometer_decoder` | registers `fine[7:3]` as 31 thermometer lines and `fine[2:0]` as `fine_bin` on the same edge |
| `modulator` | first-order accumulator on the 16-bit fraction, modulus and residue |
| `dtc_calibration` | reciprocal of N.frac, code = k(1 − r)/N.frac, sign-sign LMS on k, calibration failure |
| `lock_detect` | first lock and loss of lock |

## Start-up

After `rst_n` rises the synchroniser needs two edges. The sequencer then enables the DCO, holds the divider in reset and loads `preset_band`, `preset_fine` and `preset_k` for 16 cycles. The divider is released on the 18th logic edge after `rst_n` rises, and from that edge on the loop tracks with the filter in its tracking gear. The band search, the PFD acquisition and the hand-over will be further states of the same state machine. The PFD inputs (`first`, `up`, `down`) are not used yet.

During reset the outputs are band 16, fine 128, DTC code 0, modulus 0, `divider_reset` high and `dco_enable` low.

## Loop filter

The integrator I is held as 8.6 fixed point between 0 and 255.0, so one integrator step of 1 is 1/64 LSB. With s = +1 when `early` is set, each edge does I ← I − αs and fine = round(I) − βs, saturated to 0..255.

| Gear | β (LSB) | α (LSB) |
|---|---|---|
| tracking | 1 | 1/64 |
| acquisition | 4 | 1/4 |

The acquisition gains are placeholders until the acquisition is designed. Both outcomes of the update are computed from registered state and `early` only selects one of them, because `early` settles 0.3 ns after the reference edge and so has only 4.7 ns to reach the thermometer and integrator flops. The fine code therefore changes on the same logic edge that samples the detector, with no further pipeline stage.

## Modulator and DTC code

The accumulator adds the fraction at every edge. The carry gives modulus = N − 8 + carry, and the sum that stays in the accumulator is the residue r of that update. The modulator registers both on the same edge.

The code is computed from the residue in two register stages (partial products, then their sum with rounding and saturation), and the modulus passes one extra register in `laitro_control` on its way out. The residue path thus has one register more than the modulus path, and the code that leaves at an edge belongs to the update made one edge before the one whose modulus leaves with it. That earlier update set the period that ends at the divider edge the code will ramp. The modulator runs open loop, so the extra latency costs nothing.

Take 9.95 (fraction 0xF333) as an example. The residue falls by 0.05 each update, so consecutive codes step up by about 7 at k = 1428. Every twentieth update has no carry, and the modulus leaving with the code of the update before it is 1 instead of 2.

| Quantity | Format | At 9.95, k = 1428 |
|---|---|---|
| 1/N.frac | 2^18/N.frac, 16 bits, from N.frac to 10 fraction bits | 26348 |
| gain = k/N.frac | 10.4, from the integer part of k, two stages | 143.5 |
| 1 − r | inverted top 12 bits of r with a half-LSB bit appended | |
| code | round(gain × (1 − r)), saturated to 255 | 7 at r = 0.95 |

The reciprocal comes from a radix-4 restoring divider that starts whenever the channel differs from the one last divided and finishes 8 cycles later. Until then the old reciprocal is used. After reset it is 0, so the code stays 0 for the first 13 edges after the synchronised reset releases (the division, the two gain stages and the two code stages), which is inside the settling count. A channel below 8.0 gets the largest reciprocal.

## Calibration

LMS adapts k = Tref/LSB with k ← k + μ·s·sign(r − 1/2), using the residue that produced the code the detector has just judged. We scale the step by N.frac (μ·N.frac in units of k), so μ is the change of the code at r = 0. The fast gear (μ = 1/4) runs until `lock` is first asserted and the slow gear (μ = 1/64) from then on. k carries 6 fraction bits. At 9.95 the fast step is 2.48 and the slow step 0.14 in units of k, because the slow step uses only the integer part of N.frac.

k is held between 256 and 2560. Above 2560 the code at r = 0 exceeds 255 on every channel up to 10.0, and below 256 the LSB would be over 39 ps. LMS stops while the fraction is zero, and the failure count holds with it.

`cal_fail` is set when k stays within 32 of either limit for 256 consecutive updates, and stays set until reset. The guard band is needed because a k that is pinned still steps away from its limit now and then, which would restart an exact count. Note that on low channels a DTC can run out of range (code clipped at 255) without k reaching 2560, and that is not flagged.

## Lock detection

Lock is declared after 64 consecutive tracking cycles in which the integrator stays within ±4 LSB of its value at the start of the window and no run of equal signs is longer than 12. A longer run or a larger drift restarts the window. Once locked, a run of 64 equal signs clears `lock` and a new window starts. Loss of lock is therefore armed only after the first lock. The detector registers `early` before counting, so `lock` follows the signs one cycle later than the filter does.

## Co-simulation

`rtl/cosim/laitro_cosim.sv` wraps the logic for `d_cosim` with one input and one output vector, because vlnggen does not keep the port order. The channel is tied to 9.95 (20'h9F333).

| Vector | Bits, most significant first |
|---|---|
| `in[30:0]` | `preset_k[11:0]`, `preset_fine[7:0]`, `preset_band[4:0]`, `down`, `up`, `first`, `early`, `rst_n`, `clk` |
| `out[53:0]` | `cal_fail`, `lock`, `dco_enable`, `divider_reset`, `modulus[2:0]`, `dtc_code[7:0]`, `fine_bin[2:0]`, `fine_therm[30:0]`, `band[4:0]` |

`make cosim` builds `build/cosim/laitro_cosim.so`. In the instance the first node of each vector is its most significant bit:

```
.model laitro d_cosim(simulation="./laitro_cosim.so" delay=500p)
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)
alogic [din30 din29 ... din1 din0] [dout53 dout52 ... dout1 dout0] laitro
```

Here `din0` is the logic clock and `dout0` is `band[0]`. The library name must stay lower case because ngspice lowers the case of the path, and a deck that runs elsewhere should link the library into its run folder.
