`timescale 1ns/1ps

// Proportional-integral filter on the bang-bang sign s (+1 when early is set):
// I <- I - alpha*s, fine = I - beta*s. The integrator carries six fraction bits,
// so alpha = 1 is 1/64 LSB. Both outcomes are prepared from registered state and
// early only selects one, because early arrives less than 5 ns before the edge.
module loop_filter #(
  parameter logic [13:0] ALPHA_TRACK   = 14'd1,
  parameter logic [7:0]  BETA_TRACK    = 8'd1,
  parameter logic [13:0] ALPHA_ACQUIRE = 14'd16,
  parameter logic [7:0]  BETA_ACQUIRE  = 8'd4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        load,
  input  logic        run,
  input  logic        acquire,
  input  logic [7:0]  preset_fine,
  output logic [7:0]  fine,
  output logic [13:0] integrator
);

  localparam logic [13:0] TOP  = {8'd255, 6'd0};
  localparam logic [13:0] HALF = 14'd32;

  logic [13:0] alpha;
  logic [13:0] kick;
  logic [13:0] integrator_up, integrator_down;
  logic [7:0]  fine_up, fine_down;

  assign alpha = acquire ? ALPHA_ACQUIRE : ALPHA_TRACK;
  assign kick  = alpha + {acquire ? BETA_ACQUIRE : BETA_TRACK, 6'd0};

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
  // Each fine candidate folds round(I +- alpha) +- beta into one addition, and
  // saturating the sum gives the same code as saturating the integrator first.
  logic [14:0] raised, lowered;
  logic [9:0]  fine_raised, fine_lowered;

  assign raised          = {1'b0, integrator} + {1'b0, alpha};
  assign lowered         = {1'b0, integrator} - {1'b0, alpha};
  assign integrator_up   = (raised > {1'b0, TOP}) ? TOP : raised[13:0];
  assign integrator_down = lowered[14] ? 14'd0 : lowered[13:0];

  assign fine_raised  = 10'(({2'b0, integrator} + {2'b0, kick} + {2'b0, HALF}) >> 6);
  assign fine_lowered = 10'(({2'b0, integrator} - {2'b0, kick} + {2'b0, HALF}) >> 6);
  assign fine_up      = saturated(fine_raised);
  assign fine_down    = saturated(fine_lowered);

  always_comb begin
    if (load)
      fine = preset_fine;
    else if (!run)
      fine = rounded(integrator);
    else
      fine = early ? fine_down : fine_up;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= {8'd128, 6'd0};
    else if (load)
      integrator <= {preset_fine, 6'd0};
    else if (run)
      integrator <= early ? integrator_down : integrator_up;
  end

endmodule
