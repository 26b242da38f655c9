`timescale 1ns/1ps

// The loop counts as steady after 64 tracking cycles in which the integrator stays within
// 4 LSB of its value at the start of the window and no run of equal signs is longer than 12,
// with the signs about even in the acquisition gear. Lock is declared while the loop is steady
// in the tracking gear and LMS has been ready (settled, or frozen at an integer) for 64 cycles.
// Once locked, a run of 64 equal signs, a slip or a channel write outside the tracking range
// drops lock and asks for re-acquisition. A slip is the arbiter, or a PFD output still high at
// the logic edge, contradicting the detector for 16 cycles in a row. It is only trusted if the
// PFD was quiet through the lock window, because a PFD that pairs each divided edge with the
// wrong reference edge, as after a preset start with a leading edge, stays so while the loop
// is locked. While mask is high the loss rules and the lock flag are held, and steady is
// still judged. LMS learns on a looser holding flag, the same window in the tracking gear with
// runs of up to 32 equal signs.
module lock_detect #(
  parameter int unsigned WINDOW_CYCLES = 64,
  parameter int unsigned RUN_LIMIT     = 12,
  parameter int unsigned HOLD_RUN      = 32,
  parameter int unsigned LOSS_RUN      = 64,
  parameter int unsigned DISAGREE_RUN  = 16,
  parameter int unsigned IMBALANCE     = 4,
  parameter logic [13:0] SPAN          = {8'd4, 6'd0}
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        mask,
  input  logic        gear,
  input  logic        early,
  input  logic        first,
  input  logic        up,
  input  logic        down,
  input  logic        lms_ready,
  input  logic        retune,
  input  logic [13:0] integrator,
  output logic        steady,
  output logic        holding,
  output logic        lock,
  output logic        lost
);

  localparam logic [6:0] RUN_TOP       = 7'(LOSS_RUN);
  localparam logic [6:0] RUN_MAX       = 7'(RUN_LIMIT);
  localparam logic [6:0] HOLD_MAX      = 7'(HOLD_RUN);
  localparam logic [5:0] WINDOW_LAST   = 6'(WINDOW_CYCLES - 1);
  localparam logic [3:0] DISAGREE_LAST = 4'(DISAGREE_RUN - 1);

  logic        sign, last_sign;
  logic        arbiter, up_pending, down_pending;
  logic        disagree;
  logic [6:0]  run_length;
  logic [6:0]  run_next;
  logic [3:0]  disagree_count;
  logic [5:0]  window_count;
  logic [13:0] anchor;
  logic [13:0] drift;
  logic        restart;
  logic        slip;
  logic        mask_last;
  logic [6:0]  early_count;
  logic        balanced;
  logic        pfd_clean, pfd_trusted;
  logic [5:0]  ready_count;
  logic [5:0]  hold_count;
  logic [13:0] hold_anchor, hold_drift;

  // Cycles since LMS became ready
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ready_count <= '0;
    else if (!lms_ready)
      ready_count <= '0;
    else if (ready_count != WINDOW_LAST)
      ready_count <= ready_count + 6'd1;
  end

  // Loop holding in the tracking gear, for LMS
  // These are the steady rules with runs of equal signs allowed up to HOLD_RUN, because LMS must
  // keep learning while the residue pattern still breaks runs of 12.
  assign hold_drift = (integrator > hold_anchor) ? integrator - hold_anchor : hold_anchor - integrator;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      holding     <= 1'b0;
      hold_count  <= '0;
      hold_anchor <= '0;
    end else if (!run || mask || gear || retune || hold_drift > SPAN || run_next > HOLD_MAX) begin
      holding     <= 1'b0;
      hold_count  <= '0;
      hold_anchor <= integrator;
    end else if (hold_count == WINDOW_LAST) begin
      holding <= 1'b1;
    end else begin
      hold_count <= hold_count + 6'd1;
    end
  end

  // The detector inputs are registered first, because early arrives late in the cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign        <= 1'b0;
      arbiter      <= 1'b0;
      up_pending   <= 1'b0;
      down_pending <= 1'b0;
    end else begin
      sign        <= early;
      arbiter      <= first;
      up_pending   <= up;
      down_pending <= down;
    end
  end

  assign run_next = (sign != last_sign || run_length == 7'd0) ? 7'd1
                  : (run_length == RUN_TOP) ? RUN_TOP
                  : run_length + 7'd1;
  assign drift    = (integrator > anchor) ? integrator - anchor : anchor - integrator;
  assign restart  = (drift > SPAN) || (run_next > RUN_MAX);
  // The acquisition gear holds the phase with an uneven duty of signs while its integrator is
  // still off, so a window in that gear also needs about as many early signs as late ones
  assign balanced = early_count >= 7'(WINDOW_CYCLES / 2 - IMBALANCE)
                 && early_count <= 7'(WINDOW_CYCLES / 2 + IMBALANCE);
  assign disagree = (arbiter != sign) || (up_pending && sign) || (down_pending && !sign);
  assign slip     = disagree && disagree_count == DISAGREE_LAST;
  assign lost     = run && !mask && lock && ((pfd_trusted && slip) || run_next == RUN_TOP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock           <= 1'b0;
      steady         <= 1'b0;
      mask_last      <= 1'b0;
      last_sign      <= 1'b0;
      run_length     <= 7'd0;
      disagree_count <= '0;
      window_count   <= 6'd0;
      early_count    <= '0;
      pfd_clean      <= 1'b1;
      pfd_trusted    <= 1'b0;
      anchor         <= 14'd0;
    end else if (!run || retune || lost) begin
      lock           <= 1'b0;
      steady         <= 1'b0;
      mask_last      <= mask;
      run_length     <= 7'd0;
      disagree_count <= '0;
      window_count   <= 6'd0;
      early_count    <= '0;
      pfd_clean      <= 1'b1;
      pfd_trusted    <= 1'b0;
      anchor         <= integrator;
    end else begin
      mask_last      <= mask;
      last_sign      <= sign;
      run_length     <= run_next;
      disagree_count <= !disagree ? 4'd0
                      : (disagree_count == DISAGREE_LAST) ? DISAGREE_LAST : disagree_count + 4'd1;

      // A calibration failure takes LMS out of its settled state, and lock with it
      if (!lms_ready)
        lock <= 1'b0;

      // Each gear change starts a new window, and lock is only decided outside the mask
      if (restart || mask != mask_last || (window_count == WINDOW_LAST && !steady && gear && !balanced)) begin
        steady       <= 1'b0;
        window_count <= 6'd0;
        early_count  <= '0;
        pfd_clean    <= 1'b1;
        anchor       <= integrator;
      end else if (window_count == WINDOW_LAST) begin
        steady <= 1'b1;
        if (!mask && !lock) begin
          lock        <= lms_ready && ready_count == WINDOW_LAST;
          pfd_trusted <= pfd_clean;
        end
      end else begin
        window_count <= window_count + 6'd1;
        early_count  <= early_count + {6'd0, sign};
        pfd_clean    <= pfd_clean && !up_pending && !down_pending;
      end
    end
  end

endmodule
