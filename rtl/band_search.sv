`timescale 1ns/1ps

// Successive approximation of the DCO band at mid-scale fine code, then of the top five fine
// bits on that band and on its neighbour, whose difference is the band step in fine LSB. The
// search ends on whichever of the two bands has its fine code nearer mid-scale. Each trial holds
// the divider, releases it and reads the arbiter 8 (band bits) or 16 (fine bits) reference
// cycles later: a divided edge first means the DCO is fast and the trial bit is cleared.
module band_search #(
  parameter int unsigned HOLD_CYCLES    = 2,
  parameter int unsigned BAND_CYCLES    = 8,
  parameter int unsigned MEASURE_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       release_idle,
  input  logic       load,
  input  logic [7:0] preset_step,
  input  logic       learn,
  input  logic [7:0] step_learnt,
  input  logic       early,
  input  logic       first,
  input  logic       up,
  output logic       busy,
  output logic       done,
  output logic       hold,
  output logic       long_ramp,
  output logic       band_trial,
  output logic [1:0] release_cycles,
  output logic [4:0] band,
  output logic [7:0] fine,
  output logic [7:0] band_step
);

  localparam logic [4:0] HOLD_LAST = 5'(HOLD_CYCLES - 1);
  localparam logic [4:0] MEASURED  = 5'(MEASURE_CYCLES + 1);
  localparam logic [4:0] BAND_MEASURED = 5'(BAND_CYCLES + 1);
  localparam logic [7:0] STEP_MIN      = 8'd8;
  localparam logic [7:0] FINE_LOW_BITS = 8'b0000_0100;
  localparam logic [7:0] STEP_MAX      = 8'd224;

  typedef enum logic [2:0] {
    IDLE,
    BAND,
    FINE_HOME,
    FINE_NEIGHBOUR,
    HOME
  } phase_t;

  phase_t      phase;
  logic        counting;
  logic [4:0]  count;
  logic [2:0]  bit_index;
  logic [4:0]  band_home;
  logic [7:0]  fine_home;
  logic        fast;
  logic        last_bit;
  logic [4:0]  band_decided;
  logic [7:0]  fine_decided;
  logic [4:0]  neighbour;
  logic [7:0]  step_difference, step_found, step_kept;
  logic        measured;
  logic        fine_trial;
  logic        paired_late, passed_late;
  logic        early_seen;

  assign fine_trial = (phase == FINE_HOME || phase == FINE_NEIGHBOUR);
  assign last_bit   = (phase == BAND) ? (bit_index == 3'd0) : (bit_index == 3'd3);

  // A fine trial's first divided edge can come before its reference edge, because the trial
  // is released with little offset. It then clears the up that the reference edges set during
  // the hold, and every later edge is paired with the reference edge before its own. The up of
  // the first logic edge shows this. While the divided edge stays ahead of its reference edge,
  // up is still set at each logic edge and the detector reads early. Once it is more than half
  // a period ahead, the next divided edge comes before the logic edge and clears up, and that
  // edge alone sees early without up. Either means a fast DCO. A band trial keeps the arbiter
  // alone, since its DCO can be slow enough to leave up set at the first logic edge.
  assign fast = first || (fine_trial && paired_late && (up || early_seen || passed_late));

  // Trial bit kept or cleared
  assign band_decided = fast ? band & ~(5'd1 << bit_index) : band;
  assign fine_decided = fast ? fine & ~(8'd1 << bit_index) : fine;

  // A fine code above mid-scale needs a faster band, so the faster neighbour is measured
  always_comb begin
    if (fine_decided[7])
      neighbour = (band_home == 5'd31) ? 5'd30 : band_home + 5'd1;
    else
      neighbour = (band_home == 5'd0) ? 5'd1 : band_home - 5'd1;
  end

  // The filter's widest band-step window (8 to 247) takes a step of up to 224 LSB. A fine trial
  // that ended at a rail did not find its code, and a step under 8 LSB is below the trials'
  // resolution, so either keeps the stored step.
  logic step_valid;

  function automatic logic at_rail(input logic [4:0] top_bits);
    return top_bits == 5'd0 || top_bits == 5'd31;
  endfunction

  assign step_difference = (fine_home > fine_decided) ? fine_home - fine_decided : fine_decided - fine_home;
  assign step_valid      = !at_rail(fine_home[7:3]) && !at_rail(fine_decided[7:3]) && step_difference >= STEP_MIN;

  // A fine range short of two band steps rails one of the two trials on most channels. When
  // exactly one has railed, and on its own side (the faster band low, the slower band high), the
  // true step is at least the difference, so a smaller stored step is raised to it. Keeping the
  // stored step there would leave the filter's gains and window set for a far smaller step.
  logic [7:0] fine_faster, fine_slower;
  logic       faster_low, slower_high, step_bounded;

  assign fine_faster  = (band > band_home) ? fine_decided : fine_home;
  assign fine_slower  = (band > band_home) ? fine_home : fine_decided;
  assign faster_low   = fine_faster[7:3] == 5'd0;
  assign slower_high  = fine_slower[7:3] == 5'd31;
  assign step_bounded = (faster_low != slower_high) && !at_rail(faster_low ? fine_slower[7:3] : fine_faster[7:3])
                     && fine_slower > fine_faster && step_found > band_step;
  assign step_found      = (step_difference > STEP_MAX) ? STEP_MAX : step_difference;
  assign step_kept       = (step_learnt > STEP_MAX) ? STEP_MAX : step_learnt;

  // The search ends on whichever of the two bands has its fine code nearer mid-scale
  logic [7:0] home_offset, neighbour_offset;
  logic       neighbour_nearer;

  assign home_offset      = fine_home[7] ? fine_home - 8'd128 : 8'd127 - fine_home;
  assign neighbour_offset = fine_decided[7] ? fine_decided - 8'd128 : 8'd127 - fine_decided;
  assign neighbour_nearer = neighbour_offset < home_offset;

  // A band step is worth several fine trial steps, so the band bits are read after half the
  // cycles. The fine bits keep the full count, because the measured band step carries their error.
  assign measured = count == ((phase == BAND) ? BAND_MEASURED : MEASURED);

  // The arbiter and PFD come registered from the control top, so early is registered here to
  // match them, and every reading belongs to the logic edge before the one that acts on it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      early_seen <= 1'b0;
    else
      early_seen <= early;
  end

  // Trial sequencing
  // hold falls HOLD_CYCLES edges into a trial, and the arbiter is read BAND_CYCLES or
  // MEASURE_CYCLES edges after the reference edge that follows, one edge later for its register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      counting    <= 1'b0;
      count       <= '0;
      bit_index   <= 3'd0;
      band        <= 5'd16;
      fine        <= 8'd128;
      band_home   <= 5'd16;
      fine_home   <= 8'd128;
      band_step   <= 8'd0;
      hold        <= 1'b1;
      long_ramp   <= 1'b1;
      done        <= 1'b0;
      paired_late <= 1'b0;
      passed_late <= 1'b0;
    end else begin
      done <= 1'b0;

      if (phase == IDLE && load)
        band_step <= preset_step;
      else if (phase == IDLE && learn)
        band_step <= step_kept;

      // A start also aborts a search under way
      if (start) begin
        phase     <= BAND;
        bit_index <= 3'd4;
        band      <= 5'd16;
        fine      <= 8'd128;
        counting  <= 1'b0;
        count     <= '0;
        hold      <= 1'b1;
        long_ramp <= 1'b1;
      end else if (phase == IDLE) begin
        // The hold stays up from reset until a search runs, unless the loop starts from presets
        if (release_idle)
          hold <= 1'b0;
        long_ramp <= 1'b1;
      end else if (!counting) begin
        long_ramp   <= 1'b1;
        paired_late <= 1'b0;
        passed_late <= 1'b0;
        count       <= count + 5'd1;
        if (count == HOLD_LAST) begin
          hold     <= 1'b0;
          counting <= 1'b1;
          count    <= '0;
        end
      end else begin
        long_ramp <= 1'b0;
        count     <= count + 5'd1;
        if (count == 5'd2)
          paired_late <= up;
        else if (paired_late && early_seen && !up)
          passed_late <= 1'b1;

        if (phase == HOME) begin
          phase <= IDLE;
          done  <= 1'b1;
        end else if (measured) begin
          hold     <= 1'b1;
          counting <= 1'b0;
          count    <= '0;

          case (phase)
            BAND: begin
              if (last_bit) begin
                band      <= band_decided;
                band_home <= band_decided;
                phase     <= FINE_HOME;
                bit_index <= 3'd7;
                fine      <= 8'd128 | FINE_LOW_BITS;
              end else begin
                band      <= band_decided | (5'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
              end
            end

            FINE_HOME: begin
              if (last_bit) begin
                fine_home <= fine_decided;
                band      <= neighbour;
                phase     <= FINE_NEIGHBOUR;
                bit_index <= 3'd7;
                fine      <= 8'd128 | FINE_LOW_BITS;
              end else begin
                fine      <= fine_decided | (8'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
              end
            end

            FINE_NEIGHBOUR: begin
              if (last_bit) begin
                band_step <= (step_valid || step_bounded) ? step_found : band_step;
                band      <= neighbour_nearer ? band : band_home;
                fine      <= neighbour_nearer ? fine_decided : fine_home;
                phase     <= HOME;
              end else begin
                fine      <= fine_decided | (8'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
              end
            end

            default: phase <= IDLE;
          endcase
        end
      end
    end
  end

  assign busy = (phase != IDLE);

  // DCO cycles added to the first period of a fine trial and of the final release, which are
  // released on a logic edge. The final release takes one more, so that acquisition starts
  // with the divided edge after its reference edge.
  assign band_trial     = (phase == BAND);
  assign release_cycles = (phase == HOME) ? 2'd3 : 2'd2;

endmodule
