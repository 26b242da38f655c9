`timescale 1ns/1ps

// Real-number loop model around laitro_control. Physical time is kept in real
// picoseconds and advanced from event to event (reference edge, detector
// decision, logic edge, control settling, divider edge, DTC trip), while the
// logic is clocked in simulator time only when its inputs change.
module laitro_model;
  import laitro_model_pkg::*;

  localparam real BBPD_DECISION_PS = 300.0;
  localparam real LOGIC_SETTLE_PS = 1500.0;
  localparam int  RESET_CYCLES = 2;
  localparam int  START_LIMIT = 2000;
  localparam int  RESIDUE_WARMUP = 4;
  localparam real RESIDUE_FORGET = 0.875;
  localparam int  LMS_BLOCK = 64;
  localparam real LMS_SETTLED_PCT = 2.0;
  localparam real NEVER = 1.0e30;

  // Logic

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        first = 1'b0;
  logic        up = 1'b0;
  logic        down = 1'b0;
  logic [4:0]  preset_band = '0;
  logic [7:0]  preset_fine = '0;
  logic [11:0] preset_k = '0;
  logic [19:0] channel = '0;
  logic [4:0]  band;
  logic [30:0] fine_therm;
  logic [2:0]  fine_bin;
  logic [7:0]  dtc_code;
  logic [2:0]  modulus;
  logic        divider_reset;
  logic        dco_enable;
  logic        lock;
  logic        cal_fail;

  laitro_control control (
    .clk, .rst_n, .early, .first, .up, .down,
    .preset_band, .preset_fine, .preset_k, .channel,
    .band, .fine_therm, .fine_bin, .dtc_code, .modulus,
    .divider_reset, .dco_enable, .lock, .cal_fail
  );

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

  controls_t applied, latest;
  controls_t pending[$];

  real now;
  real reference_period;
  real nfrac;
  int  start_cycle = -1;
  int  next_reference = 0;
  int  next_logic = 0;
  bit  decision_due = 0;
  real decision_time;
  int  logic_edges_in_run = 0;

  // DCO phase in cycles at time phase_time, and the divider counting on it
  real phase = 0.0;
  real phase_time = 0.0;
  real dco_period;
  real edge_phase = 0.0;
  int  modulus_register = 0;
  bit  divider_started = 0;
  bit  first_edge_due = 0;
  real first_edge_time;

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
  real lead_low = 0.0;
  real lead_high = 0.0;
  int  previous_code = -1;
  real previous_delay;
  int  residue_assertions = 0;
  int  residue_failures = 0;
  int  delay_assertions = 0;
  int  delay_failures = 0;
  int  sequence_failures = 0;
  int  first_lock_cycle = -1;
  LineFit residue_fit = new();
  LineFit gain_fit = new();
  LineFit block_fit = new();
  int  block_ramps = 0;
  real block_errors[$];
  int  block_ends[$];
  real errors[$];
  int  csv;

  function automatic real reference_time(int index);
    if (start_cycle >= 0 && index >= start_cycle + parameters.step_cycle)
      return index * reference_period + parameters.step_ps;
    return index * reference_period;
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

  function automatic void advance(real time_ps);
    if (applied.dco_enable)
      phase += (time_ps - phase_time) / dco_period;
    phase_time = time_ps;
  endfunction

  // D(n+1) = D(n) + (8 + modulus)*Tdco, with Tdco switching when a new band or fine code settles
  function automatic real next_divider_edge();
    if (first_edge_due)
      return first_edge_time;
    if (!divider_started || applied.divider_reset || !applied.dco_enable)
      return NEVER;
    return phase_time + (edge_phase + 8 + modulus_register - phase) * dco_period;
  endfunction

  // Figures and failures

  task automatic report();
    int locked, correction;
    real k_ideal, k_end;

    locked = locked_cycles(errors);
    correction = correction_cycles(errors, parameters.step_cycle, parameters.step_ps);
    k_ideal = dtc.k_ideal(reference_period);
    k_end = (gain_fit.weight > 2 && gain_fit.spread() > 1.0e-3) ? -gain_fit.slope() * nfrac : NOT_A_NUMBER;

    $display("cycles = %0d", errors.size());
    $display("channel_word = %0d", channel);
    $display("kdco_mhz = %.6g", dco.kdco_mhz(parameters.preset_band));
    $display("dtc_lsb_ps = %.6g", dtc.lsb_ps());
    $display("dtc_k_ideal = %.6g", k_ideal);
    $display("locked_cycles = %0d", locked);
    $display("step_correction_cycles = %0d", correction);
    $display("first_lock_cycle = %0d", first_lock_cycle);
    $display("cal_fail = %0d", cal_fail);
    $display("lms_precal_error_pct = %.6g", 100.0 * (parameters.preset_k - k_ideal) / k_ideal);
    $display("lms_k_end = %.6g", k_end);
    $display("lms_gain_error_pct = %.6g", 100.0 * (k_end - k_ideal) / k_ideal);
    report_settling();
    $display("residue_assertions = %0d", residue_assertions);
    $display("residue_failures = %0d", residue_failures);
    $display("delay_assertions = %0d", delay_assertions);
    $display("delay_failures = %0d", delay_failures);
    $display("sequence_failures = %0d", sequence_failures);
    $display("residue_resyncs = %0d", resyncs);
  endtask

  // LMS counts as settled at the end of the first block in the final run of blocks whose gain is within 2%
  task automatic report_settling();
    int settled;
    settled = -1;
    for (int i = block_errors.size() - 1; i >= 0; i--) begin
      if (is_nan(block_errors[i]) || block_errors[i] > LMS_SETTLED_PCT || block_errors[i] < -LMS_SETTLED_PCT)
        break;
      settled = block_ends[i];
    end
    $display("lms_settle_cycles = %0d", settled);
    $display("lms_settle_us = %.6g", (settled < 0) ? -1.0 : settled * reference_period * 1.0e-6);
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
    int code;

    advance(now);
    first_edge_due = 0;
    lead += nfrac - (8 + modulus_register);
    modulus_register = applied.modulus;
    edge_phase = phase;

    code = applied.code;
    delay = dtc.delay(code);
    trip_due = 1;
    trip_time = now + delay;

    // A divider edge that does not take exactly one settled update, as in a cycle slip,
    // breaks the tie between moduli and codes, so the checks start again after it.
    if (logic_edges_since_ramp != 1 || now < last_logic_time + LOGIC_SETTLE_PS) begin
      if (ramps_since_start >= RESIDUE_WARMUP)
        resyncs++;
      ramps_since_start = 0;
    end
    logic_edges_since_ramp = 0;

    ramps_since_start++;
    if (ramps_since_start == RESIDUE_WARMUP) begin
      lead = 0.0;
      lead_low = 0.0;
      lead_high = 0.0;
      residue_fit.clear();
    end
    if (ramps_since_start >= RESIDUE_WARMUP)
      check_ramp(code, delay);
    previous_code = code;
    previous_delay = delay;
  endtask

  // The edge leads its ideal time by r*Tdco, and r moves with the lead that the moduli
  // left, so code = k*(1 - r)/N.frac must fall along a straight line in the lead.
  task automatic check_ramp(int code, real delay);
    real predicted, tolerance, slope;

    lead_low = (lead < lead_low) ? lead : lead_low;
    lead_high = (lead > lead_high) ? lead : lead_high;
    if (lead_high - lead_low >= 1.0 + 1.0e-9) begin
      sequence_failures++;
      assertion_failed($sformatf("the moduli taken by the divider left a lead spread of %.4f cycles, more than a first-order accumulator can",
                                 lead_high - lead_low));
    end

    if (previous_code >= 0 && (code - previous_code >= 4 || previous_code - code >= 4)) begin
      delay_assertions++;
      if ((delay - previous_delay) * (code - previous_code) >= 0.0) begin
        delay_failures++;
        assertion_failed($sformatf("the DTC delay went from %.1f to %.1f ps as the code went from %0d to %0d",
                                   previous_delay, delay, previous_code, code));
      end
    end

    if (residue_fit.weight >= 4.0 && residue_fit.spread() >= 4.0e-3) begin
      slope = residue_fit.slope();
      predicted = residue_fit.at(lead);
      predicted = (predicted < 0.0) ? 0.0 : (predicted > CODES - 1) ? CODES - 1 : predicted;
      tolerance = 3.0 + 0.02 * ((slope < 0.0) ? -slope : slope);
      residue_assertions++;
      if (slope >= 0.0 || code > predicted + tolerance || code < predicted - tolerance) begin
        residue_failures++;
        assertion_failed($sformatf("ramp code %0d does not follow the residue of the update that set its period (lead %.4f, expected %.1f +- %.1f, slope %.1f codes per cycle)",
                                   code, lead, predicted, tolerance, slope));
      end
    end

    // A code held at full scale has lost its residue
    if (code >= CODES - 1)
      return;
    residue_fit.add(lead, code, RESIDUE_FORGET);

    // Gain over the last quarter of the run, and in blocks for the settling time
    if (current_cycle() >= parameters.cycles - parameters.cycles / 4)
      gain_fit.add(lead, code);
    block_fit.add(lead, code);
    block_ramps++;
    if (block_ramps == LMS_BLOCK) begin
      real k_block, k_ideal;
      k_ideal = dtc.k_ideal(reference_period);
      k_block = (block_fit.spread() > 1.0e-3) ? -block_fit.slope() * nfrac : NOT_A_NUMBER;
      block_errors.push_back(100.0 * (k_block - k_ideal) / k_ideal);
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

  // The bbpd samples dtc_out at the reference edge and shows its decision a little later
  task automatic reference_edge();
    bbpd_sample = dtc_latch;
    decision_due = 1;
    decision_time = now + BBPD_DECISION_PS;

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
      if (lock && first_lock_cycle < 0)
        first_lock_cycle = cycle;
      $fdisplay(csv, "%0d,%s,%0d,%0d,%0d,%0d,%0d,%0d", cycle,
                is_nan(error) ? "nan" : $sformatf("%.3f", error), early,
                applied.code, applied.modulus, applied.band, applied.fine, lock);
      done = (cycle == parameters.cycles - 1);
    end
    trip_in_window = 0;

    clk = 1'b1;
    dtc_latch = 0;
    evaluate();
    clk = 1'b0;
    #1;
    if (rst_n)
      logic_edges_in_run++;
    logic_edges_since_ramp++;
    last_logic_time = now;
    next_logic++;

    if (start_cycle < 0 && next_logic > START_LIMIT)
      assertion_failed($sformatf("the divider was not released within %0d reference cycles", START_LIMIT));
  endtask

  // New controls reach the DCO, DTC and divider

  task automatic settle();
    controls_t arriving;
    bit releasing;

    arriving = pending.pop_front();
    advance(now);
    releasing = applied.divider_reset && !arriving.divider_reset;
    applied = arriving;
    dco_period = dco.period_ps(applied.band, applied.fine);

    if (!divider_started) begin
      if (rst_n && logic_edges_in_run > 0 && !applied.divider_reset && applied.dco_enable)
        preset_start();
    end else if (releasing) begin
      // The divider restarts on the next DCO edge and the lead tracking with it
      edge_phase = $ceil(phase);
      modulus_register = applied.modulus;
      ramps_since_start = 0;
    end else if (applied.divider_reset) begin
      ramps_since_start = 0;
    end
  endtask

  // The first divider edge is placed so that its trip lands phase_error_ps after a reference
  // edge, as the loop bench starts from preset codes with a phase error.
  task automatic preset_start();
    int index;
    index = next_reference;
    first_edge_time = reference_time(index) + parameters.phase_error_ps - dtc.delay(applied.code);
    if (first_edge_time <= now) begin
      index++;
      first_edge_time += reference_period;
    end
    start_cycle = index;
    first_edge_due = 1;
    divider_started = 1;
    modulus_register = applied.modulus;
  endtask

  // Event loop

  initial begin
    string corner_path, run_path, csv_path, measure_path;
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
    reference_period = parameters.reference_period_ps;
    channel = 20'($rtoi(parameters.channel * 65536.0 + 0.5));
    nfrac = channel / 65536.0;
    preset_band = 5'(parameters.preset_band);
    preset_fine = 8'(parameters.preset_fine);
    preset_k = 12'(parameters.preset_k);

    csv = $fopen(csv_path, "w");
    if (csv == 0) begin
      $display("model error: can't write %s", csv_path);
      $fatal(1, "no edge error file");
    end
    $fdisplay(csv, "cycle,edge_error_ps,early,dtc_code,modulus,band,fine,lock");

    now = 0.0;
    evaluate();
    applied = pending.pop_front();
    dco_period = dco.period_ps(applied.band, applied.fine);

    done = 0;
    while (!done) begin
      real t_reference, t_decision, t_trip, t_logic, t_settle, t_divider, earliest;

      t_reference = reference_time(next_reference);
      t_decision = decision_due ? decision_time : NEVER;
      t_trip = trip_due ? trip_time : NEVER;
      t_logic = reference_time(next_logic) + reference_period / 2.0;
      t_settle = (pending.size() > 0) ? pending[0].time_ps : NEVER;
      t_divider = next_divider_edge();

      earliest = t_reference;
      earliest = (t_decision < earliest) ? t_decision : earliest;
      earliest = (t_trip < earliest) ? t_trip : earliest;
      earliest = (t_logic < earliest) ? t_logic : earliest;
      earliest = (t_settle < earliest) ? t_settle : earliest;
      earliest = (t_divider < earliest) ? t_divider : earliest;
      now = earliest;

      // A trip at the very instant of the reference edge counts as late
      if (t_reference == earliest)
        reference_edge();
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

    report();
    $fclose(csv);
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
