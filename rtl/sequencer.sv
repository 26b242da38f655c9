`timescale 1ns/1ps

// Start-up control. The DCO runs from reset, and the divider is held for a
// fixed settling count while the presets are loaded, then the divider is released
// on a logic edge and the loop runs in tracking from the preset band, fine code and k.
module sequencer #(
  parameter int unsigned SETTLE_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] preset_band,
  output logic [4:0] band,
  output logic       dco_enable,
  output logic       divider_reset,
  output logic       load,
  output logic       track,
  output logic       acquire
);

  localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES);
  localparam logic [COUNT_BITS-1:0] COUNT_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);

  typedef enum logic [2:0] {
    SETTLE,
    TRACK
  } state_t;

  state_t                state;
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= SETTLE;
      count         <= '0;
      band          <= 5'd16;
      dco_enable    <= 1'b1;
      divider_reset <= 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          dco_enable <= 1'b1;
          band       <= preset_band;
          count      <= count + 1'b1;
          if (count == COUNT_LAST) begin
            state         <= TRACK;
            divider_reset <= 1'b0;
          end
        end

        TRACK: ;

        default: state <= SETTLE;
      endcase
    end
  end

  assign load    = (state == SETTLE);
  assign track   = (state == TRACK);
  assign acquire = 1'b0;

endmodule
