`timescale 1ns/1ps

// Real-number loop model around laitro_logic. Physical time is kept in real
// picoseconds and advanced from event to event (reference edge, detector sample
// and decision, logic edge, control settling, divider edge, DTC trip), while the
// logic is clocked in simulator time only when its inputs change.
module laitro_model;
  import laitro_model_pkg::*;

  localparam real BBPD_DECISION_PS = 300.0;
  localparam real LOGIC_SETTLE_PS = 1500.0;
  localparam int  RESET_CYCLES = 2;
  localparam int  START_LIMIT = 2000;
  localparam int  RESIDUE_WARMUP = 4;
  localparam int  WRITE_HOLD = 32;
  localparam real RESIDUE_FORGET = 0.875;
  localparam int  LMS_BLOCK = 64;
  localparam real LMS_SETTLED_PCT = 2.0;
  localparam real NEVER = 1.0e30;
  localparam real FALSE_LOCK_PS = 100.0;
  localparam int  FALSE_LOCK_CYCLES = 64;

  // Logic

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        first = 1'b0;
  logic        up = 1'b0;
  logic        down = 1'b0;
  logic [19:0] channel = '0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [4:0]  band;
  logic [30:0] fine_therm;
  logic [2:0]  fine_bin;
  logic [7:0]  dtc_code;
  logic [2:0]  modulus;
  logic        divider_reset;
  logic        dco_enable;
  logic        lock;
  logic        cal_fail;

  // The real top with its register block, so that channel words are clamped and flagged as in the IP
  laitro_logic logic_top (
    .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .lock,
    .early, .first, .up, .down,
    .band, .fine_therm, .fine_bin, .dtc_code, .modulus, .divider_reset, .dco_enable
  );

  assign cal_fail = logic_top.cal_fail;

  // Logic inputs

  // Register writes over APB, one every two logic edges once the register block is out of reset
  localparam logic [5:0] CHANNEL_ADDRESS = 6'h00;
  localparam logic [5:0] CONTROL_ADDRESS = 6'h04;
  localparam logic [5:0] PRESET_ADDRESS  = 6'h08;

  typedef struct {
    logic [5:0]  address;
    logic [31:0] data;
  } apb_write_t;

  apb_write_t apb_queue[$];
  bit apb_setup = 0;

  // Called before each rising logic edge: the access phase of the write set up at the last edge, or the next setup
  task automatic apb_step();
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    if (apb_setup) begin
      psel = 1'b1;
      penable = 1'b1;
      pwrite = 1'b1;
      apb_setup = 0;
      void'(apb_queue.pop_front());
    end else if (apb_queue.size() != 0 && logic_top.registers.reset_n) begin
      psel = 1'b1;
      pwrite = 1'b1;
      paddr = apb_queue[0].address;
      pwdata = apb_queue[0].data;
      apb_setup = 1;
    end
  endtask

  // The sequencer reads the presets in its settling count, so they go in right after the channel
  task automatic load_presets();
    apb_queue.push_back('{CONTROL_ADDRESS, {30'd0, parameters.presets != 0, parameters.lms != 0}});
    apb_queue.push_back('{PRESET_ADDRESS, {4'd0, 12'(parameters.preset_k), 8'(parameters.preset_fine), 3'd0,
                                           5'(parameters.preset_band)}});
  endtask

  // The word is written as it is, so the register block clamps one out of range
  task automatic write_channel(real value);
    apb_queue.push_back('{CHANNEL_ADDRESS, 32'($rtoi(value * 65536.0 + 0.5))});
  endtask

  // The register channel, and the working channel that the logic runs on, which differs from it
  // while the logic calibrates on a channel away from an integer
  task automatic follow_channel();
    channel = logic_top.channel;
    nfrac = logic_top.control.working_channel / 65536.0;
  endtask

  function automatic int register_flag();
    return int'(logic_top.registers.clamped);
  endfunction

  // Control word as seen by the analog blocks
  typedef struct {
    real      time_ps;
    int       band;
    int       fine;
    int       code;
    int       modulus;
    bit       divider_reset;
    bit       dco_enable;
  } controls_t;

  Parameters parameters;
  Dco        dco;
  Dtc        dtc;
  Flicker    flicker;

  controls_t applied, latest;
  controls_t pending[$];

  real now;
  real reference_period;
  real nfrac;
  int  start_cycle = -1;
  int  next_reference = 0;
  int  next_sample = 0;
  int  next_logic = 0;
  bit  decision_due = 0;
  real decision_time;
  int  logic_edges_in_run = 0;

  // DCO phase in cycles at phase_time. The frequency is scale*(target - lag), where the lag is
  // the slow part of the last fine-code steps and scale carries drift and flicker.
  real phase = 0.0;
  real phase_time = 0.0;
  real target_mhz;
  real lag_mhz = 0.0;
  real lag_tau_ps;
  real scale = 1.0;
  real flicker_ps = 0.0;
  real drift_pct = 0.0;
  real drift_per_unit_low, drift_per_unit_high;
  real edge_phase = 0.0;
  int  modulus_register = 0;
  bit  divider_started = 0;
  bit  first_edge_due = 0;
  real first_edge_time;
  longint divider_edges = 0;
  real white_mhz = 0.0;
  real bridge_ps[$];
  real bridge_first = 0.0;

  // DTC and detectors
  bit  trip_due = 0;
  real trip_time;
  bit  dtc_latch = 0;
  bit  bbpd_early = 0;
  bit  bbpd_sample = 0;
  bit  pfd_up = 0;
  bit  pfd_down = 0;
  bit  pfd_first = 0;
  bit  trip_in_window = 0;
  real window_trip_time;

  // Checks and figures
  int  ramps_since_start = 0;
  int  logic_edges_since_ramp = 0;
  real last_logic_time = 0.0;
  int  resyncs = 0;
  real lead = 0.0;
  int  ratios[$];
  int  previous_code = -1;
  real previous_delay;
  int  residue_assertions = 0;
  int  residue_failures = 0;
  int  delay_assertions = 0;
  int  delay_failures = 0;
  int  sequence_failures = 0;
  int  first_lock_cycle = -1;
  int  lock_losses = 0;
  bit  lock_seen = 0;
  int  write_lock_drop = 0;
  int  final_lock_cycle = -1;
  int  band_changes_after_lock = 0;
  int  cycles_locked_outside = 0;
  int  reacquisitions = 0;
  bit  tracking_seen = 0;
  real worst_error_after_lock = 0.0;
  int  code_low = CODES;
  int  code_high = -1;
  real measure_phase = 0.0;
  real measure_time = 0.0;
  real k_first = NOT_A_NUMBER;
  int  k_register_at_lock = -1;
  LineFit residue_fit = new();
  real residue_slope = 0.0;
  LineFit gain_fit = new();
  LineFit block_fit = new();
  LineFit first_fit = new();
  LineFit curve_fit = new();
  int  block_ramps = 0;
  real block_errors[$];
  int  block_ends[$];
  real errors[$];
  int  csv;
  int  edge_file = 0;
  real emitted = -1.0;

  function automatic real reference_time(int index);
    real time_ps;
    time_ps = index * reference_period;
    if (start_cycle >= 0 && index >= start_cycle + parameters.step_cycle)
      time_ps += parameters.step_ps;
    if (parameters.reference_jitter_ps > 0.0)
      time_ps += parameters.reference_jitter_ps * gaussian(parameters.seed, STREAM_REFERENCE, longint'(index));
    return time_ps;
  endfunction

  function automatic real sample_time(int index);
    real time_ps;
    time_ps = reference_time(index) + parameters.bbpd_offset_ps;
    if (parameters.bbpd_noise_ps > 0.0)
      time_ps += parameters.bbpd_noise_ps * gaussian(parameters.seed, STREAM_BBPD, longint'(index));
    return time_ps;
  endfunction

  function automatic int current_cycle();
    return (start_cycle < 0) ? -1 : next_logic - start_cycle;
  endfunction

  // Logic outputs

  function automatic controls_t sample_outputs();
    controls_t sampled;
    sampled.time_ps = now + LOGIC_SETTLE_PS;
    sampled.band = int'(band);
    sampled.fine = $countones(fine_therm) * 8 + int'(fine_bin);
    sampled.code = int'(dtc_code);
    sampled.modulus = int'(modulus);
    sampled.divider_reset = divider_reset;
    sampled.dco_enable = dco_enable;
    return sampled;
  endfunction

  function automatic bit same(controls_t a, controls_t b);
    return a.band == b.band && a.fine == b.fine && a.code == b.code && a.modulus == b.modulus &&
           a.divider_reset == b.divider_reset && a.dco_enable == b.dco_enable;
  endfunction

  // Outputs reach the blocks LOGIC_SETTLE_PS after they change
  task automatic evaluate();
    controls_t sampled;
    #1;
    sampled = sample_outputs();
    if (!same(sampled, latest)) begin
      latest = sampled;
      pending.push_back(sampled);
    end
  endtask

  task automatic drive_detectors();
    early = bbpd_early;
    first = pfd_first;
    up = pfd_up;
    down = pfd_down;
    evaluate();
  endtask

  // DCO

  function automatic real lag_left(real span_ps);
    return (lag_tau_ps > 0.0) ? $exp(-span_ps / lag_tau_ps) : 0.0;
  endfunction

  function automatic real frequency_at(real time_ps);
    return scale * (target_mhz - lag_mhz * lag_left(time_ps - phase_time)) + white_mhz;
  endfunction

  function automatic real phase_at(real time_ps);
    real span, settled;
    if (!applied.dco_enable)
      return phase;
    span = time_ps - phase_time;
    settled = (lag_tau_ps > 0.0) ? lag_mhz * lag_tau_ps * (1.0 - lag_left(span)) : 0.0;
    return phase + scale * 1.0e-6 * (target_mhz * span - settled) + white_mhz * 1.0e-6 * span;
  endfunction

  function automatic real bridge_at(real crossing);
    int index;
    index = int'(crossing - bridge_first);
    return (index >= 0 && index < bridge_ps.size()) ? bridge_ps[index] : 0.0;
  endfunction

  // Output edges between the last advance and this one are placed by linear interpolation,
  // which is exact to well under a femtosecond over the few nanoseconds between events
  function automatic void advance(real time_ps);
    real next;
    next = phase_at(time_ps);
    if (edge_file != 0 && current_cycle() >= parameters.edges_from && next > phase) begin
      real crossing;
      crossing = $floor(phase) + 1.0;
      crossing = (crossing <= emitted) ? emitted + 1.0 : crossing;
      while (crossing <= next) begin
        $fdisplay(edge_file, "%.4f", phase_time + (time_ps - phase_time) * (crossing - phase) / (next - phase) +
                                     bridge_at(crossing));
        emitted = crossing;
        crossing += 1.0;
      end
    end
    phase = next;
    lag_mhz *= lag_left(time_ps - phase_time);
    phase_time = time_ps;
  endfunction

  function automatic real drift_at(int cycle);
    int last;
    real value;
    last = parameters.drift_cycle.size() - 1;
    if (last < 0)
      return 0.0;
    if (cycle <= parameters.drift_cycle[0])
      value = parameters.drift_value[0];
    else if (cycle >= parameters.drift_cycle[last])
      value = parameters.drift_value[last];
    else
      for (int i = 0; i < last; i++)
        if (cycle >= parameters.drift_cycle[i] && cycle < parameters.drift_cycle[i + 1])
          value = parameters.drift_value[i] + (parameters.drift_value[i + 1] - parameters.drift_value[i]) *
                  (cycle - parameters.drift_cycle[i]) / (parameters.drift_cycle[i + 1] - parameters.drift_cycle[i]);
    return value * ((value < 0.0) ? drift_per_unit_low : drift_per_unit_high);
  endfunction

  // Drift and flicker move once a reference cycle
  function automatic void rescale();
    advance(now);
    drift_pct = drift_at(current_cycle());
    if (parameters.dco_flicker_ps > 0.0 || parameters.flicker_tau_ns.size() > 0)
      flicker_ps = flicker.step();
    scale = (1.0 + drift_pct / 100.0) / (1.0 + flicker_ps * target_mhz * 1.0e-6);
  endfunction

  // D(n+1) = D(n) + (8 + modulus)*Tdco, solved on the DCO's phase with two Newton steps
  function automatic real next_divider_edge();
    real goal, time_ps;
    if (first_edge_due)
      return first_edge_time;
    if (!divider_started || applied.divider_reset || !applied.dco_enable)
      return NEVER;
    goal = edge_phase + 8 + modulus_register;
    time_ps = phase_time + (goal - phase) * 1.0e6 / frequency_at(phase_time);
    for (int i = 0; i < 2; i++)
      time_ps += (goal - phase_at(time_ps)) * 1.0e6 / frequency_at(time_ps);
    return (time_ps > now) ? time_ps : now;
  endfunction

  // Figures and failures

  function automatic real lock_time_us(int cycle);
    return (cycle < 0) ? -1.0 : ((start_cycle + cycle - RESET_CYCLES) * reference_period + reference_period / 2.0) * 1.0e-6;
  endfunction

  task automatic report();
    int locked, correction;
    real k_ideal, k_end, k_use;

    locked = locked_cycles(errors);
    correction = correction_cycles(errors, parameters.step_cycle, parameters.step_ps);
    k_ideal = dtc.k_ideal(reference_period);
    k_use = (curve_fit.weight > 2 && curve_fit.spread() > 1.0) ? reference_period / -curve_fit.slope() : k_ideal;
    k_end = (gain_fit.weight > 2 && gain_fit.spread() > 1.0e-3) ? -gain_fit.slope() : NOT_A_NUMBER;

    $display("cycles = %0d", errors.size());
    $display("channel_word = %0d", channel);
    $display("kdco_mhz = %.6g", dco.kdco_mhz(parameters.preset_band));
    $display("dtc_lsb_ps = %.6g", dtc.lsb_ps());
    $display("dtc_k_ideal = %.6g", k_ideal);
    $display("dtc_k_in_use = %.6g", k_use);
    $display("locked_cycles = %0d", locked);
    $display("step_correction_cycles = %0d", correction);
    $display("first_lock_cycle = %0d", first_lock_cycle);
    $display("lock_time_us = %.6g", lock_time_us(first_lock_cycle));
    $display("lock_losses = %0d", lock_losses);
    $display("lock_at_end = %0d", lock);
    $display("write_lock_drop = %0d", write_lock_drop);
    $display("write_lock_us = %.6g", (parameters.write_cycle < 0 || !lock || final_lock_cycle < 0) ? -1.0 :
             (final_lock_cycle > parameters.write_cycle ? final_lock_cycle - parameters.write_cycle : 0) * reference_period * 1.0e-6);
    $display("worst_error_after_lock_ps = %.6g", worst_error_after_lock);
    $display("band_changes_after_lock = %0d", band_changes_after_lock);
    $display("reacquisitions = %0d", reacquisitions);
    $display("dtc_code_span = %0d", (code_high < 0) ? -1 : code_high - code_low);
    $display("output_ratio = %.8g", (measure_time > 0.0 && now > measure_time) ?
             (phase - measure_phase) / (now - measure_time) * reference_period : -1.0);
    $display("register_flag = %0d", register_flag());
    $display("cal_fail = %0d", cal_fail);
    $display("lms_precal_error_pct = %.6g", 100.0 * ((parameters.presets != 0 ? parameters.preset_k : k_first) - k_use) / k_use);
    $display("lms_k_end = %.6g", k_end);
    $display("k_register_end = %0d", logic_top.status_k);
    $display("k_register_at_lock = %0d", k_register_at_lock);
    $display("lms_gain_error_pct = %.6g", 100.0 * (k_end - k_use) / k_use);
    report_settling(k_use);
    $display("residue_assertions = %0d", residue_assertions);
    $display("residue_failures = %0d", residue_failures);
    $display("delay_assertions = %0d", delay_assertions);
    $display("delay_failures = %0d", delay_failures);
    $display("sequence_failures = %0d", sequence_failures);
    $display("residue_resyncs = %0d", resyncs);
  endtask

  // LMS counts as settled at the end of the first block in the final run of blocks whose gain is within 2%
  task automatic report_settling(real k_use);
    int settled, count;
    real error, wander;
    settled = -1;
    for (int i = block_errors.size() - 1; i >= 0; i--) begin
      error = 100.0 * (block_errors[i] - k_use) / k_use;
      if (is_nan(error) || error > LMS_SETTLED_PCT || error < -LMS_SETTLED_PCT)
        break;
      settled = block_ends[i];
    end
    $display("lms_settle_cycles = %0d", settled);
    $display("lms_settle_us = %.6g", (settled < 0) ? -1.0 : settled * reference_period * 1.0e-6);
    error = NOT_A_NUMBER;
    for (int i = 0; i < block_errors.size(); i++)
      if (first_lock_cycle >= 0 && block_ends[i] <= first_lock_cycle)
        error = 100.0 * (block_errors[i] - k_use) / k_use;
    $display("gain_error_at_lock_pct = %.6g", error);

    // Wander of k from block to block over the measured part, which tells the slow gear from the fast
    wander = 0.0;
    count = 0;
    for (int i = 1; i < block_errors.size(); i++)
      if (block_ends[i - 1] >= parameters.measure_from && !is_nan(block_errors[i]) && !is_nan(block_errors[i - 1])) begin
        wander += (block_errors[i] - block_errors[i - 1]) ** 2;
        count++;
      end
    $display("lms_block_wander_pct = %.6g", (count > 0) ? 100.0 * $sqrt(wander / count) / k_use : -1.0);
  endtask

  task automatic assertion_failed(string message);
    $display("model assertion failed at cycle %0d (%.1f ps): %s", current_cycle(), now, message);
    report();
    $fflush();
    $fatal(1, "model assertion failed");
  endtask

  // Divider edge: the modulus register takes the next modulus and the DTC ramp starts

  task automatic divider_edge();
    real delay;
    int code, ratio;

    advance(now);
    if (first_edge_due)
      edge_phase = phase;
    else
      edge_phase += 8 + modulus_register;
    first_edge_due = 0;
    ratio = 8 + modulus_register;
    lead += nfrac - ratio;

    // White period jitter adds up over the DCO cycles of the next divided period, which is given
    // as a frequency offset over that period so that the phase stays continuous
    modulus_register = applied.modulus;
    divider_edges++;
    if (parameters.dco_white_ps > 0.0)
      white_mhz = -parameters.dco_white_ps * target_mhz * target_mhz * 1.0e-6 / $sqrt(8.0 + modulus_register) *
                  gaussian(parameters.seed, STREAM_WHITE, divider_edges);

    // The output edges inside the period carry the rest of that jitter as a Brownian bridge
    // between the divider edges, which the loop never sees. The divider edge may fall between
    // DCO edges, so the first DCO edge of the period is a share of a cycle after it.
    bridge_ps.delete();
    if (parameters.dco_white_ps > 0.0 && edge_file != 0) begin
      real walk, share, span;
      span = 8.0 + modulus_register;
      bridge_first = $floor(edge_phase) + 1.0;
      share = bridge_first - edge_phase;
      walk = 0.0;
      for (int cycle = 0; cycle < 8 + modulus_register; cycle++) begin
        walk += parameters.dco_white_ps * ((cycle == 0) ? $sqrt(share) : 1.0) *
                gaussian(parameters.seed, STREAM_BRIDGE, divider_edges * 16 + longint'(cycle));
        bridge_ps.push_back(walk);
      end
      walk += parameters.dco_white_ps * $sqrt(1.0 - share) * gaussian(parameters.seed, STREAM_BRIDGE, divider_edges * 16 + 15);
      foreach (bridge_ps[cycle])
        bridge_ps[cycle] -= walk * (share + cycle) / span;
    end

    code = applied.code;
    delay = dtc.delay(code);
    trip_due = 1;
    trip_time = now + parameters.divider_latency_ps + delay;
    if (parameters.dtc_noise_ps > 0.0)
      trip_time += parameters.dtc_noise_ps * gaussian(parameters.seed, STREAM_DTC, divider_edges);

    // A divider edge that does not take exactly one settled update, as in a cycle slip,
    // breaks the tie between moduli and codes, so the checks start again after it.
    if (logic_edges_since_ramp != 1 || now < last_logic_time + LOGIC_SETTLE_PS) begin
      if (ramps_since_start >= RESIDUE_WARMUP)
        resyncs++;
      if (ramps_since_start > 0)
        ramps_since_start = 0;
    end
    logic_edges_since_ramp = 0;

    ramps_since_start++;
    if (ramps_since_start == RESIDUE_WARMUP) begin
      lead = 0.0;
      ratios.delete();
      residue_fit.clear();
    end
    if (ramps_since_start >= RESIDUE_WARMUP && parameters.residue_checks != 0)
      check_ramp(code, delay, ratio, ramps_since_start > RESIDUE_WARMUP);
    previous_code = code;
    previous_delay = delay;
  endtask

  // The edge leads its ideal time by r*Tdco, and r(n) = r(n-1) + frac - carry(n) for the update
  // that set the period, so with code = k*(1 - r)/N.frac each ramp's code step must follow
  // (k/N.frac)*(ratio - N.frac) of its own period. The step is fitted on the ratio rather than
  // on N.frac, because the logic may run on a calibration channel other than the one written.
  task automatic check_ramp(int code, real delay, int ratio, bit stepped);
    real predicted, tolerance, step, offset;
    int lowest, highest;

    ratios.push_back(ratio);
    if (ratios.size() > 8)
      void'(ratios.pop_front());
    lowest = ratio;
    highest = ratio;
    foreach (ratios[i]) begin
      lowest = (ratios[i] < lowest) ? ratios[i] : lowest;
      highest = (ratios[i] > highest) ? ratios[i] : highest;
    end
    if (highest - lowest > 1) begin
      sequence_failures++;
      assertion_failed($sformatf("the divider took ratios %0d to %0d within eight periods, more than a first-order accumulator can",
                                 lowest, highest));
    end

    if (previous_code >= 0 && (code - previous_code >= 4 || previous_code - code >= 4)) begin
      delay_assertions++;
      if ((delay - previous_delay) * (code - previous_code) >= 0.0) begin
        delay_failures++;
        assertion_failed($sformatf("the DTC delay went from %.1f to %.1f ps as the code went from %0d to %0d",
                                   previous_delay, delay, previous_code, code));
      end
    end

    // A code held at either end of its range has lost its residue. On channels near an integer
    // the carries are too rare for the fit to keep its slope, so the last slope found stands in.
    if (!stepped || code <= 0 || code >= CODES - 1 || previous_code <= 0 || previous_code >= CODES - 1)
      return;
    step = code - previous_code;
    if (residue_fit.weight >= 4.0) begin
      if (residue_fit.spread() >= 4.0e-3)
        residue_slope = residue_fit.slope();
      offset = ratio - residue_fit.sum_x / residue_fit.weight;
      if (residue_slope == 0.0 && (offset > 0.5 || offset < -0.5)) begin
        residue_fit.add(ratio, step, RESIDUE_FORGET);
        return;
      end
      predicted = residue_fit.sum_y / residue_fit.weight + residue_slope * offset;
      tolerance = 3.0 + 0.25 * ((residue_slope < 0.0) ? -residue_slope : residue_slope);
      residue_assertions++;
      if (residue_slope < 0.0 || step > predicted + tolerance || step < predicted - tolerance) begin
        residue_failures++;
        assertion_failed($sformatf("ramp code %0d does not follow the residue of the update that set its period (code step %0.0f on ratio %0d, expected %.1f +- %.1f, %.1f codes a ratio step)",
                                   code, step, ratio, predicted, tolerance, residue_slope));
      end
    end
    residue_fit.add(ratio, step, RESIDUE_FORGET);

    // k in use before LMS has moved it far, over the last quarter, and in blocks for the settling time
    if (first_fit.weight < 8.0)
      first_fit.add(lead, code * nfrac);
    if (first_fit.weight == 8.0 && first_fit.spread() > 1.0e-3 && is_nan(k_first))
      k_first = -first_fit.slope();
    if (current_cycle() >= parameters.measure_from) begin
      gain_fit.add(lead, code * nfrac);
      curve_fit.add(code, delay);
    end
    block_fit.add(lead, code * nfrac);
    block_ramps++;
    if (block_ramps == LMS_BLOCK) begin
      block_errors.push_back((block_fit.spread() > 1.0e-3) ? -block_fit.slope() : NOT_A_NUMBER);
      block_ends.push_back(current_cycle());
      block_fit.clear();
      block_ramps = 0;
    end
  endtask

  // DTC trip: sets the dtc_out latch and is the PFD's divided edge

  task automatic dtc_trip();
    trip_due = 0;
    dtc_latch = 1;
    if (!trip_in_window) begin
      trip_in_window = 1;
      window_trip_time = now;
    end

    if (pfd_up) begin
      pfd_up = 0;
      pfd_first = 0;
    end else begin
      pfd_down = 1;
    end
    drive_detectors();
  endtask

  // The PFD sees the reference edge, and drift and flicker take their next value
  // The logic clock falls at the reference edge, where the divider hold of the band search is
  // released, so the divider restarts at that edge as it does in the IP
  task automatic reference_edge();
    clk = 1'b0;
    evaluate();
    rescale();
    if (pfd_down) begin
      pfd_down = 0;
      pfd_first = 1;
    end else begin
      pfd_up = 1;
    end
    drive_detectors();

    next_reference++;
    if (next_reference == RESET_CYCLES) begin
      rst_n = 1'b1;
      evaluate();
    end
  endtask

  // The bbpd samples dtc_out at its offset from the reference edge and shows its decision a little later
  task automatic bbpd_sample_edge();
    bbpd_sample = dtc_latch;
    decision_due = 1;
    decision_time = now + BBPD_DECISION_PS;
    next_sample++;
  endtask

  task automatic bbpd_decision();
    decision_due = 0;
    bbpd_early = bbpd_sample;
    drive_detectors();
  endtask

  // Logic edge: record the cycle's edge error, clock the logic and clear the dtc_out latch

  task automatic logic_edge(output bit done);
    int cycle;
    real error;

    done = 0;
    cycle = current_cycle();
    if (cycle >= 0) begin
      error = trip_in_window ? window_trip_time - reference_time(next_logic) : NOT_A_NUMBER;
      errors.push_back(error);
      track_lock(cycle, error);
      if (cycle == parameters.measure_from) begin
        advance(now);
        measure_phase = phase;
        measure_time = now;
      end
      if (cycle >= parameters.measure_from) begin
        code_low = (applied.code < code_low) ? applied.code : code_low;
        code_high = (applied.code > code_high) ? applied.code : code_high;
      end
      $fdisplay(csv, "%0d,%s,%0d,%0d,%0d,%0d,%0d,%0d", cycle,
                is_nan(error) ? "nan" : $sformatf("%.3f", error), early,
                applied.code, applied.modulus, applied.band, applied.fine, lock);
      done = (cycle == parameters.cycles - 1);

      // Channel write, with the checks held until the logic has its new reciprocal
      if (cycle == parameters.write_cycle) begin
        write_channel(parameters.write_channel);
        ramps_since_start = -WRITE_HOLD;
        residue_slope = 0.0;
      end
    end
    trip_in_window = 0;

    apb_step();
    clk = 1'b1;
    dtc_latch = 0;
    evaluate();
    follow_channel();
    #1;
    if (rst_n)
      logic_edges_in_run++;
    logic_edges_since_ramp++;
    last_logic_time = now;
    next_logic++;

    if (start_cycle < 0 && next_logic > START_LIMIT)
      assertion_failed($sformatf("the divider was not released within %0d reference cycles", START_LIMIT));
  endtask

  task automatic track_lock(int cycle, real error);
    real magnitude;
    if (lock && first_lock_cycle < 0) begin
      first_lock_cycle = cycle;
      k_register_at_lock = int'(logic_top.status_k);
    end
    if (lock && !lock_seen)
      final_lock_cycle = cycle;
    if (!lock && lock_seen) begin
      lock_losses++;
      if (parameters.write_cycle >= 0 && cycle > parameters.write_cycle)
        write_lock_drop = 1;
    end
    lock_seen = lock;
    magnitude = is_nan(error) ? NEVER : (error < 0.0) ? -error : error;
    if (first_lock_cycle >= 0)
      worst_error_after_lock = (magnitude > worst_error_after_lock) ? magnitude : worst_error_after_lock;

    // Lock must not stay high on a loop whose edges are out of the lock window
    cycles_locked_outside = (lock && magnitude > FALSE_LOCK_PS) ? cycles_locked_outside + 1 : 0;
    if (cycles_locked_outside == FALSE_LOCK_CYCLES)
      assertion_failed($sformatf("lock has been high for %0d cycles with every edge error outside +-%.0f ps",
                                 FALSE_LOCK_CYCLES, FALSE_LOCK_PS));

    // Returns from tracking to acquisition or to the band search
    if (tracking_seen && !logic_top.control.track)
      reacquisitions++;
    tracking_seen = logic_top.control.track;
  endtask

  // New controls reach the DCO, DTC and divider

  task automatic settle();
    controls_t arriving;
    bit releasing;
    real instant_mhz;

    arriving = pending.pop_front();

    // A held DCO keeps the codes it had when the divider started, so its own noise shows on its edges
    if (parameters.dco_hold != 0 && divider_started)
      return;
    advance(now);
    releasing = applied.divider_reset && !arriving.divider_reset;
    if (first_lock_cycle >= 0 && arriving.band != applied.band)
      band_changes_after_lock++;

    // A fine step arrives in part at once and the rest with the gate line's time constant
    instant_mhz = dco.frequency_mhz(arriving.band, arriving.fine) - dco.frequency_mhz(arriving.band, applied.fine);
    if (lag_tau_ps > 0.0)
      lag_mhz += (1.0 - parameters.fine_step_instant) * instant_mhz;
    applied = arriving;
    target_mhz = dco.frequency_mhz(applied.band, applied.fine);

    if (!divider_started) begin
      if (rst_n && logic_edges_in_run > 0 && !applied.divider_reset && applied.dco_enable)
        if (parameters.presets != 0)
          preset_start();
        else
          cold_start();
    end else if (releasing) begin
      restart();
    end else if (applied.divider_reset) begin
      ramps_since_start = 0;
    end
  endtask

  // The DCO starts settled at its preset codes, as the loop bench's does. With preset_release the
  // divider counts from the next DCO edge, as the sequencer's release does in the IP. Otherwise
  // the first divider edge is placed so that its trip lands phase_error_ps after a reference
  // edge, as the loop bench starts from preset codes with a phase error.
  task automatic preset_start();
    int index;
    lag_mhz = 0.0;
    if (parameters.preset_release != 0) begin
      start_cycle = next_reference;
      cold_start();
      return;
    end
    index = next_reference;
    first_edge_time = reference_time(index) + parameters.phase_error_ps - dtc.delay(applied.code) -
                      parameters.divider_latency_ps;
    if (first_edge_time <= now) begin
      index++;
      first_edge_time += reference_period;
    end
    start_cycle = index;
    first_edge_due = 1;
    divider_started = 1;
    modulus_register = applied.modulus;
  endtask

  // From reset, cycle 0 is the reference edge that releases rst_n and the divider starts as any release does
  task automatic cold_start();
    divider_started = 1;
    restart();
  endtask

  // A released divider counts from the next DCO edge
  task automatic restart();
    edge_phase = $ceil(phase);
    modulus_register = applied.modulus;
    ramps_since_start = 0;
  endtask

  // Event loop

  initial begin
    string corner_path, run_path, csv_path, measure_path, edges_path;
    real start_mhz, kdco_start;
    bit done;

    parameters = new();
    if (!$value$plusargs("run=%s", run_path)) begin
      $display("model error: give the run file with +run=FILE");
      $fatal(1, "no run file");
    end
    if ($value$plusargs("measure=%s", measure_path)) begin
      measure_recorded(measure_path, run_path);
      $finish;
    end
    if (!$value$plusargs("corner=%s", corner_path)) begin
      $display("model error: give the corner file with +corner=FILE");
      $fatal(1, "no corner file");
    end
    parameters.read(corner_path);
    parameters.read(run_path);
    parameters.require_loop();
    if (!$value$plusargs("csv=%s", csv_path))
      csv_path = "edge_error.csv";

    dco = new(parameters);
    dtc = new(parameters);
    flicker = new(parameters.seed, parameters.dco_flicker_ps, parameters.flicker_tau_ns, parameters.flicker_rms_ps,
                  parameters.reference_period_ps);
    reference_period = parameters.reference_period_ps;
    lag_tau_ps = parameters.fine_step_tau_ns * 1.0e3;
    write_channel(parameters.channel);
    load_presets();
    nfrac = parameters.channel;
    if (parameters.presets == 0)
      start_cycle = RESET_CYCLES;

    // Drift in percent, in fine LSB of the preset band, or as a share of the corner's range
    start_mhz = dco.frequency_mhz(parameters.preset_band, parameters.preset_fine);
    kdco_start = dco.kdco_mhz(parameters.preset_band);
    case (parameters.drift_unit)
      0: begin drift_per_unit_low = 1.0; drift_per_unit_high = 1.0; end
      1: begin drift_per_unit_low = 100.0 * kdco_start / start_mhz; drift_per_unit_high = drift_per_unit_low; end
      default: begin drift_per_unit_low = -parameters.drift_low_pct; drift_per_unit_high = parameters.drift_high_pct; end
    endcase
    if (parameters.drift_unit == 2 && !parameters.seen.exists("drift_range_pct")) begin
      parameters.where = "parameters";
      parameters.fail("drift_unit 2 needs the corner's drift_range_pct");
    end

    csv = $fopen(csv_path, "w");
    if (csv == 0) begin
      $display("model error: can't write %s", csv_path);
      $fatal(1, "no edge error file");
    end
    $fdisplay(csv, "cycle,edge_error_ps,early,dtc_code,modulus,band,fine,lock");
    if ($value$plusargs("edges=%s", edges_path)) begin
      edge_file = $fopen(edges_path, "w");
      if (edge_file == 0) begin
        $display("model error: can't write %s", edges_path);
        $fatal(1, "no edge file");
      end
    end

    now = 0.0;
    evaluate();
    applied = pending.pop_front();
    target_mhz = dco.frequency_mhz(applied.band, applied.fine);

    done = 0;
    while (!done) begin
      real t_reference, t_sample, t_decision, t_trip, t_logic, t_settle, t_divider, earliest;

      t_reference = reference_time(next_reference);
      t_sample = sample_time(next_sample);
      t_decision = decision_due ? decision_time : NEVER;
      t_trip = trip_due ? trip_time : NEVER;
      t_logic = reference_time(next_logic) + reference_period / 2.0;
      t_settle = (pending.size() > 0) ? pending[0].time_ps : NEVER;
      t_divider = next_divider_edge();

      earliest = t_reference;
      earliest = (t_sample < earliest) ? t_sample : earliest;
      earliest = (t_decision < earliest) ? t_decision : earliest;
      earliest = (t_trip < earliest) ? t_trip : earliest;
      earliest = (t_logic < earliest) ? t_logic : earliest;
      earliest = (t_settle < earliest) ? t_settle : earliest;
      earliest = (t_divider < earliest) ? t_divider : earliest;
      now = earliest;

      // A trip at the very instant of the bbpd's sample counts as late
      if (t_reference == earliest)
        reference_edge();
      else if (t_sample == earliest)
        bbpd_sample_edge();
      else if (t_decision == earliest)
        bbpd_decision();
      else if (t_trip == earliest)
        dtc_trip();
      else if (t_logic == earliest)
        logic_edge(done);
      else if (t_settle == earliest)
        settle();
      else
        divider_edge();
    end

    advance(now);
    report();
    $fclose(csv);
    if (edge_file != 0)
      $fclose(edge_file);
    $finish;
  end

  // Figures of a recorded edge-error file, so that a transistor run is judged as the model is

  task automatic measure_recorded(string path, string run_path);
    int file, line_number;
    string line;
    string tokens[$];

    parameters.read(run_path);
    parameters.require('{"step_ps", "step_cycle"});
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model error: can't open %s", path);
      $fatal(1, "no edge error file");
    end
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line, tokens);
      if (tokens.size() == 0 || (line_number == 1 && tokens[0] == "cycle"))
        continue;
      if (tokens.size() < 2 || !is_integer(tokens[0]) || tokens[0].atoi() != errors.size() ||
          !(is_real(tokens[1]) || tokens[1] == "nan")) begin
        $display("model error: %s:%0d: expected cycle %0d and its edge error in ps", path, line_number, errors.size());
        $fatal(1, "edge error file rejected");
      end
      errors.push_back((tokens[1] == "nan") ? NOT_A_NUMBER : tokens[1].atoreal());
    end
    $fclose(file);
    if (errors.size() == 0) begin
      $display("model error: %s holds no edge errors", path);
      $fatal(1, "edge error file rejected");
    end
    $display("cycles = %0d", errors.size());
    $display("locked_cycles = %0d", locked_cycles(errors));
    $display("step_correction_cycles = %0d", correction_cycles(errors, parameters.step_cycle, parameters.step_ps));
  endtask

endmodule
