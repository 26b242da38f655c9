`timescale 1ns/1ps

// Fine code to DAC lines, both parts registered on the same edge
module thermometer_decoder #(
  parameter logic [7:0] RESET_CODE = 8'd128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  fine,
  output logic [30:0] fine_therm,
  output logic [2:0]  fine_bin
);

  function automatic logic [30:0] thermometer(input logic [4:0] count);
    logic [30:0] lines;
    for (int i = 0; i < 31; i++)
      lines[i] = 5'(i) < count;
    return lines;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_therm <= thermometer(RESET_CODE[7:3]);
      fine_bin   <= RESET_CODE[2:0];
    end else begin
      fine_therm <= thermometer(fine[7:3]);
      fine_bin   <= fine[2:0];
    end
  end

endmodule
