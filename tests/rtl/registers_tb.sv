`timescale 1ns/1ps

// APB reads and writes of the register block, with its reset values and channel clamping
module registers_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic [19:0] channel;
  logic        lms_enable, preset_start;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine, preset_step;
  logic [11:0] preset_k;
  logic [5:0]  alpha_track, alpha_acquire;
  logic [3:0]  beta_track, beta_acquire;
  logic        lock = 1'b1, cal_fail = 1'b0;
  logic [4:0]  band = 5'd21;
  logic [7:0]  fine = 8'd151;
  logic [11:0] k = 12'd1431;
  logic [7:0]  band_step = 8'd24;
  integer      errors = 0;

  registers registers (.*);

  always #5 clk = ~clk;

  task automatic write(input logic [5:0] address, input logic [31:0] data);
    @(negedge clk) {psel, penable, pwrite, paddr, pwdata} = {3'b101, address, data};
    @(negedge clk) penable = 1'b1;
    @(negedge clk) {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic expect_read(input logic [5:0] address, input logic [31:0] expected, input string what);
    @(negedge clk) {psel, penable, pwrite, paddr} = {3'b100, address};
    @(negedge clk) penable = 1'b1;
    if (prdata !== expected || pready !== 1'b1) begin
      errors++;
      $display("error: %s read %h, expected %h", what, prdata, expected);
    end
    @(negedge clk) {psel, penable} = 2'b00;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Reset values
    expect_read(6'h00, 32'h0009_F333, "channel after reset");
    expect_read(6'h04, 32'h0000_0001, "control after reset");
    expect_read(6'h08, {4'd0, 12'd1429, 8'd128, 3'd0, 5'd16}, "presets after reset");
    expect_read(6'h0C, {4'd0, 4'd15, 2'd0, 6'd32, 4'd0, 4'd2, 2'd0, 6'd2}, "gains after reset");
    expect_read(6'h18, 32'd48, "band step after reset");
    if (channel !== 20'h9F333 || !lms_enable || preset_start) begin
      errors++;
      $display("error: reset outputs channel %h lms %b preset %b", channel, lms_enable, preset_start);
    end

    // Status
    expect_read(6'h10, {8'd0, 8'd151, 3'd0, 5'd21, 5'd0, 1'b0, 1'b0, 1'b1}, "status");
    expect_read(6'h14, {8'd0, 8'd24, 4'd0, 12'd1431}, "calibration");

    // Channel words inside, at and beyond the range
    write(6'h00, 32'h0009_8000);
    expect_read(6'h00, 32'h0009_8000, "channel 9.5");
    expect_read(6'h10, 32'h0097_1501, "status after 9.5");
    write(6'h00, 32'h000C_0000);
    expect_read(6'h00, 32'h000A_0000, "channel 12.0 clamped");
    expect_read(6'h10, 32'h0097_1505, "clamp flag after 12.0");
    write(6'h00, 32'h000A_0000);
    expect_read(6'h10, 32'h0097_1501, "no clamp at 10.0");
    write(6'h00, 32'h0007_0000);
    expect_read(6'h00, 32'h0008_0000, "channel 7.0 clamped");
    expect_read(6'h10, 32'h0097_1505, "clamp flag after 7.0");
    write(6'h00, 32'h0008_0000);
    expect_read(6'h00, 32'h0008_0000, "channel 8.0");
    expect_read(6'h10, 32'h0097_1501, "no clamp at 8.0");
    write(6'h00, 32'h0100_0000);
    expect_read(6'h00, 32'h000A_0000, "channel with high bits clamped");
    if (channel !== 20'hA0000) begin
      errors++;
      $display("error: channel output %h after a clamped write", channel);
    end

    // Other registers
    write(6'h04, 32'h0000_0002);
    expect_read(6'h04, 32'h0000_0002, "control");
    write(6'h08, {4'd0, 12'd1300, 8'd123, 3'd0, 5'd18});
    expect_read(6'h08, {4'd0, 12'd1300, 8'd123, 3'd0, 5'd18}, "presets");
    write(6'h18, 32'd31);
    expect_read(6'h18, 32'd31, "band step");
    if (lms_enable || !preset_start || preset_band != 5'd18 || preset_fine != 8'd123 || preset_k != 12'd1300
        || preset_step != 8'd31) begin
      errors++;
      $display("error: register outputs do not follow the writes");
    end
    expect_read(6'h3C, 32'd0, "unmapped word");

    $display("register_errors = %0d", errors);
    $finish;
  end

endmodule
