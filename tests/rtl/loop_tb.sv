`timescale 1ps/1fs

// Behavioural loop around laitro_control for the RTL tests: a linear band table, a counting
// divider, a linear DTC, the tri-state PFD with its arbiter and a latched bang-bang detector.
module loop_tb;

  real    reference_ps = 10000.0;
  real    settle_ps = 1500.0;
  real    release_ps = 600.0;
  real    band0_mhz = 700.0;
  real    band_mhz = 10.815;
  real    kdco_mhz = 0.45;
  real    dtc_t0_ps = 2085.0;
  real    dtc_lsb_ps = 7.0;
  real    channel_value = 9.95;
  real    write_value = 9.95;
  real    second_value = 9.95;
  real    step_ps = 0.0;
  real    drift_mhz = 0.0;
  integer cycles = 2000;
  integer write_cycle = -1;
  integer second_cycle = -1;
  integer step_cycle = -1;
  integer preset = 0;
  integer band_preset = 16;
  integer fine_preset = 128;
  integer k_preset = 1429;
  integer step_preset = 48;
  integer trace = 0;
  integer alpha_acquire = 32;
  integer beta_acquire = 15;

  // Logic
  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        early = 1'b0, first = 1'b0, up = 1'b0, down = 1'b0;
  logic [19:0] channel;
  logic [4:0]  band;
  logic [30:0] fine_therm;
  logic [2:0]  fine_bin;
  logic [7:0]  dtc_code, status_fine, status_band_step;
  logic [2:0]  modulus;
  logic        divider_reset, dco_enable, lock, cal_fail;
  logic [11:0] status_k;

  laitro_control control (
    .clk, .rst_n, .early, .first, .up, .down, .channel,
    .lms_enable (1'b1), .preset_start (preset[0]),
    .preset_band (band_preset[4:0]), .preset_fine (fine_preset[7:0]), .preset_k (k_preset[11:0]), .preset_step (step_preset[7:0]),
    .alpha_track (6'd2), .beta_track (4'd2), .alpha_acquire (alpha_acquire[5:0]), .beta_acquire (beta_acquire[3:0]),
    .band, .fine_therm, .fine_bin, .dtc_code, .modulus, .divider_reset, .dco_enable,
    .lock, .cal_fail, .status_fine, .status_k, .status_band_step
  );

  // Controls reach the blocks settle_ps after the logic edge
  logic [4:0] band_applied = 5'd16;
  logic [7:0] fine_applied = 8'd128;
  logic [7:0] code_applied = 8'd0;
  logic [2:0] modulus_applied = 3'd0;
  logic       reset_applied = 1'b1;

  always @(band)          band_applied <= #(settle_ps) band;
  always @(fine_therm or fine_bin) fine_applied <= #(settle_ps) 8'($countones(fine_therm)) * 8'd8 + {5'd0, fine_bin};
  always @(dtc_code)      code_applied <= #(settle_ps) dtc_code;
  always @(modulus)       modulus_applied <= #(settle_ps) modulus;
  always @(divider_reset) reset_applied <= #(release_ps) divider_reset;

  integer cycle = 0;

  // Reference and logic clock
  real reference_shift = 0.0;  // never negative
  integer reference_count = 0;
  logic reference = 1'b0;

  initial begin
    forever begin
      #(reference_ps / 2.0) reference = 1'b1;
      clk = 1'b0;
      #(reference_ps / 2.0) reference = 1'b0;
      clk = 1'b1;
    end
  end

  // DCO
  // From presets the DCO pauses once, after the first trip, so that the next trip comes
  // about start_error_ps late, as the loop bench starts
  real start_error_ps = 100.0;
  real pause_ps = 0.0;
  bit  aligned = 1'b0;

  logic dco = 1'b0;
  real  dco_mhz;

  task automatic run_dco();
    forever begin
      dco_mhz = band0_mhz + drift_mhz * cycle + band_mhz * band_applied + kdco_mhz * fine_applied;
      #(5.0e5 / dco_mhz) dco = ~dco;
      if (pause_ps > 0.0) begin
        #(pause_ps);
        pause_ps = 0.0;
      end
    end
  endtask

  initial begin
    #(100.0);
    run_dco();
  end

  // Divider
  logic       divider_out = 1'b0;
  logic       running = 1'b0;
  logic [3:0] count = 4'd0;
  logic [2:0] held = 3'd0;

  always @(posedge dco) begin
    if (reset_applied) begin
      running <= 1'b0;
      divider_out <= 1'b0;
    end else if (!running) begin
      running <= 1'b1;
      held <= modulus_applied;
      count <= 4'd1;
    end else if (count == 4'd8 + {1'b0, held}) begin
      held <= modulus_applied;
      count <= 4'd1;
      divider_out <= 1'b1;
    end else begin
      count <= count + 4'd1;
      if (count == 4'd3)
        divider_out <= 1'b0;
    end
  end

  // DTC, latch and detectors
  logic latch = 1'b0;
  real  last_reference_time = 0.0;
  real  edge_error = 0.0;
  real  last_error = 0.0;
  real  step_jump = 0.0;
  real  trip_time;

  always @(posedge divider_out) begin
    #(dtc_t0_ps - code_applied * dtc_lsb_ps);
    trip_time = $realtime;
    latch = 1'b1;
    if (up) begin
      up = 1'b0;
      first = 1'b0;
    end else begin
      down = 1'b1;
    end
    edge_error = trip_time - last_reference_time;
    if (edge_error > reference_ps / 2.0)
      edge_error = edge_error - reference_ps;
    if (preset && !aligned) begin
      aligned = 1'b1;
      pause_ps = start_error_ps - edge_error;
      if (pause_ps < 0.0)
        pause_ps = pause_ps + reference_ps;
    end
  end

  always @(posedge reference) begin
    #(reference_shift);
    last_reference_time = $realtime;
    early <= #300 latch;
    if (down) begin
      down = 1'b0;
      first = 1'b1;
    end else begin
      up = 1'b1;
    end
  end

  // Logic edge: record the cycle and clear the latch
  integer first_lock = -1;
  integer lock_cycles = 0;
  integer losses = 0;
  integer cal_fail_cycle = -1;
  integer search_band = -1;
  integer search_end = -1;
  integer handover_cycle = -1;
  real    worst_late = 0.0;
  real    worst_locked = 0.0;
  real    worst_while_locked = 0.0;
  integer lock_drop = -1;
  integer relock = -1;
  integer first_band = -1;
  integer k_at_lock = -1;
  real    worst_early = 0.0;
  logic   last_lock = 1'b0;

  always @(posedge clk) begin
    #1;
    latch = 1'b0;
    if (rst_n) begin
      cycle = cycle + 1;
      if (lock && first_lock < 0)
        first_lock = cycle;
      if (last_lock && !lock)
        losses = losses + 1;
      if (!last_lock && lock && losses > 0 && relock < 0)
        relock = cycle;
      if (first_lock >= 0 && (edge_error > worst_locked || -edge_error > worst_locked))
        worst_locked = (edge_error > 0.0) ? edge_error : -edge_error;
      if (first_lock == cycle) begin
        first_band = band;
        k_at_lock = status_k;
      end
      if (lock && cycle > first_lock + 2 && (edge_error > worst_while_locked || -edge_error > worst_while_locked))
        worst_while_locked = (edge_error > 0.0) ? edge_error : -edge_error;
      if (write_cycle >= 0 && cycle > write_cycle && !lock && lock_drop < 0)
        lock_drop = cycle - write_cycle;
      last_lock = lock;
      if (cal_fail && cal_fail_cycle < 0)
        cal_fail_cycle = cycle;
      if (control.sequencer.state == 3'd2 && handover_cycle < 0 && search_band < 0) begin
        search_band = band;
        search_end = cycle;
      end
      // Largest fall of the edge error from one cycle to the next, just after the reference step
      if (step_cycle >= 0 && cycle > step_cycle && cycle <= step_cycle + 4 && edge_error - last_error < step_jump)
        step_jump = edge_error - last_error;
      last_error = edge_error;
      if (cycle > cycles - 200) begin
        lock_cycles = lock_cycles + lock;
        if (edge_error > worst_late)
          worst_late = edge_error;
        if (edge_error < worst_early)
          worst_early = edge_error;
      end
      if (trace)
        $display("trace %0d state %0d band %0d fine %0d code %0d error %.1f early %0d first %0d up %0d down %0d lock %0d settled %0d k %0d",
                 cycle, control.sequencer.state, band, status_fine, dtc_code, edge_error, early, first, up, down,
                 lock, control.lms_settled, status_k);
      if (cycle == write_cycle)
        channel = 20'($rtoi(write_value * 65536.0 + 0.5));
      if (cycle == second_cycle)
        channel = 20'($rtoi(second_value * 65536.0 + 0.5));
      if (cycle == step_cycle)
        reference_shift = reference_shift + step_ps;
    end
  end

  initial begin
    void'($value$plusargs("channel=%f", channel_value));
    void'($value$plusargs("write=%f", write_value));
    void'($value$plusargs("write_cycle=%d", write_cycle));
    void'($value$plusargs("second=%f", second_value));
    void'($value$plusargs("second_cycle=%d", second_cycle));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("preset_band=%d", band_preset));
    void'($value$plusargs("preset_fine=%d", fine_preset));
    void'($value$plusargs("preset_k=%d", k_preset));
    void'($value$plusargs("preset_step=%d", step_preset));
    void'($value$plusargs("band0_mhz=%f", band0_mhz));
    void'($value$plusargs("band_mhz=%f", band_mhz));
    void'($value$plusargs("kdco_mhz=%f", kdco_mhz));
    void'($value$plusargs("dtc_lsb_ps=%f", dtc_lsb_ps));
    void'($value$plusargs("dtc_t0_ps=%f", dtc_t0_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    void'($value$plusargs("release_ps=%f", release_ps));
    void'($value$plusargs("drift_mhz=%f", drift_mhz));
    void'($value$plusargs("alpha_acquire=%d", alpha_acquire));
    void'($value$plusargs("beta_acquire=%d", beta_acquire));
    channel = 20'($rtoi(channel_value * 65536.0 + 0.5));

    #(2.0 * reference_ps + 1000.0) rst_n = 1'b1;
    wait (cycle == cycles);
    $display("cycles = %0d", cycle);
    $display("first_lock_cycle = %0d", first_lock);
    $display("lock_end = %0d", lock);
    $display("lock_cycles_end = %0d", lock_cycles);
    $display("lock_losses = %0d", losses);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_fail_cycle = %0d", cal_fail_cycle);
    $display("search_band = %0d", search_band);
    $display("band = %0d", band);
    $display("fine = %0d", status_fine);
    $display("band_step = %0d", status_band_step);
    $display("search_end_cycle = %0d", search_end);
    $display("k = %0d", status_k);
    $display("worst_late_ps = %.1f", worst_late);
    $display("worst_after_lock_ps = %.1f", worst_locked);
    $display("step_jump_ps = %.1f", step_jump);
    $display("relock_cycle = %0d", relock);
    $display("worst_while_locked_ps = %.1f", worst_while_locked);
    $display("lock_drop_cycles = %0d", lock_drop);
    $display("band_at_lock = %0d", first_band);
    $display("k_at_lock = %0d", k_at_lock);
    $display("worst_early_ps = %.1f", worst_early);
    $finish;
  end

endmodule
