`timescale 1ns/1ps

// Start-up and mode control. After a settling count the loop either starts tracking from the
// preset band, fine code and k, or runs the band search, acquires on the PFD and arbiter, and
// hands over to the bang-bang detector once the acquisition sign has reversed four times. The
// filter keeps its acquisition gear after the hand-over and after a band step in tracking,
// until the loop is steady in it, and after the move from the calibration channel. A loss of
// lock, a slip seen before the first lock or any other channel change goes back to acquisition,
// and a channel change of 1/16 or more, any change during the search or acquisition, an
// integrator stranded at a rail or a loss of a loop that runs on presets back to the band search.
// A preset start whose PFD is paired one edge off tracks in the acquisition gear until steady.
module sequencer #(
  parameter int unsigned PRESET_CYCLES    = 16,
  parameter int unsigned START_CYCLES     = 32,
  parameter int unsigned HANDOVER_FLIPS   = 4,
  parameter int unsigned GEAR_CYCLES      = 255,
  parameter int unsigned START_MASK       = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       preset_start,
  input  logic [4:0] preset_band,
  input  logic       search_done,
  input  logic [4:0] search_band,
  input  logic       acquire_sign,
  input  logic       lost,
  input  logic       paired_off,
  input  logic       steady,
  input  logic       retune,
  input  logic       move,
  input  logic       research,
  input  logic       band_up,
  input  logic       band_down,
  output logic [4:0] band,
  output logic       dco_enable,
  output logic       divider_reset,
  output logic       load,
  output logic       search_start,
  output logic       acquire,
  output logic       acquire_start,
  output logic       track,
  output logic       gear_acquire,
  output logic       mask,
  output logic       released,
  output logic       from_presets
);

  localparam logic [5:0] PRESET_LAST = 6'(PRESET_CYCLES - 1);
  localparam logic [5:0] START_LAST  = 6'(START_CYCLES - 1);
  localparam logic [2:0] FLIPS_LAST  = 3'(HANDOVER_FLIPS - 1);
  localparam logic [7:0] GEAR_LAST   = 8'(GEAR_CYCLES - 1);
  localparam logic [7:0] MASK_LAST   = 8'(START_MASK - 1);

  typedef enum logic [2:0] {
    SETTLE,
    SEARCH,
    ACQUIRE,
    TRACK
  } state_t;

  state_t     state;
  logic [5:0] count;
  logic [2:0] flips;
  logic       last_sign;
  logic [7:0] window;
  logic       window_gear;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SETTLE;
      count         <= '0;
      band          <= 5'd16;
      dco_enable    <= 1'b1;
      divider_reset <= 1'b1;
      search_start  <= 1'b0;
      flips         <= '0;
      last_sign     <= 1'b0;
      window        <= '0;
      window_gear   <= 1'b0;
      released      <= 1'b0;
      from_presets  <= 1'b0;
    end else begin
      search_start <= 1'b0;
      released     <= 1'b0;
      if (state == SEARCH)
        from_presets <= 1'b0;
      // The acquisition gear ends once the loop is steady in it, or at the end of its window
      // steady from before the window takes two edges to clear
      if (window_gear && steady && window < GEAR_LAST - 8'd2)
        window <= '0;
      else if (window != '0)
        window <= window - 8'd1;

      case (state)
        // Presets load for a fixed count and the divider is released on a logic edge. The next
        // edge comes before the first trip, so its detector sign is not a decision.
        SETTLE: begin
          dco_enable <= 1'b1;
          count      <= count + 1'b1;
          if (preset_start) begin
            band <= preset_band;
            if (count == PRESET_LAST) begin
              state         <= TRACK;
              released      <= 1'b1;
              divider_reset <= 1'b0;
              window        <= MASK_LAST;
              window_gear   <= 1'b0;
              from_presets  <= 1'b1;
            end
          end else if (count == START_LAST) begin
            state         <= SEARCH;
            search_start  <= 1'b1;
            divider_reset <= 1'b0;
          end
        end

        // The band search holds and releases the divider itself, and a channel write restarts it
        SEARCH: begin
          band <= search_band;
          if (search_done && !research) begin
            state     <= ACQUIRE;
            flips     <= '0;
            last_sign <= acquire_sign;
          end
        end

        ACQUIRE: begin
          if (band_up)
            band <= band + 5'd1;
          else if (band_down)
            band <= band - 5'd1;

          last_sign <= acquire_sign;
          if (research) begin
            state        <= SEARCH;
            search_start <= 1'b1;
          end else if (acquire_sign != last_sign) begin
            flips <= flips + 3'd1;
            if (flips == FLIPS_LAST) begin
              state       <= TRACK;
              window      <= GEAR_LAST;
              window_gear <= 1'b1;
            end
          end
        end

        // A band step or the move opens a window in the acquisition gear with the lock rules held.
        // On presets the band step is the stored one, not one measured on this DCO, and the
        // acquisition's band steps would jump by the wrong amount, so a loss runs the search.
        // A preset start whose PFD is paired one edge off, its first divided edge ahead of its
        // reference by up to a few ns, opens the same window, which pulls the lead in about
        // seven times faster than the tracking gear and holds the loss rules meanwhile.
        TRACK: begin
          if (research || (lost && from_presets)) begin
            state        <= SEARCH;
            search_start <= 1'b1;
          end else if (lost || (retune && !move)) begin
            state     <= ACQUIRE;
            flips     <= '0;
            last_sign <= acquire_sign;
          end else if (move) begin
            window      <= GEAR_LAST;
            window_gear <= 1'b1;
          end else if (band_up || band_down) begin
            band        <= band_up ? band + 5'd1 : band - 5'd1;
            window      <= GEAR_LAST;
            window_gear <= 1'b1;
          end else if (paired_off && from_presets && window == '0) begin
            window      <= GEAR_LAST;
            window_gear <= 1'b1;
          end
        end

        default: state <= SETTLE;
      endcase
    end
  end

  assign load          = (state == SETTLE);
  assign acquire       = (state == ACQUIRE);
  assign acquire_start = acquire && flips == '0;
  assign track         = (state == TRACK);
  assign gear_acquire  = acquire || (track && window != '0 && window_gear);
  assign mask          = track && window != '0;

endmodule
