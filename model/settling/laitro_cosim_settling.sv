`timescale 1ns/1ps

// d_cosim wrapper of the settling run: the real logic and the behavioural divider, whose
// DCO clock (in[31]) comes from the fitted oscillator in the deck
module laitro_cosim_settling (
  input  logic [31:0] in,
  output logic [27:0] out
);

  logic [4:0]  band;
  logic [30:0] fine_therm;
  logic [2:0]  fine_bin;
  logic [2:0]  modulus;
  logic        divider_reset;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        dco_enable;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  fine;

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
    // LMS is off, so that its start-up gear does not move k while the loop slews back from the step
    .lms_enable    (1'b0),
    .preset_start  (1'b1),
    .alpha_track   (6'd2),
    .beta_track    (4'd2),
    .alpha_acquire (6'd32),
    .beta_acquire  (4'd15),
    .band          (band),
    .fine_therm    (fine_therm),
    .fine_bin      (fine_bin),
    .dtc_code      (out[8:1]),
    .modulus       (modulus),
    .divider_reset (divider_reset),
    .dco_enable    (dco_enable),
    .lock          (out[9]),
    .cal_fail      (out[10]),
    .status_fine      (status_fine),
    .status_k         (status_k),
    .status_band_step (status_band_step)
  );

  assign fine = 8'($countones(fine_therm)) * 8'd8 + {5'd0, fine_bin};

  divider_fit divider (
    .dco     (in[31]),
    .reset   (divider_reset),
    .modulus (modulus),
    .out     (out[0])
  );

  assign out[18:11] = fine;
  assign out[23:19] = band;
  assign out[26:24] = modulus;
  assign out[27] = divider_reset;

endmodule
