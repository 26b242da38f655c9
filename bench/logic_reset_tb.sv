`timescale 1ns/1ps

// Reset test of the logic top: every output bit must be known from the first reset edge on
module logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;

  `include "logic_reset_dut.svh"

  // Bits ever seen unknown, from a clock edge in reset to 64 cycles after its release
  logic [$bits(outputs)-1:0] seen = '0;

  task automatic check();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen[i] = 1'b1;
  endtask

  always #5 clk = ~clk;

  initial begin
    #2 rst_n = 1'b0;
    repeat (4) begin
      @(posedge clk);
      #1 check();
      @(negedge clk);
      #1 check();
    end
    rst_n = 1'b1;
    repeat (64) begin
      @(posedge clk);
      #1 check();
      @(negedge clk);
      #1 check();
    end
    $display("unknown_bits = %0d", $countones(seen));
    $display("reset test done");
    $finish;
  end

endmodule
