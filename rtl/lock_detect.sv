`timescale 1ns/1ps

// The loop counts as steady after 64 tracking cycles in which the integrator stays within 4 LSB of
// its value at the start of the window and no run of equal signs is longer than 12, with the signs
// about even in the acquisition gear. Lock is declared while the loop is steady in the tracking
// gear and LMS has been ready (settled, or frozen at an integer) for 64 cycles. A fifth cycle with
// a PFD output still high at the logic edge restarts the window. A PFD output is only still high
// there when the edges are more than half a period apart, which a locked loop never is and a
// slipping one is about half the time. Once locked, a run of 64 equal signs, 16 such PFD cycles in
// the present and the last window, or a channel write outside the tracking range drops lock. Before
// the first lock, two windows in a row with 16 such cycles each, or tracking for the backstop count
// without lock, ask for re-acquisition, and a loop on presets with no band search since needs one
// such window once LMS holds for a slip. A loop whose PFD output has been high at every logic edge
// since it began tracking, for 16 cycles and with no slip, is paired one edge off after a start
// with a leading edge (paired_off), which the sequencer pulls in in the acquisition gear before the
// two-window rule can read it as a slip. While mask is high the loss rules and the lock flag are
// held, and steady is still judged. LMS learns on a looser holding flag, the same window in the
// tracking gear with runs of up to 32 equal signs, and not at all while the loop slips.
module lock_detect #(
  parameter int unsigned WINDOW_CYCLES   = 64,
  parameter int unsigned RUN_LIMIT       = 12,
  parameter int unsigned HOLD_RUN        = 32,
  parameter int unsigned LOSS_RUN        = 64,
  parameter int unsigned PENDING_LOCK    = 4,
  parameter int unsigned PENDING_LOSS    = 16,
  parameter int unsigned BACKSTOP_CYCLES = 920,
  parameter int unsigned IMBALANCE       = 4,
  parameter logic [13:0] SPAN            = {8'd4, 6'd0}
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        mask,
  input  logic        gear,
  input  logic        early,
  input  logic        up_seen,
  input  logic        down_seen,
  input  logic        lms_ready,
  input  logic        from_presets,
  input  logic        retune,
  input  logic [13:0] integrator,
  output logic        steady,
  output logic        holding,
  output logic        lock,
  output logic        lost,
  output logic        slipping,
  output logic        paired_off
);

  localparam logic [6:0] RUN_TOP       = 7'(LOSS_RUN);
  localparam logic [6:0] RUN_MAX       = 7'(RUN_LIMIT);
  localparam logic [6:0] HOLD_MAX      = 7'(HOLD_RUN);
  localparam logic [5:0] WINDOW_LAST   = 6'(WINDOW_CYCLES - 1);
  localparam logic [2:0] PENDING_MAX   = 3'(PENDING_LOCK);
  localparam logic [4:0] LOSS_LAST     = 5'(PENDING_LOSS - 1);
  localparam logic [4:0] LOSS_TOP      = 5'(PENDING_LOSS);
  localparam logic [9:0] BACKSTOP_LAST = 10'(BACKSTOP_CYCLES - 1);
  // A standing lead is told from a slip's first run by as many PFD cycles as a slipped window holds
  localparam logic [5:0] PAIRED_LAST   = 6'(PENDING_LOSS - 1);

  logic        sign, last_sign;
  logic        pending;
  logic [6:0]  run_length;
  logic [6:0]  run_next;
  logic [5:0]  window_count;
  logic [13:0] anchor;
  logic [13:0] drift;
  logic        restart;
  logic        mask_last;
  logic [6:0]  early_count;
  logic [2:0]  pending_count;
  logic        balanced;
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

  // The detector's sign is registered first, because early arrives late in the cycle. The PFD
  // outputs come registered from the control top, so both belong to the same logic edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sign <= 1'b0;
    else
      sign <= early;
  end

  assign pending = up_seen || down_seen;

  // Frequency check
  // A free-running window of 64 tracking cycles counts the cycles with a PFD output still high,
  // saturating at the loss limit, which is all that the rules ask of it. After lock the count
  // of the window before is added, so that a slip is seen as soon as it has shown 16 such
  // cycles, wherever the window boundary falls.
  logic [5:0] check_count;
  logic [4:0] check_pending, check_last;
  logic [5:0] recent_pending;
  logic       window_slipped, slipped_last, recent_slipped;
  logic [9:0] backstop_count;
  logic       backstop;

  assign window_slipped = (check_pending == LOSS_TOP) || (check_pending == LOSS_LAST && pending);
  assign recent_pending = {1'b0, check_pending} + {1'b0, check_last} + {5'd0, pending};
  assign recent_slipped = recent_pending >= {1'b0, LOSS_TOP};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_count    <= '0;
      check_pending  <= '0;
      check_last     <= '0;
      slipped_last   <= 1'b0;
      backstop_count <= '0;
    end else if (!run || retune || lost) begin
      check_count    <= '0;
      check_pending  <= '0;
      check_last     <= '0;
      slipped_last   <= 1'b0;
      backstop_count <= '0;
    end else begin
      check_count <= check_count + 6'd1;
      if (check_count == WINDOW_LAST) begin
        check_pending <= '0;
        check_last    <= window_slipped ? LOSS_TOP : check_pending + {4'd0, pending};
        slipped_last  <= window_slipped;
      end else if (pending && check_pending != LOSS_TOP) begin
        check_pending <= check_pending + 5'd1;
      end
      if (lock)
        backstop_count <= '0;
      else if (backstop_count != BACKSTOP_LAST)
        backstop_count <= backstop_count + 10'd1;
    end
  end

  assign backstop = (backstop_count == BACKSTOP_LAST);

  // Slip guard for LMS
  // A slipping loop shows PFD cycles in runs that come and go, and its detector signs then
  // follow the slip rather than the DTC's gain error. So a run of PFD cycles that starts within
  // a window of the last one holds k until a whole window has passed without a PFD cycle. A
  // single long run is a PFD paired one edge off after a start with a leading edge, with the
  // loop itself in lock, and LMS keeps learning there. The release mask of a preset start is
  // left out, because its first edge comes before the first trip.
  logic       counted, counted_last, run_start;
  logic [5:0] quiet_count, since_start;
  logic       unbroken;

  assign counted   = run && pending && (gear || !mask);
  assign run_start = counted && !counted_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slipping     <= 1'b0;
      counted_last <= 1'b0;
      quiet_count  <= '0;
      since_start  <= WINDOW_LAST;
      unbroken     <= 1'b0;
    end else begin
      // Armed until tracking begins, and broken by the first counted cycle without a PFD output
      if (!run)
        unbroken <= 1'b1;
      else if (!pending && (gear || !mask))
        unbroken <= 1'b0;

      counted_last <= counted;
      if (run_start)
        since_start <= '0;
      else if (since_start != WINDOW_LAST)
        since_start <= since_start + 6'd1;

      if (counted)
        quiet_count <= '0;
      else if (quiet_count != WINDOW_LAST)
        quiet_count <= quiet_count + 6'd1;

      if (run_start && since_start != WINDOW_LAST)
        slipping <= 1'b1;
      else if (!counted && quiet_count == WINDOW_LAST)
        slipping <= 1'b0;
    end
  end

  // Unbroken, the run has gone on since it started, so since_start is its length less one
  assign paired_off = unbroken && counted_last && since_start >= PAIRED_LAST && !slipping;

  assign run_next = (sign != last_sign || run_length == 7'd0) ? 7'd1
                  : (run_length == RUN_TOP) ? RUN_TOP
                  : run_length + 7'd1;
  assign drift    = (integrator > anchor) ? integrator - anchor : anchor - integrator;
  assign restart  = (drift > SPAN) || (run_next > RUN_MAX) || (pending && pending_count == PENDING_MAX);
  // The acquisition gear holds the phase with an uneven duty of signs while its integrator is
  // still off, so a window in that gear also needs about as many early signs as late ones
  assign balanced = early_count >= 7'(WINDOW_CYCLES / 2 - IMBALANCE)
                 && early_count <= 7'(WINDOW_CYCLES / 2 + IMBALANCE);
  // Before the first lock a slipping loop shows the PFD count over its limit in two windows
  // in a row, and a loop stuck for any other reason meets the backstop. On presets the slip
  // hold tells a slip from a PFD paired one edge off, so one window is enough there.
  assign lost     = run && ((lock && !mask && (recent_slipped || run_next == RUN_TOP))
                         || (!lock && !mask && check_count == WINDOW_LAST && window_slipped && slipped_last)
                         || (!lock && backstop)
                         || (from_presets && !lock && !mask && slipping && window_slipped));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      steady        <= 1'b0;
      mask_last     <= 1'b0;
      last_sign     <= 1'b0;
      run_length    <= 7'd0;
      window_count  <= 6'd0;
      early_count   <= '0;
      pending_count <= '0;
      anchor        <= 14'd0;
    end else if (!run || retune || lost) begin
      lock          <= 1'b0;
      steady        <= 1'b0;
      mask_last     <= mask;
      run_length    <= 7'd0;
      window_count  <= 6'd0;
      early_count   <= '0;
      pending_count <= '0;
      anchor        <= integrator;
    end else begin
      mask_last  <= mask;
      last_sign  <= sign;
      run_length <= run_next;

      // A calibration failure takes LMS out of its settled state, and lock with it
      if (!lms_ready)
        lock <= 1'b0;

      // Each gear change starts a new window, and lock is only decided outside the mask
      if (restart || mask != mask_last || (window_count == WINDOW_LAST && !steady && gear && !balanced)) begin
        steady        <= 1'b0;
        window_count  <= 6'd0;
        early_count   <= '0;
        pending_count <= '0;
        anchor        <= integrator;
      end else if (window_count == WINDOW_LAST) begin
        steady        <= 1'b1;
        pending_count <= pending_count + {2'd0, pending};
        if (!mask && !lock)
          lock <= lms_ready && ready_count == WINDOW_LAST;
      end else begin
        window_count  <= window_count + 6'd1;
        early_count   <= early_count + {6'd0, sign};
        pending_count <= pending_count + {2'd0, pending};
      end
    end
  end

endmodule
