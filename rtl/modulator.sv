`timescale 1ns/1ps

// First-order accumulator on the 16-bit fraction of the channel word. The carry
// of each update picks the divide ratio N or N+1, and the sum left behind is the
// residue r by which the resulting divided edge leads its ideal time (r*Tdco).
// Modulus and residue of one update are registered on the same edge.
module modulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [19:0] channel,
  output logic [2:0]  modulus,
  output logic [15:0] residue
);

  logic [16:0] sum;
  logic [3:0]  ratio;
  logic [2:0]  ratio_clamped;

  assign sum   = {1'b0, residue} + {1'b0, channel[15:0]};
  assign ratio = {1'b0, channel[18:16]} + {3'b0, sum[16]};

  // Integer parts below 8 or a carry past 15 cannot be divided, so pin them
  assign ratio_clamped = !channel[19] ? 3'd0 : ratio[3] ? 3'd7 : ratio[2:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      modulus <= 3'd0;
      residue <= 16'd0;
    end else begin
      modulus <= ratio_clamped;
      residue <= sum[15:0];
    end
  end

endmodule
