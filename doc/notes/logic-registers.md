# Logic top and registers

`laitro_logic` holds the APB register block and the loop control, and it is the top for the reset test and the OpenROAD flow. The co-simulation wrappers instantiate `laitro_control` directly and tie the register values, while the loop model instantiates `laitro_logic` and writes its registers over APB. Everything runs on the logic clock, the inverted reference, so an APB master clocked by the reference sees its setup phase sampled 5 ns after its own edge, and the read data is registered in the setup phase, ready for the access phase. `pready` is always high, and the block has no `pslverr`.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | logic clock, the inverted reference from the reference buffer |
| rst_n | input | 1 | asynchronous reset, released through a two-flop synchroniser |
| psel, penable, pwrite | input | 1 each | APB control |
| paddr | input | 6 | byte address, bits 1:0 ignored |
| pwdata | input | 32 | write data |
| prdata | output | 32 | read data |
| pready | output | 1 | always high |
| lock | output | 1 | lock indicator |
| early | input | 1 | bang-bang detector, high when the divided edge leads |
| first | input | 1 | arbiter, high when the divided edge came first |
| up, down | input | 1 each | PFD outputs |
| band | output | 5 | DCO band |
| fine_therm | output | 31 | fine DAC, thermometer lines of fine[7:3] |
| fine_bin | output | 3 | fine DAC, binary fine[2:0] |
| dtc_code | output | 8 | DTC code |
| modulus | output | 3 | divide ratio minus 8 |
| divider_reset | output | 1 | divider hold, high in reset |
| dco_enable | output | 1 | high from reset on |

## Register map

| Address | Name | Access | Bits | Field | Reset value |
|---|---|---|---|---|---|
| 0x00 | CHANNEL | read, write | 19:0 | N.frac in 4.16 fixed point, clamped to 8.0..10.0 | 0x9F333 (9.95) |
| 0x04 | CONTROL | read, write | 0 | lms_enable | 1 |
| | | | 1 | preset_start: start in tracking from the presets, with no band search; a loss while on the presets runs the search | 0 |
| 0x08 | PRESET | read, write | 4:0 | preset_band | 16 |
| | | | 15:8 | preset_fine | 128 |
| | | | 27:16 | preset_k (Tref/LSB) | 1429 |
| 0x0C | GAINS | read, write | 5:0 | alpha_track, 1/64 LSB | 2 |
| | | | 11:8 | beta_track, LSB | 2 |
| | | | 21:16 | alpha_acquire, 1/64 LSB | 32 |
| | | | 27:24 | beta_acquire, LSB | 15 |
| 0x10 | STATUS | read | 0 | lock | |
| | | | 1 | cal_fail | |
| | | | 2 | clamped: the last channel write was out of range | 0 |
| | | | 12:8 | band | |
| | | | 23:16 | fine code | |
| 0x14 | CALIBRATION | read | 11:0 | k, integer part | |
| | | | 23:16 | band step in fine LSB, measured by the search or taken from STEP | |
| 0x18 | STEP | read, write | 7:0 | preset band step in fine LSB, for the preset start | 48 |

Unused bits and unmapped addresses read 0. A channel word below 0x80000 is written as 8.0 and one above 0xA0000 as 10.0, including words with any of bits 31:20 set, and `clamped` is set. The next in-range write clears it. The presets and `preset_start` act only when the loop leaves reset, because the sequencer reads them in its settling count. A channel write acts at once, as described in logic-control.md.

With no write at all the IP runs the band search and locks at 9.95 with LMS on. `tests/test_rtl_registers.py` checks the reset values, read-back, the status fields and the clamping with its flag (`tests/rtl/registers_tb.sv`).
