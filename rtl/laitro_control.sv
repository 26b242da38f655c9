`timescale 1ns/1ps

// Laitro loop logic, clocked by the inverted reference. The sequencer starts the loop from
// presets or by the band search and PFD acquisition, the filter steers band and fine code from
// the detector's sign, and the modulator and LMS set the divider's modulus and the DTC code.
// Channels near an integer are replaced by one 0.05 away until LMS has settled.
module laitro_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        first,
  input  logic        up,
  input  logic        down,
  input  logic [19:0] channel,
  input  logic        lms_enable,
  input  logic        preset_start,
  input  logic [4:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [11:0] preset_k,
  input  logic [7:0]  preset_step,
  input  logic [5:0]  alpha_track,
  input  logic [3:0]  beta_track,
  input  logic [5:0]  alpha_acquire,
  input  logic [3:0]  beta_acquire,
  output logic [4:0]  band,
  output logic [30:0] fine_therm,
  output logic [2:0]  fine_bin,
  output logic [7:0]  dtc_code,
  output logic [2:0]  modulus,
  output logic        divider_reset,
  output logic        dco_enable,
  output logic        lock,
  output logic        cal_fail,
  output logic [7:0]  status_fine,
  output logic [11:0] status_k,
  output logic [7:0]  status_band_step
);

  // Channel writes within 2^-10 are tracked, and those of 1/16 or more restart the band search
  localparam logic [19:0] TRACK_RANGE  = 20'd64;
  localparam logic [19:0] SEARCH_RANGE = 20'd4096;
  localparam logic [15:0] NEAR_LOW     = 16'h0CCD;
  localparam logic [15:0] NEAR_HIGH    = 16'hF333;

  logic reset_n;

  reset_synchroniser reset_synchroniser (.clk, .rst_n, .reset_n);

  // Arbiter and PFD inputs
  // They have no fixed phase to the logic clock during the search and acquisition, so they are
  // registered once here and nothing else in the logic sees them raw.
  logic first_seen, up_seen, down_seen;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      first_seen <= 1'b0;
      up_seen    <= 1'b0;
      down_seen  <= 1'b0;
    end else begin
      first_seen <= first;
      up_seen    <= up;
      down_seen  <= down;
    end
  end

  logic       load, search_start, acquire, acquire_start, track, gear_acquire, mask, released, from_presets;

  // Working channel
  // Until LMS has settled, a channel within 0.05 of an integer is replaced by one 0.05 away,
  // because near an integer the residue wraps too seldom for LMS to converge. A start from
  // presets keeps the written channel, since its codes and k were set for it.
  logic        lms_settled, near_integer;
  logic        near_written, calibrating;
  logic [19:0] calibration_channel, working_channel, channel_in_use;
  logic [19:0] channel_change;
  logic        changed, searching, stranded, retune, research;

  assign near_written        = (channel[15:0] < NEAR_LOW) || (channel[15:0] > NEAR_HIGH);
  assign calibrating         = lms_enable && !lms_settled && near_written && !preset_start;
  assign calibration_channel = {channel[19:16], channel[15] ? NEAR_HIGH : NEAR_LOW};
  assign working_channel     = calibrating ? calibration_channel : channel;

  // The channel in use is the one that the search, acquisition or tracking runs for. A write
  // during the search or acquisition restarts the search at once, and one in tracking is tracked,
  // re-acquired or searched again by its size. A write equal to the channel in use changes nothing.
  assign channel_change = (working_channel > channel_in_use) ? working_channel - channel_in_use
                                                             : channel_in_use - working_channel;
  assign searching = !(load || acquire || track);
  assign changed   = working_channel != channel_in_use;
  assign retune    = changed && track && channel_change >= TRACK_RANGE && channel_change < SEARCH_RANGE;
  assign research  = (changed && (searching || acquire || (track && channel_change >= SEARCH_RANGE))) || stranded;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      channel_in_use <= 20'd0;
    else if (load || changed)
      channel_in_use <= working_channel;
  end

  // Sequencing
  logic       search_busy, search_done, search_hold, long_ramp;
  logic       band_trial;
  logic [1:0] release_cycles;
  logic [4:0] search_band;
  logic [7:0] search_fine;
  logic       sequencer_hold;
  logic       acquire_sign;
  logic       band_up, band_down;
  logic       lost, steady, holding, slipping, paired_off;
  logic [13:0] integrator;

  // An integrator at a rail with no band left to step can't be helped by tracking or acquisition
  assign stranded = track && ((integrator == {8'd255, 6'd0} && band == 5'd31) || (integrator == 14'd0 && band == 5'd0));

  // Move from the calibration channel
  // Once LMS has settled the loop moves to the written channel inside tracking, in an
  // acquisition-gear window like that of a band step. The integrator is moved ahead by the
  // channel change at a nominal 0.45 MHz per fine LSB (111/32768 LSB per channel LSB at
  // 100 MHz), and the window takes up the DCO's spread of fine gain.
  localparam logic [6:0] MOVE_GAIN = 7'd111;

  logic        calibrating_before, move, move_up;
  logic [11:0] move_scaled;
  logic [7:0]  move_fine, moved_fine;
  logic [8:0]  moved_sum;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      calibrating_before <= 1'b0;
    else
      calibrating_before <= calibrating;
  end

  assign move         = retune && calibrating_before;
  assign move_up      = working_channel > channel_in_use;
  assign move_scaled  = 12'((27'(channel_change) * 27'(MOVE_GAIN)) >> 15);
  assign move_fine    = (move_scaled > 12'd255) ? 8'd255 : move_scaled[7:0];
  assign moved_sum    = move_up ? {1'b0, integrator[13:6]} + {1'b0, move_fine}
                                : {1'b0, integrator[13:6]} - {1'b0, move_fine};
  assign moved_fine   = !moved_sum[8] ? moved_sum[7:0] : move_up ? 8'd255 : 8'd0;

  // The PFD decides while one of its outputs is still high, and the arbiter otherwise
  assign acquire_sign = (up_seen != down_seen) ? down_seen : first_seen;

  sequencer sequencer (
    .clk           (clk),
    .rst_n         (reset_n),
    .preset_start  (preset_start),
    .preset_band   (preset_band),
    .search_done   (search_done),
    .search_band   (search_band),
    .acquire_sign  (acquire_sign),
    .lost          (lost),
    .paired_off    (paired_off),
    .steady        (steady),
    .retune        (retune),
    .move          (move),
    .research      (research),
    .band_up       (band_up),
    .band_down     (band_down),
    .band          (band),
    .dco_enable    (dco_enable),
    .divider_reset (sequencer_hold),
    .load          (load),
    .search_start  (search_start),
    .acquire       (acquire),
    .acquire_start (acquire_start),
    .track         (track),
    .gear_acquire  (gear_acquire),
    .mask          (mask),
    .released      (released),
    .from_presets  (from_presets)
  );

  // Band step learnt from each band step in tracking
  // The integrator before the jump and after the acquisition gear has settled hold the same
  // frequency, so their difference is the true step of that pair of bands.
  logic [7:0] fine_before, step_learnt;
  logic       learning, learn;

  assign step_learnt = (fine_before > integrator[13:6]) ? fine_before - integrator[13:6]
                                                          : integrator[13:6] - fine_before;
  assign learn       = learning && track && !mask && steady;

  // A window that ran out before the loop was steady teaches nothing
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      fine_before <= 8'd128;
      learning    <= 1'b0;
    end else if (track && !mask && (band_up || band_down)) begin
      fine_before <= integrator[13:6];
      learning    <= 1'b1;
    end else if (!track || (learning && !mask)) begin
      learning    <= 1'b0;
    end
  end

  band_search band_search (
    .clk          (clk),
    .rst_n        (reset_n),
    .start        (search_start || (searching && research)),
    .release_idle (preset_start),
    .load         (load),
    .preset_step  (preset_step),
    .learn        (learn),
    .step_learnt  (step_learnt),
    .early        (early),
    .first        (first_seen),
    .up           (up_seen),
    .busy         (search_busy),
    .done         (search_done),
    .hold         (search_hold),
    .long_ramp    (long_ramp),
    .band_trial   (band_trial),
    .release_cycles (release_cycles),
    .band         (search_band),
    .fine         (search_fine),
    .band_step    (status_band_step)
  );

  // Divider hold of the band search
  // A band trial is released on the reference edge by the one flop of the logic that runs on
  // the falling logic edge. A fine trial and the final release are released on the logic edge,
  // half a reference period earlier, with a first period a few DCO cycles long.
  logic hold_on_reference;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      hold_on_reference <= 1'b1;
    else
      hold_on_reference <= search_hold;
  end

  assign divider_reset = sequencer_hold || (band_trial ? hold_on_reference : search_hold);

  // Loop filter and fine DAC
  // While LMS is learning towards its settled state the tracking gear runs at half its
  // proportional step, because the smaller limit cycle lets the detector's sign follow the DTC's
  // gain error more often. A frozen or disabled LMS learns nothing, so it keeps the full step.
  // So does a band step of more than 96 LSB. The filter doubles its gains there for a fine LSB of
  // under half the usual frequency, and halving them again leaves a limit cycle too small to
  // follow the DCO's flicker, whose long runs of equal signs then hold LMS back.
  localparam logic [7:0] STEP_SLOW = 8'd96;

  logic [3:0] beta_calibrating;
  logic       learning_gain;

  assign learning_gain    = lms_enable && !lms_settled && !near_integer && status_band_step <= STEP_SLOW;
  assign beta_calibrating = (learning_gain && beta_track >= 4'd2) ? beta_track >> 1 : beta_track;

  logic [7:0]  filter_fine, fine;
  logic        filter_sign, filter_load;
  logic [7:0]  load_fine;

  assign filter_sign = acquire ? acquire_sign : early;
  assign filter_load = load || search_done || move;
  assign load_fine   = move ? moved_fine : search_done ? search_fine : preset_start ? preset_fine : 8'd128;

  loop_filter loop_filter (
    .clk           (clk),
    .rst_n         (reset_n),
    .sign          (filter_sign),
    .load          (filter_load),
    .load_fine     (load_fine),
    .run           (acquire || (track && !released)),
    .acquire       (gear_acquire),
    .far           (acquire && (up_seen || down_seen)),
    .step_enable   (acquire || (track && !mask)),
    .wide          (acquire_start),
    .settling      (acquire),
    .band          (band),
    .band_step     (status_band_step),
    .alpha_track   (alpha_track),
    .beta_track    (beta_calibrating),
    .alpha_acquire (alpha_acquire),
    .beta_acquire  (beta_acquire),
    .fine          (filter_fine),
    .integrator    (integrator),
    .band_up       (band_up),
    .band_down     (band_down)
  );

  assign fine        = search_busy ? search_fine : filter_fine;
  assign status_fine = fine;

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
    .channel (working_channel),
    .modulus (modulus_update),
    .residue (residue)
  );

  // The code takes two stages from the residue, so the modulus waits one stage
  // to keep each code one update behind the modulus that leaves with it.
  // While a search trial holds the divider, the modulus sets the trial's first period. A band
  // trial's is one DCO cycle short (except at modulus 0), which cancels part of the release
  // delay and of the wait for the first DCO edge. A fine trial's and the final release's are
  // longer by the search's release cycles, to make up for their earlier release.
  logic [3:0] modulus_held;

  assign modulus_held = band_trial ? {1'b0, modulus_update} - 4'd1 : {1'b0, modulus_update} + {2'b0, release_cycles};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      modulus <= 3'd0;
    else if (search_busy && search_hold && !(band_trial && modulus_update == 3'd0))
      modulus <= modulus_held[3] ? 3'd7 : modulus_held[2:0];
    else
      modulus <= modulus_update;
  end

  dtc_calibration dtc_calibration (
    .clk           (clk),
    .rst_n         (reset_n),
    .channel       (working_channel),
    .residue       (residue),
    .early         (early),
    .load          (load),
    .adapt         (track && (!mask || gear_acquire) && lms_enable && !slipping),
    .holding       (holding),
    .weighted      (calibrating),
    .override      (search_busy),
    .override_long (long_ramp),
    .preset_k      (preset_k),
    .code          (dtc_code),
    .settled       (lms_settled),
    .near_integer  (near_integer),
    .k_value       (status_k),
    .cal_fail      (cal_fail)
  );

  // Lock
  lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (reset_n),
    .run        (track),
    .mask       (mask),
    .gear       (gear_acquire),
    .early      (early),
    .up_seen    (up_seen),
    .down_seen  (down_seen),
    .lms_ready  (((lms_settled && !cal_fail) || near_integer || !lms_enable) && !calibrating),
    .retune     (retune || research),
    .integrator (integrator),
    .steady     (steady),
    .holding    (holding),
    .lock       (lock),
    .from_presets (from_presets),
    .lost       (lost),
    .slipping   (slipping),
    .paired_off (paired_off)
  );

endmodule
