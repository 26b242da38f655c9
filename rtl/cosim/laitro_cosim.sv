`timescale 1ns/1ps

// d_cosim wrapper with one vector each way, since vlnggen reorders ports
module laitro_cosim (
  input  logic [30:0] in,
  output logic [53:0] out
);

  // Status outputs serve the register block only
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0]  status_fine, status_band_step;
  logic [11:0] status_k;
  /* verilator lint_on UNUSEDSIGNAL */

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
    .preset_step   (8'd48),
    .channel       (20'h9F333),
    .lms_enable    (1'b1),
    .preset_start  (1'b1),
    .alpha_track   (6'd2),
    .beta_track    (4'd2),
    .alpha_acquire (6'd32),
    .beta_acquire  (4'd15),
    .band          (out[4:0]),
    .fine_therm    (out[35:5]),
    .fine_bin      (out[38:36]),
    .dtc_code      (out[46:39]),
    .modulus       (out[49:47]),
    .divider_reset (out[50]),
    .dco_enable    (out[51]),
    .lock          (out[52]),
    .cal_fail      (out[53]),
    .status_fine      (status_fine),
    .status_k         (status_k),
    .status_band_step (status_band_step)
  );

endmodule
