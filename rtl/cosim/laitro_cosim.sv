`timescale 1ns/1ps

// d_cosim wrapper with one vector each way, since vlnggen reorders ports
module laitro_cosim (
  input  logic [30:0] in,
  output logic [53:0] out
);

  laitro_control control (
    .clk           (in[0]),
    .rst_n         (in[1]),
    .early         (in[2]),
    .first         (in[3]),
    .up            (in[4]),
    .down          (in[5]),
    .preset_band   (in[10:6]),
    .preset_fine   (in[18:11]),
    .preset_k      (in[30:19]),
    .channel       (20'h9F333),
    .band          (out[4:0]),
    .fine_therm    (out[35:5]),
    .fine_bin      (out[38:36]),
    .dtc_code      (out[46:39]),
    .modulus       (out[49:47]),
    .divider_reset (out[50]),
    .dco_enable    (out[51]),
    .lock          (out[52]),
    .cal_fail      (out[53])
  );

endmodule
