`timescale 1ns/1ps

// Proportional-integral filter on a phase sign s (+1 when sign is set): I <- I - alpha*s,
// fine = I - beta*s, with six fraction bits on I. When the integrator leaves the middle two
// thirds of its range the band steps by one and I jumps by the stored band step, so the
// frequency stays put. A band step of more than 80 LSB widens that window and one of more
// than 96 LSB doubles both gains, since the fine code then moves the frequency less. Both
// outcomes are prepared from registered state and the late sign only selects one.
module loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sign,
  input  logic        load,
  input  logic [7:0]  load_fine,
  input  logic        run,
  input  logic        acquire,
  input  logic        far,
  input  logic        step_enable,
  input  logic        wide,
  input  logic        settling,
  input  logic [4:0]  band,
  input  logic [7:0]  band_step,
  input  logic [5:0]  alpha_track,
  input  logic [3:0]  beta_track,
  input  logic [5:0]  alpha_acquire,
  input  logic [3:0]  beta_acquire,
  output logic [7:0]  fine,
  output logic [13:0] integrator,
  output logic        band_up,
  output logic        band_down
);

  localparam logic [13:0] TOP  = {8'd255, 6'd0};
  localparam logic [13:0] HALF = 14'd32;
  localparam logic [7:0]  STEP_NORMAL = 8'd80;
  localparam logic [7:0]  STEP_SLOW   = 8'd96;
  localparam logic [7:0]  HALF_MIDDLE = 8'd43;
  localparam logic [8:0]  HALF_WIDEST = 9'd120;
  localparam logic [8:0]  STEP_GAP    = 9'd16;

  logic [13:0] alpha, alpha_base;
  logic [13:0] kick, beta_base;
  logic        slow_fine;

  // Far from lock the acquisition integrator takes four times its step
  assign alpha_base = !acquire ? {8'd0, alpha_track} : far ? {6'd0, alpha_acquire, 2'd0} : {8'd0, alpha_acquire};
  assign beta_base  = {4'd0, acquire ? beta_acquire : beta_track, 6'd0};

  // A band step of more than 96 LSB means a fine LSB of under half the usual frequency, so the
  // gains are doubled to keep the loop's bandwidth against the DCO's noise
  assign slow_fine = band_step > STEP_SLOW;
  assign alpha     = slow_fine ? alpha_base << 1 : alpha_base;
  assign kick      = alpha + (slow_fine ? beta_base << 1 : beta_base);

  // Band step window
  // The middle two thirds (85 to 170) serve a band step of up to 80 LSB. A larger step is
  // given a window STEP_GAP wider than itself, centred on 127.5, so that the jump lands inside
  // the window and can't step the band straight back. Until the PFD's sign first reverses the
  // widest window (8 to 247) applies, because acquisition starts with the divided edge late by
  // the search's release offset, and a fine code near the window's edge would otherwise step
  // the band the wrong way in the first few cycles.
  logic [8:0] half_step;
  logic [7:0] half_window, middle_low, middle_high;

  assign half_step   = ({1'b0, band_step} + STEP_GAP) >> 1;
  assign half_window = wide ? HALF_WIDEST[7:0]
                     : (band_step <= STEP_NORMAL) ? HALF_MIDDLE
                     : (half_step >= HALF_WIDEST) ? HALF_WIDEST[7:0] : half_step[7:0];
  assign middle_low  = 8'd128 - half_window;
  assign middle_high = 8'd127 + half_window;

  // Band step
  logic [14:0] jumped_down, jumped_up;
  logic [13:0] base;

  // In acquisition a band step waits until the integrator is back inside its window after the
  // last one, so that a stored step far too small can't walk the band across the bank. Tracking
  // steps freely, because its band steps open a window of their own.
  logic stepped, in_window;

  assign in_window = integrator[13:6] >= middle_low && integrator[13:6] <= middle_high;
  assign band_up   = run && step_enable && !(settling && stepped) && integrator[13:6] > middle_high && band != 5'd31;
  assign band_down = run && step_enable && !(settling && stepped) && integrator[13:6] < middle_low && band != 5'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stepped <= 1'b0;
    else if (load || !settling || in_window)
      stepped <= 1'b0;
    else if (band_up || band_down)
      stepped <= 1'b1;
  end

  assign jumped_down = {1'b0, integrator} - {1'b0, band_step, 6'd0};
  assign jumped_up   = {1'b0, integrator} + {1'b0, band_step, 6'd0};

  always_comb begin
    if (band_up)
      base = jumped_down[14] ? 14'd0 : jumped_down[13:0];
    else if (band_down)
      base = (jumped_up > {1'b0, TOP}) ? TOP : jumped_up[13:0];
    else
      base = integrator;
  end

  // The integrator tops out at 255.0, so rounding cannot overflow
  function automatic logic [7:0] rounded(input logic [13:0] value);
    return 8'((value + HALF) >> 6);
  endfunction

  // Bit 9 set means the sum went below zero
  function automatic logic [7:0] saturated(input logic [9:0] value);
    if (value[9])
      return 8'd0;
    else if (value[8])
      return 8'd255;
    else
      return value[7:0];
  endfunction

  // Candidates for s = -1 and s = +1
  logic [14:0] raised, lowered;
  logic [13:0] integrator_up, integrator_down;
  logic [9:0]  fine_raised, fine_lowered;
  logic [7:0]  fine_up, fine_down;

  assign raised          = {1'b0, base} + {1'b0, alpha};
  assign lowered         = {1'b0, base} - {1'b0, alpha};
  assign integrator_up   = (raised > {1'b0, TOP}) ? TOP : raised[13:0];
  assign integrator_down = lowered[14] ? 14'd0 : lowered[13:0];

  assign fine_raised  = 10'(({2'b0, base} + {2'b0, kick} + {2'b0, HALF}) >> 6);
  assign fine_lowered = 10'(({2'b0, base} - {2'b0, kick} + {2'b0, HALF}) >> 6);
  assign fine_up      = saturated(fine_raised);
  assign fine_down    = saturated(fine_lowered);

  always_comb begin
    if (load)
      fine = load_fine;
    else if (!run)
      fine = rounded(integrator);
    else
      fine = sign ? fine_down : fine_up;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= {8'd128, 6'd0};
    else if (load)
      integrator <= {load_fine, 6'd0};
    else if (run)
      integrator <= sign ? integrator_down : integrator_up;
  end

endmodule
