`timescale 1ns/1ps

// Behavioural divider of the settling run, counting the fitted DCO's edges. The DCO edge
// that sees reset low starts the first period, and the modulus is taken at each divided
// edge for the period that follows, as in the transistor divider.
module divider_fit (
  input  logic       dco,
  input  logic       reset,
  input  logic [2:0] modulus,
  output logic       out
);

  logic       running;
  logic [3:0] count;
  logic [2:0] held;

  always_ff @(posedge dco) begin
    if (reset) begin
      running <= 1'b0;
      count <= 4'd0;
      out <= 1'b0;
    end else if (!running) begin
      running <= 1'b1;
      held <= modulus;
      count <= 4'd1;
    end else if (count == 4'd8 + {1'b0, held}) begin
      held <= modulus;
      count <= 4'd1;
      out <= 1'b1;
    end else begin
      count <= count + 4'd1;
      if (count == 4'd3)
        out <= 1'b0;
    end
  end

endmodule
