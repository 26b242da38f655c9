`timescale 1ns/1ps

// Laitro loop logic, clocked by the inverted reference
module laitro_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        first,
  input  logic        up,
  input  logic        down,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [11:0] preset_k,
  input  logic [19:0] channel,
  output logic [4:0]  band,
  output logic [30:0] fine_therm,
  output logic [2:0]  fine_bin,
  output logic [7:0]  dtc_code,
  output logic [2:0]  modulus,
  output logic        divider_reset,
  output logic        dco_enable,
  output logic        lock,
  output logic        cal_fail
);

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // The PFD and arbiter inputs serve the acquisition states, which are not built yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic pfd_unused;
  assign pfd_unused = first ^ up ^ down;
  /* verilator lint_on UNUSEDSIGNAL */

  // Sequencing
  logic load, track, acquire;

  sequencer sequencer (
    .clk           (clk),
    .rst_n         (reset_n),
    .preset_band   (preset_band),
    .band          (band),
    .dco_enable    (dco_enable),
    .divider_reset (divider_reset),
    .load          (load),
    .track         (track),
    .acquire       (acquire)
  );

  // Loop filter and fine DAC
  logic [7:0]  fine;
  logic [13:0] integrator;

  loop_filter loop_filter (
    .clk         (clk),
    .rst_n       (reset_n),
    .early       (early),
    .load        (load),
    .run         (track),
    .acquire     (acquire),
    .preset_fine (preset_fine),
    .fine        (fine),
    .integrator  (integrator)
  );

  thermometer_decoder thermometer_decoder (
    .clk        (clk),
    .rst_n      (reset_n),
    .fine       (fine),
    .fine_therm (fine_therm),
    .fine_bin   (fine_bin)
  );

  // Modulator and DTC calibration
  logic [2:0]  modulus_update;
  logic [15:0] residue;

  modulator modulator (
    .clk     (clk),
    .rst_n   (reset_n),
    .channel (channel),
    .modulus (modulus_update),
    .residue (residue)
  );

  // The code takes two stages from the residue, so the modulus waits one stage
  // to keep each code one update behind the modulus that leaves with it.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      modulus <= 3'd0;
    else
      modulus <= modulus_update;
  end

  dtc_calibration dtc_calibration (
    .clk      (clk),
    .rst_n    (reset_n),
    .channel  (channel),
    .residue  (residue),
    .early    (early),
    .load     (load),
    .adapt    (track),
    .lock     (lock),
    .preset_k (preset_k),
    .code     (dtc_code),
    .cal_fail (cal_fail)
  );

  // Lock
  lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (reset_n),
    .run        (track),
    .early      (early),
    .integrator (integrator),
    .lock       (lock)
  );

endmodule
