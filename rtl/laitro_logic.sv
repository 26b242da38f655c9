`timescale 1ns/1ps

// Laitro logic top: the APB registers and the loop control on the logic clock
module laitro_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        lock,
  input  logic        early,
  input  logic        first,
  input  logic        up,
  input  logic        down,
  output logic [4:0]  band,
  output logic [30:0] fine_therm,
  output logic [2:0]  fine_bin,
  output logic [7:0]  dtc_code,
  output logic [2:0]  modulus,
  output logic        divider_reset,
  output logic        dco_enable
);

  logic [19:0] channel;
  logic        lms_enable, preset_start;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [11:0] preset_k;
  logic [7:0]  preset_step;
  logic [5:0]  alpha_track, alpha_acquire;
  logic [3:0]  beta_track, beta_acquire;
  logic        cal_fail;
  logic [7:0]  status_fine, status_band_step;
  logic [11:0] status_k;

  registers registers (
    .clk           (clk),
    .rst_n         (rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .channel       (channel),
    .lms_enable    (lms_enable),
    .preset_start  (preset_start),
    .preset_band   (preset_band),
    .preset_fine   (preset_fine),
    .preset_k      (preset_k),
    .preset_step   (preset_step),
    .alpha_track   (alpha_track),
    .beta_track    (beta_track),
    .alpha_acquire (alpha_acquire),
    .beta_acquire  (beta_acquire),
    .lock          (lock),
    .cal_fail      (cal_fail),
    .band          (band),
    .fine          (status_fine),
    .k             (status_k),
    .band_step     (status_band_step)
  );

  laitro_control control (
    .clk              (clk),
    .rst_n            (rst_n),
    .early            (early),
    .first            (first),
    .up               (up),
    .down             (down),
    .channel          (channel),
    .lms_enable       (lms_enable),
    .preset_start     (preset_start),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .preset_k         (preset_k),
    .preset_step      (preset_step),
    .alpha_track      (alpha_track),
    .beta_track       (beta_track),
    .alpha_acquire    (alpha_acquire),
    .beta_acquire     (beta_acquire),
    .band             (band),
    .fine_therm       (fine_therm),
    .fine_bin         (fine_bin),
    .dtc_code         (dtc_code),
    .modulus          (modulus),
    .divider_reset    (divider_reset),
    .dco_enable       (dco_enable),
    .lock             (lock),
    .cal_fail         (cal_fail),
    .status_fine      (status_fine),
    .status_k         (status_k),
    .status_band_step (status_band_step)
  );

endmodule
