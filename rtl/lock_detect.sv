`timescale 1ns/1ps

// Lock is declared after 64 cycles in which the integrator stays within 4 LSB of
// its value at the start of the window and no run of equal signs is longer than 12.
// Once locked, a run of 64 equal signs drops lock and the window starts again.
// The sign is registered first, because early arrives late in the cycle.
module lock_detect #(
  parameter int unsigned WINDOW_CYCLES = 64,
  parameter int unsigned RUN_LIMIT     = 12,
  parameter int unsigned LOSS_RUN      = 64,
  parameter logic [13:0] SPAN          = {8'd4, 6'd0}
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        early,
  input  logic [13:0] integrator,
  output logic        lock
);

  localparam logic [6:0] RUN_TOP     = 7'(LOSS_RUN);
  localparam logic [6:0] RUN_MAX     = 7'(RUN_LIMIT);
  localparam logic [5:0] WINDOW_LAST = 6'(WINDOW_CYCLES - 1);

  logic        sign, last_sign;
  logic [6:0]  run_length;
  logic [6:0]  run_next;
  logic [5:0]  window_count;
  logic [13:0] anchor;
  logic [13:0] drift;
  logic        restart;

  assign run_next = (sign != last_sign || run_length == 7'd0) ? 7'd1
                  : (run_length == RUN_TOP) ? RUN_TOP
                  : run_length + 7'd1;
  assign drift    = (integrator > anchor) ? integrator - anchor : anchor - integrator;
  assign restart  = (drift > SPAN) || (run_next > RUN_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sign <= 1'b0;
    else
      sign <= early;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      last_sign    <= 1'b0;
      run_length   <= 7'd0;
      window_count <= 6'd0;
      anchor       <= 14'd0;
    end else if (!run) begin
      lock         <= 1'b0;
      run_length   <= 7'd0;
      window_count <= 6'd0;
      anchor       <= integrator;
    end else begin
      last_sign  <= sign;
      run_length <= run_next;

      if (lock) begin
        if (run_next == RUN_TOP) begin
          lock         <= 1'b0;
          window_count <= 6'd0;
          anchor       <= integrator;
        end
      end else if (restart) begin
        window_count <= 6'd0;
        anchor       <= integrator;
      end else if (window_count == WINDOW_LAST) begin
        lock <= 1'b1;
      end else begin
        window_count <= window_count + 6'd1;
      end
    end
  end

endmodule
