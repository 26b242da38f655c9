`timescale 1ns/1ps

// Parameters, analog blocks and measurements of the loop model

package laitro_model_pkg;

  localparam int BANDS = 32;
  localparam int CODES = 256;
  localparam real LOCK_WINDOW_PS = 100.0;
  localparam int  STEP_BASELINE = 16;
  localparam real NOT_A_NUMBER = 0.0 / 0.0;

  // A NaN is found by its bits, because real comparisons here carry a tolerance
  function automatic bit is_nan(real value);
    logic [63:0] bits;
    bits = $realtobits(value);
    return bits[62:52] == 11'h7FF && bits[51:0] != 0;
  endfunction

  // Tokens and numbers

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r" || character == ",";
  endfunction

  function automatic void split(string line, ref string tokens[$]);
    int start;
    tokens.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line.getc(i)) || line.getc(i) == "#") begin
        if (start >= 0)
          tokens.push_back(line.substr(start, i - 1));
        start = -1;
        if (i < line.len() && line.getc(i) == "#")
          break;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_integer(string token);
    int first;
    first = (token.len() > 0 && (token.getc(0) == "-" || token.getc(0) == "+")) ? 1 : 0;
    if (token.len() <= first)
      return 0;
    for (int i = first; i < token.len(); i++)
      if (!is_digit(token.getc(i)))
        return 0;
    return 1;
  endfunction

  function automatic bit is_real(string token);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < token.len() && (token.getc(i) == "-" || token.getc(i) == "+"))
      i++;
    while (i < token.len() && is_digit(token.getc(i))) begin
      i++;
      digits++;
    end
    if (i < token.len() && token.getc(i) == ".") begin
      i++;
      while (i < token.len() && is_digit(token.getc(i))) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < token.len() && (token.getc(i) == "e" || token.getc(i) == "E")) begin
      i++;
      if (i < token.len() && (token.getc(i) == "-" || token.getc(i) == "+"))
        i++;
      if (i == token.len())
        return 0;
      while (i < token.len() && is_digit(token.getc(i)))
        i++;
    end
    return i == token.len();
  endfunction

  // Parameter files

  class Parameters;
    real reference_period_ps;
    real band_f0_mhz[BANDS];
    real band_f128_mhz[BANDS];
    real band_f255_mhz[BANDS];
    real dtc_delay_ps[CODES];
    real channel;
    int  preset_band;
    int  preset_fine;
    int  preset_k;
    real phase_error_ps;
    real step_ps;
    int  step_cycle;
    int  cycles;

    // Optional keys and their defaults
    real divider_latency_ps = 0.0;
    real bbpd_offset_ps = 0.0;
    real fine_step_instant = 1.0;
    real fine_step_tau_ns = 0.0;
    real dco_white_ps = 0.0;
    real dco_flicker_ps = 0.0;
    real flicker_tau_ns[$];
    real flicker_rms_ps[$];
    int  dco_hold = 0;
    int  preset_release = 0;
    real reference_jitter_ps = 0.0;
    real dtc_noise_ps = 0.0;
    real bbpd_noise_ps = 0.0;
    real drift_low_pct = 0.0;
    real drift_high_pct = 0.0;
    int  seed = 1;
    int  presets = 1;
    int  lms = 1;
    real dtc_scale = 1.0;
    real fine_span_steps = 0.0;
    int  write_cycle = -1;
    real write_channel = 0.0;
    int  measure_from = -1;
    int  edges_from = -1;
    int  drift_unit = 0;
    int  residue_checks = 1;
    int  drift_cycle[$];
    real drift_value[$];

    bit  seen[string];
    bit  band_seen[BANDS];
    bit  dtc_seen[CODES];
    string where;

    function void fail(string message);
      $display("model error: %s: %s", where, message);
      $fatal(1, "parameter file rejected");
    endfunction

    function real number(string token, real least, real most);
      real value;
      if (!is_real(token))
        fail($sformatf("'%s' is not a number", token));
      value = token.atoreal();
      if (value < least || value > most)
        fail($sformatf("%s is outside %g to %g", token, least, most));
      return value;
    endfunction

    function int whole(string token, int least, int most);
      int value;
      if (!is_integer(token))
        fail($sformatf("'%s' is not an integer", token));
      value = token.atoi();
      if (value < least || value > most)
        fail($sformatf("%s is outside %0d to %0d", token, least, most));
      return value;
    endfunction

    function void once(string key);
      if (seen.exists(key))
        fail($sformatf("%s is given twice", key));
      seen[key] = 1;
    endfunction

    function void read(string path);
      int file, line_number;
      string line;
      string tokens[$];

      file = $fopen(path, "r");
      where = path;
      if (file == 0)
        fail("can't open the file");

      line_number = 0;
      while ($fgets(line, file) != 0) begin
        line_number++;
        where = $sformatf("%s:%0d", path, line_number);
        split(line, tokens);
        if (tokens.size() == 0)
          continue;

        // A band gives its frequencies at fine 0 and 255, and optionally at 128 between them
        if (tokens[0] == "band") begin
          int band;
          if (tokens.size() != 4 && tokens.size() != 5)
            fail("expected: band INDEX F0_MHZ [F128_MHZ] F255_MHZ");
          band = whole(tokens[1], 0, BANDS - 1);
          if (band_seen[band])
            fail($sformatf("band %0d is given twice", band));
          band_seen[band] = 1;
          band_f0_mhz[band] = number(tokens[2], 1.0, 1.0e5);
          band_f255_mhz[band] = number(tokens[tokens.size() - 1], 1.0, 1.0e5);
          band_f128_mhz[band] = (tokens.size() == 5) ? number(tokens[3], 1.0, 1.0e5)
                                : band_f0_mhz[band] + (band_f255_mhz[band] - band_f0_mhz[band]) * 128.0 / 255.0;
          if (band_f128_mhz[band] <= band_f0_mhz[band] || band_f255_mhz[band] <= band_f128_mhz[band])
            fail("the frequency must rise with the fine code");
          continue;
        end

        if (tokens[0] == "dtc") begin
          int code;
          if (tokens.size() != 3)
            fail("expected: dtc CODE DELAY_PS");
          code = whole(tokens[1], 0, CODES - 1);
          if (dtc_seen[code])
            fail($sformatf("DTC code %0d is given twice", code));
          dtc_seen[code] = 1;
          dtc_delay_ps[code] = number(tokens[2], 0.0, 1.0e5);
          continue;
        end

        if (tokens[0] == "drift") begin
          if (tokens.size() != 3)
            fail("expected: drift CYCLE VALUE");
          drift_cycle.push_back(whole(tokens[1], 0, 100000000));
          drift_value.push_back(number(tokens[2], -1.0e3, 1.0e3));
          if (drift_cycle.size() > 1 && drift_cycle[$] <= drift_cycle[$ - 1])
            fail("drift points must come in rising cycles");
          continue;
        end

        // Flicker as first-order processes, each with its time constant and rms period deviation
        if (tokens[0] == "dco_flicker_pole") begin
          if (tokens.size() != 3)
            fail("expected: dco_flicker_pole TAU_NS RMS_PS");
          flicker_tau_ns.push_back(number(tokens[1], 1.0e-3, 1.0e9));
          flicker_rms_ps.push_back(number(tokens[2], 0.0, 100.0));
          continue;
        end

        if (tokens[0] == "drift_range_pct") begin
          if (tokens.size() != 3)
            fail("expected: drift_range_pct LOW HIGH");
          once(tokens[0]);
          drift_low_pct = number(tokens[1], -90.0, 0.0);
          drift_high_pct = number(tokens[2], 0.0, 900.0);
          continue;
        end

        if (tokens.size() != 2)
          fail($sformatf("expected: %s VALUE", tokens[0]));
        once(tokens[0]);
        case (tokens[0])
          "reference_period_ps": reference_period_ps = number(tokens[1], 1.0e3, 1.0e6);
          "channel":             channel = number(tokens[1], 8.0, 15.0);
          "preset_band":         preset_band = whole(tokens[1], 0, BANDS - 1);
          "preset_fine":         preset_fine = whole(tokens[1], 0, CODES - 1);
          "preset_k":            preset_k = whole(tokens[1], 0, 4095);
          "phase_error_ps":      phase_error_ps = number(tokens[1], -5.0e3, 5.0e3);
          "step_ps":             step_ps = number(tokens[1], -5.0e3, 5.0e3);
          "step_cycle":          step_cycle = whole(tokens[1], 1, 100000000);
          "cycles":              cycles = whole(tokens[1], 1, 100000000);
          "divider_latency_ps":  divider_latency_ps = number(tokens[1], 0.0, 5.0e3);
          "bbpd_offset_ps":      bbpd_offset_ps = number(tokens[1], -500.0, 500.0);
          "fine_step_instant":   fine_step_instant = number(tokens[1], 0.0, 1.5);
          "fine_step_tau_ns":    fine_step_tau_ns = number(tokens[1], 0.0, 1.0e5);
          "dco_white_ps":        dco_white_ps = number(tokens[1], 0.0, 100.0);
          "dco_flicker_ps":      dco_flicker_ps = number(tokens[1], 0.0, 100.0);
          "reference_jitter_ps": reference_jitter_ps = number(tokens[1], 0.0, 100.0);
          "dtc_noise_ps":        dtc_noise_ps = number(tokens[1], 0.0, 100.0);
          "bbpd_noise_ps":       bbpd_noise_ps = number(tokens[1], 0.0, 100.0);
          "seed":                seed = whole(tokens[1], 1, 2147483647);
          "presets":             presets = whole(tokens[1], 0, 1);
          "lms":                 lms = whole(tokens[1], 0, 1);
          "dtc_scale":           dtc_scale = number(tokens[1], 0.05, 10.0);
          "fine_span_steps":     fine_span_steps = number(tokens[1], 0.1, 20.0);
          "write_cycle":         write_cycle = whole(tokens[1], 1, 100000000);
          "write_channel":       write_channel = number(tokens[1], 0.0, 15.99);
          "measure_from":        measure_from = whole(tokens[1], 0, 100000000);
          "edges_from":          edges_from = whole(tokens[1], 0, 100000000);
          "drift_unit":          drift_unit = whole(tokens[1], 0, 2);
          "residue_checks":      residue_checks = whole(tokens[1], 0, 1);
          "dco_hold":            dco_hold = whole(tokens[1], 0, 1);
          "preset_release":      preset_release = whole(tokens[1], 0, 1);
          default:               fail($sformatf("unknown key '%s'", tokens[0]));
        endcase
      end
      $fclose(file);
    endfunction

    function void require(string keys[$]);
      where = "parameters";
      foreach (keys[i])
        if (!seen.exists(keys[i]))
          fail($sformatf("%s is missing", keys[i]));
    endfunction

    function void require_loop();
      require('{"reference_period_ps", "channel", "preset_band", "preset_fine", "preset_k",
                "phase_error_ps", "step_ps", "step_cycle", "cycles"});
      for (int band = 0; band < BANDS; band++)
        if (!band_seen[band])
          fail($sformatf("band %0d is missing", band));
      for (int code = 0; code < CODES; code++)
        if (!dtc_seen[code])
          fail($sformatf("DTC code %0d is missing", code));
      if (seen.exists("write_cycle") != seen.exists("write_channel"))
        fail("write_cycle and write_channel go together");
      if (seen.exists("dco_flicker_ps") && flicker_tau_ns.size() > 0)
        fail("give the DCO's flicker either as dco_flicker_ps or as dco_flicker_pole lines");
      if (measure_from >= cycles)
        fail("measure_from must lie inside the run");
      if (measure_from < 0)
        measure_from = cycles - cycles / 4;
      reshape();
    endfunction

    // Run-file changes to the corner: a DTC scaled about its shortest delay, and fine ranges
    // set to a number of band steps about their middle
    function void reshape();
      for (int code = 0; code < CODES; code++)
        dtc_delay_ps[code] = dtc_delay_ps[CODES - 1] + dtc_scale * (dtc_delay_ps[code] - dtc_delay_ps[CODES - 1]);
      if (fine_span_steps > 0.0) begin
        real step, middle, low, high;
        for (int band = 0; band < BANDS; band++) begin
          step = (band < BANDS - 1) ? band_f128_mhz[band + 1] - band_f128_mhz[band]
                                    : band_f128_mhz[band] - band_f128_mhz[band - 1];
          middle = band_f128_mhz[band];
          low = (middle - band_f0_mhz[band]) / (band_f255_mhz[band] - band_f0_mhz[band]);
          high = 1.0 - low;
          band_f0_mhz[band] = middle - fine_span_steps * step * low;
          band_f255_mhz[band] = middle + fine_span_steps * step * high;
        end
      end
    endfunction
  endclass

  // Counter-based random numbers, so every noise sample belongs to one event index and
  // a run repeats exactly with its seed

  function automatic logic [63:0] mix(logic [63:0] value);
    logic [63:0] z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(int seed, int stream, longint index);
    logic [63:0] bits;
    bits = mix(mix({32'(seed), 32'(stream)}) ^ 64'(index));
    return (real'(bits[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(int seed, int stream, longint index);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform(seed, stream, 2 * index)));
    angle = 6.283185307179586 * uniform(seed, stream, 2 * index + 1);
    return radius * $cos(angle);
  endfunction

  localparam int STREAM_REFERENCE = 1;
  localparam int STREAM_DTC = 2;
  localparam int STREAM_BBPD = 3;
  localparam int STREAM_WHITE = 4;
  localparam int STREAM_FLICKER = 5;
  localparam int STREAM_BRIDGE = 6;

  // Flicker as a sum of first-order processes, stepped once a reference cycle. Without poles of
  // its own it takes five of equal variance a decade apart, a 1/f spectrum from about 1 kHz to 20 MHz.
  class Flicker;
    real state[$];
    real keep[$];
    real drive[$];
    int  seed;
    longint steps;

    function new(int seed_value, real rms, real tau_ns[$], real rms_ps[$], real period_ps);
      real tau_ps;
      seed = seed_value;
      steps = 0;
      if (tau_ns.size() == 0) begin
        tau_ps = 8.0e3;
        for (int pole = 0; pole < 5; pole++) begin
          tau_ns.push_back(tau_ps * 1.0e-3);
          rms_ps.push_back(rms / $sqrt(5.0));
          tau_ps *= 10.0;
        end
      end
      foreach (tau_ns[pole]) begin
        keep.push_back($exp(-period_ps / (tau_ns[pole] * 1.0e3)));
        drive.push_back(rms_ps[pole] * $sqrt(1.0 - keep[pole] * keep[pole]));
        state.push_back(rms_ps[pole] * gaussian(seed, STREAM_FLICKER, longint'(pole)));
      end
    endfunction

    function real step();
      real value;
      value = 0.0;
      steps++;
      foreach (state[pole]) begin
        state[pole] = keep[pole] * state[pole] + drive[pole] * gaussian(seed, STREAM_FLICKER, steps * state.size() + longint'(pole));
        value += state[pole];
      end
      return value;
    endfunction
  endclass

  // DCO, piecewise linear in the fine code through fine 0, 128 and 255 of each band

  class Dco;
    real f0_mhz[BANDS];
    real f128_mhz[BANDS];
    real f255_mhz[BANDS];

    function new(Parameters parameters);
      f0_mhz = parameters.band_f0_mhz;
      f128_mhz = parameters.band_f128_mhz;
      f255_mhz = parameters.band_f255_mhz;
    endfunction

    function real frequency_mhz(int band, int fine);
      if (fine <= 128)
        return f0_mhz[band] + (f128_mhz[band] - f0_mhz[band]) * fine / 128.0;
      return f128_mhz[band] + (f255_mhz[band] - f128_mhz[band]) * (fine - 128) / 127.0;
    endfunction

    function real period_ps(int band, int fine);
      return 1.0e6 / frequency_mhz(band, fine);
    endfunction

    function real kdco_mhz(int band);
      return (f255_mhz[band] - f0_mhz[band]) / 255.0;
    endfunction
  endclass

  // DTC, delay = t0 - code*LSB read from its curve

  class Dtc;
    real delay_ps[CODES];

    function new(Parameters parameters);
      delay_ps = parameters.dtc_delay_ps;
    endfunction

    function real delay(int code);
      return delay_ps[code];
    endfunction

    // End-point LSB, positive when the delay falls with the code as it must
    function real lsb_ps();
      return (delay_ps[0] - delay_ps[CODES - 1]) / (CODES - 1);
    endfunction

    function real k_ideal(real reference_period_ps);
      return reference_period_ps / lsb_ps();
    endfunction
  endclass

  // Measurements

  // Cycles counted back from the last whose edge error is within the lock window
  function automatic int locked_cycles(real errors[$]);
    for (int i = errors.size() - 1; i >= 0; i--)
      if (is_nan(errors[i]) || (errors[i] > LOCK_WINDOW_PS) || (errors[i] < -LOCK_WINDOW_PS))
        return errors.size() - 1 - i;
    return errors.size();
  endfunction

  // Cycles after a reference step until 90% of it is corrected, or -1 when the step is
  // not seen or never corrected. A later reference edge (positive step) moves the edge
  // error down by the step.
  function automatic int correction_cycles(real errors[$], int step_cycle, real step_ps);
    real settled, remaining;
    int count;
    settled = 0.0;
    count = 0;
    for (int i = step_cycle - STEP_BASELINE; i < step_cycle; i++)
      if (i >= 0 && i < errors.size() && !is_nan(errors[i])) begin
        settled += errors[i];
        count++;
      end
    if (count == 0 || step_ps == 0.0 || step_cycle >= errors.size() || is_nan(errors[step_cycle]))
      return -1;
    settled /= count;

    // The step must first show with the right sign
    if ((errors[step_cycle] - settled) / -step_ps < 0.5)
      return -1;

    for (int i = step_cycle; i < errors.size(); i++) begin
      if (is_nan(errors[i]))
        continue;
      remaining = (errors[i] - settled) / -step_ps;
      if (remaining <= 0.1)
        return i - step_cycle;
    end
    return -1;
  endfunction

  // Least-squares line y = intercept + slope*x
  class LineFit;
    real weight, sum_x, sum_y, sum_xx, sum_xy;

    function void clear();
      weight = 0.0;
      sum_x = 0.0;
      sum_y = 0.0;
      sum_xx = 0.0;
      sum_xy = 0.0;
    endfunction

    function new();
      clear();
    endfunction

    function void add(real x, real y, real forget = 1.0);
      weight = forget * weight + 1.0;
      sum_x = forget * sum_x + x;
      sum_y = forget * sum_y + y;
      sum_xx = forget * sum_xx + x * x;
      sum_xy = forget * sum_xy + x * y;
    endfunction

    function real spread();
      return (weight > 0.0) ? sum_xx / weight - (sum_x / weight) ** 2 : 0.0;
    endfunction

    function real slope();
      return (sum_xy / weight - (sum_x / weight) * (sum_y / weight)) / spread();
    endfunction

    function real at(real x);
      return sum_y / weight + slope() * (x - sum_x / weight);
    endfunction
  endclass

endpackage
