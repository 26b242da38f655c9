`timescale 1ns/1ps

// Scales the modulator residue into the DTC code, code = k*(1 - r)/N.frac, and adapts
// k = Tref/LSB by sign-sign LMS, k += mu*s*sign(r - 1/2). LMS starts in a fast gear and halves
// its step as k reverses its direction over blocks of updates while the loop holds in its
// tracking gear. It counts as settled once k has turned back twice at 1/8 code, and keeps that
// until reset or a calibration failure, while the ladder carries on to the slow gear. Before the first
// reversal, k running one way doubles the step. The code is rounded with a pseudo-random dither,
// because plain rounding correlates with the residue on slowly ramping channels and biases LMS
// there.
module dtc_calibration #(
  parameter logic [11:0] K_LOW         = 12'd256,
  parameter logic [11:0] K_HIGH        = 12'd2560,
  parameter logic [11:0] K_GUARD       = 12'd32,
  parameter int unsigned BLOCK_UPDATES = 16,
  parameter int unsigned FAIL_UPDATES  = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] channel,
  // The code uses the top 12 bits of the residue
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] residue,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        early,
  input  logic        load,
  input  logic        adapt,
  input  logic        holding,
  input  logic        weighted,
  input  logic        override,
  input  logic        override_long,
  input  logic [11:0] preset_k,
  output logic [7:0]  code,
  output logic        settled,
  output logic        near_integer,
  output logic [11:0] k_value,
  output logic        cal_fail
);

  localparam logic [17:0] K_MIN = {K_LOW, 6'd0};
  localparam logic [17:0] K_MAX = {K_HIGH, 6'd0};
  localparam logic [17:0] K_LOW_GUARD  = {K_LOW + K_GUARD, 6'd0};
  localparam logic [17:0] K_HIGH_GUARD = {K_HIGH - K_GUARD, 6'd0};

  // Reciprocal, 2^18 / N.frac
  // The divisor is N.frac to 10 fraction bits, which is exact to 1.2e-4, and LMS
  // absorbs that. Each step tries 1, 2 and 3 times the divisor side by side, so
  // that the path is one subtraction deep rather than two in series.
  logic [19:0] channel_divided;
  logic [13:0] divisor;
  logic [15:0] divisor_triple;
  logic [13:0] remainder;
  logic [13:0] quotient;
  logic [2:0]  step;
  logic        busy;
  logic [15:0] reciprocal;
  logic [1:0]  quotient_bits;
  logic [13:0] remainder_next;

  function automatic logic [15:0] radix4_step(input logic [13:0] rest, input logic [13:0] by,
                                              input logic [15:0] by_triple);
    logic [15:0] shifted;
    shifted = {rest, 2'b00};
    if (shifted >= by_triple)
      return {2'd3, 14'(shifted - by_triple)};
    else if (shifted >= {1'b0, by, 1'b0})
      return {2'd2, 14'(shifted - {1'b0, by, 1'b0})};
    else if (shifted >= {2'b0, by})
      return {2'd1, 14'(shifted - {2'b0, by})};
    else
      return {2'd0, shifted[13:0]};
  endfunction

  assign {quotient_bits, remainder_next} = radix4_step(remainder, divisor, divisor_triple);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel_divided <= 20'd0;
      divisor         <= 14'd0;
      divisor_triple  <= 16'd0;
      remainder       <= 14'd0;
      quotient        <= 14'd0;
      step            <= 3'd0;
      busy            <= 1'b0;
      reciprocal      <= 16'd0;
    end else if (channel != channel_divided) begin
      channel_divided <= channel;
      divisor         <= channel[19:6];
      divisor_triple  <= {2'b0, channel[19:6]} + {1'b0, channel[19:6], 1'b0};
      remainder       <= 14'h1000;
      quotient        <= 14'd0;
      step            <= 3'd0;
      busy            <= 1'b1;
    end else if (busy) begin
      remainder <= remainder_next;
      quotient  <= {quotient[11:0], quotient_bits};
      step      <= step + 3'd1;
      if (step == 3'd7) begin
        busy <= 1'b0;
        // A channel below 8.0 would overflow the quotient, so it gets the largest reciprocal
        reciprocal <= divisor[13] ? {quotient, quotient_bits} : 16'hFFFF;
      end
    end
  end

  // Gain k/N.frac with 4 fraction bits, the code at r = 0
  // Two partial products a cycle ahead keep the multiplier off one long path.
  logic [17:0] k;
  logic [19:0] gain_high, gain_low;
  logic [13:0] gain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_high <= 20'd0;
      gain_low  <= 20'd0;
      gain      <= 14'd0;
    end else begin
      gain_high <= {8'd0, k[17:6]} * {12'd0, reciprocal[15:8]};
      gain_low  <= {8'd0, k[17:6]} * {12'd0, reciprocal[7:0]};
      gain      <= 14'(({gain_high, 8'd0} + {8'd0, gain_low}) >> 14);
    end
  end

  // Code from the residue, in two stages
  // The inverted residue bits give 1 - r to 13 bits, and the two partial products are summed
  // in the second stage with a dither of up to one code in place of the half-code rounding.
  logic [12:0] complement;
  logic [19:0] product_high;
  logic [20:0] product_low;
  logic [27:0] product;
  logic [10:0] code_wide;
  logic        residue_high_product, residue_high;
  logic        residue_far_product, residue_far;
  logic [15:0] dither;

  assign complement   = {~residue[15:4], 1'b1};
  assign product      = {1'b0, product_high, 7'd0} + {7'd0, product_low};
  assign code_wide    = 11'((product + {11'd0, dither, 1'b0}) >> 17);

  // Dither from a 16-bit maximal-length LFSR

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dither <= 16'hACE1;
    else
      dither <= {dither[14:0], dither[15] ^ dither[13] ^ dither[12] ^ dither[10]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product_high         <= 20'd0;
      product_low          <= 21'd0;
      residue_high_product <= 1'b0;
      residue_far_product  <= 1'b0;
      code                 <= 8'd0;
      residue_high         <= 1'b0;
      residue_far          <= 1'b0;
    end else begin
      product_high         <= 20'({6'd0, gain} * {14'd0, complement[12:7]});
      product_low          <= 21'({7'd0, gain} * {14'd0, complement[6:0]});
      residue_high_product <= residue[15];
      residue_far_product  <= residue[15] == residue[14];
      if (override)
        code <= override_long ? 8'd0 : 8'd255;
      else
        code <= (code_wide > 11'd255) ? 8'd255 : code_wide[7:0];
      residue_high         <= residue_high_product;
      residue_far          <= residue_far_product;
    end
  end

  // Sign-sign LMS on k
  // The step is mu*N.frac in units of k, so that mu is the change of the code at r = 0. Gear g
  // takes mu = 2^-g codes, from 1 code in gear 0 to 1/64 code in gear 6, which drops the fraction
  // of N.frac. LMS starts in gear 1. k has six fraction bits.
  localparam logic [5:0] BLOCK_LAST = 6'(BLOCK_UPDATES - 1);
  localparam logic [6:0] FAIL_LAST  = 7'(FAIL_UPDATES - 1);
  localparam logic [2:0] GEAR_SLOW  = 3'd6;
  localparam logic [2:0] GEAR_SETTLED = 3'd3;
  localparam logic [13:0] GAIN_CLIPPED = 14'd4080;

  logic [2:0]  gear;
  logic [17:0] k_step, k_raised, k_lowered;
  logic        freeze;
  logic        at_limit;
  logic [6:0]  limit_count;
  logic [5:0]  block_count;
  logic [17:0] block_start;
  logic        rising, last_rising, block_seen;
  logic        reversal;
  logic        first_seen, turned;
  logic [4:0]  raise_count, raises;
  logic        one_way, last_one_way;

  // Within 1/32 of an integer the residue wraps too seldom to teach LMS anything
  assign near_integer = (channel[15:11] == 5'd0) || (channel[15:11] == 5'd31);
  assign freeze       = near_integer || !adapt;

  // The step is below 16 in units of k, so the clamp is decided from k alone
  assign k_raised  = (k >= K_MAX - 18'h400) ? K_MAX : k + k_step;
  assign k_lowered = (k <= K_MIN + 18'h400) ? K_MIN : k - k_step;
  // A dithering k leaves its limit now and then, so a guard band counts as saturated. A gain
  // whose code at r = 0 clips at 255 counts too, because the DTC has then run out of range.
  assign at_limit = (k <= K_LOW_GUARD) || (k >= K_HIGH_GUARD) || (gain >= GAIN_CLIPPED);
  assign rising   = k > block_start;
  assign k_value  = k[17:6];
  // A block whose updates went at least three to one the same way
  assign raises   = raise_count + {4'd0, early == residue_high};
  assign one_way  = raises >= 5'(BLOCK_UPDATES * 3 / 4) || raises <= 5'(BLOCK_UPDATES / 4);
  // Before the loop holds in its tracking gear, its phase offset makes k swing with the residue
  // pattern, and those swings would pass for reversals
  assign reversal = holding && block_seen && rising != last_rising && !at_limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      k_step <= 18'd0;
    else
      k_step <= {8'd0, channel[19:10] >> gear};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      k            <= K_MIN;
      gear         <= 3'd1;
      first_seen   <= 1'b0;
      turned       <= 1'b0;
      last_one_way <= 1'b0;
      raise_count  <= '0;
      settled      <= 1'b0;
      limit_count  <= '0;
      block_count  <= '0;
      block_start  <= K_MIN;
      last_rising  <= 1'b0;
      block_seen   <= 1'b0;
      cal_fail     <= 1'b0;
    end else if (load) begin
      if (preset_k < K_LOW)
        k <= K_MIN;
      else if (preset_k > K_HIGH)
        k <= K_MAX;
      else
        k <= {preset_k, 6'd0};
      gear         <= 3'd1;
      first_seen   <= 1'b0;
      turned       <= 1'b0;
      last_one_way <= 1'b0;
      raise_count  <= '0;
      settled      <= 1'b0;
      limit_count  <= '0;
      block_count  <= '0;
      block_start  <= {preset_k, 6'd0};
      block_seen   <= 1'b0;
      cal_fail     <= 1'b0;
    end else if (!freeze) begin
      // s*sign(r - 1/2) > 0 raises k. On a calibration channel 0.05 from an integer, below the
      // 1/2-code gear, only residues more than 1/4 from 1/2 move k, while the blocks still count
      // every cycle. There the residue ramps slowly, and the updates nearer 1/2 point the right
      // way no more often than by chance and only add wander.
      if (!weighted || gear <= 3'd1 || residue_far)
        k <= (early == residue_high) ? k_raised : k_lowered;

      // One gear down for each reversal, settled on leaving the 1/8-code gear
      block_count <= block_count + 6'd1;
      raise_count <= raises;
      if (!holding)
        block_seen <= 1'b0;
      if (block_count == BLOCK_LAST) begin
        block_count  <= '0;
        raise_count  <= '0;
        block_start  <= k;
        block_seen   <= holding;
        last_rising  <= rising;
        last_one_way <= one_way;

        // Until the first reversal, two blocks that ran one way in the same direction take the
        // 1-code gear, so that a k far off, or the limit of a DTC that is too short, is reached
        // sooner. The gears from 1/2 to 1/8 code then need two reversals each, and the turn that
        // ends the 1-code gear is not one of them. With k a few percent off, a block's direction
        // is close to a coin toss, so a single turn a rung anneals the ladder too early and
        // leaves k up to 3% off when it counts as settled.
        if (reversal && gear != GEAR_SLOW) begin
          first_seen <= 1'b1;
          if (gear == 3'd0) begin
            gear   <= 3'd1;
            turned <= 1'b0;
          end else if (gear <= GEAR_SETTLED && !turned) begin
            turned <= 1'b1;
          end else begin
            gear   <= gear + 3'd1;
            turned <= 1'b0;
            if (gear == GEAR_SETTLED)
              settled <= 1'b1;
          end
        end else if (!first_seen && one_way && last_one_way && rising == last_rising) begin
          gear <= 3'd0;
        end
      end

      // Failure, and a fresh start of the fast gear
      if (!at_limit) begin
        limit_count <= '0;
      end else if (limit_count == FAIL_LAST) begin
        cal_fail    <= 1'b1;
        limit_count <= '0;
        settled     <= 1'b0;
        gear        <= 3'd1;
        first_seen  <= 1'b0;
        turned      <= 1'b0;
        block_seen  <= 1'b0;
      end else begin
        limit_count <= limit_count + 7'd1;
      end
    end
  end

endmodule
