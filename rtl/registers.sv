`timescale 1ns/1ps

// APB register block on the logic clock. Channel words outside 8.0 to 10.0 are clamped and
// flagged, and the reset values run the loop at 9.95 with LMS on and no write at all.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic [19:0] channel,
  output logic        lms_enable,
  output logic        preset_start,
  output logic [4:0]  preset_band,
  output logic [7:0]  preset_fine,
  output logic [11:0] preset_k,
  output logic [7:0]  preset_step,
  output logic [5:0]  alpha_track,
  output logic [3:0]  beta_track,
  output logic [5:0]  alpha_acquire,
  output logic [3:0]  beta_acquire,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [11:0] k,
  input  logic [7:0]  band_step
);

  localparam logic [3:0] CHANNEL     = 4'h0;
  localparam logic [3:0] CONTROL     = 4'h1;
  localparam logic [3:0] PRESET      = 4'h2;
  localparam logic [3:0] GAINS       = 4'h3;
  localparam logic [3:0] STATUS      = 4'h4;
  localparam logic [3:0] CALIBRATION = 4'h5;
  localparam logic [3:0] STEP        = 4'h6;

  localparam logic [31:0] CHANNEL_LOW  = 32'h0008_0000;
  localparam logic [31:0] CHANNEL_HIGH = 32'h000A_0000;

  logic reset_n;

  reset_synchroniser reset_synchroniser (.clk, .rst_n, .reset_n);

  // The two low address bits select a byte within the word and are ignored
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0] address;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0] word;
  logic       write, read;
  logic       clamped;

  assign address = paddr;
  assign word    = address[5:2];
  assign write   = psel && penable && pwrite;
  assign read    = psel && !penable && !pwrite;
  assign pready  = 1'b1;

  // Writes
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      channel       <= 20'h9F333;
      clamped       <= 1'b0;
      lms_enable    <= 1'b1;
      preset_start  <= 1'b0;
      preset_band   <= 5'd16;
      preset_fine   <= 8'd128;
      preset_k      <= 12'd1429;
      preset_step   <= 8'd48;
      alpha_track   <= 6'd2;
      beta_track    <= 4'd2;
      alpha_acquire <= 6'd32;
      beta_acquire  <= 4'd15;
    end else if (write) begin
      case (word)
        CHANNEL: begin
          if (pwdata < CHANNEL_LOW) begin
            channel <= CHANNEL_LOW[19:0];
            clamped <= 1'b1;
          end else if (pwdata > CHANNEL_HIGH) begin
            channel <= CHANNEL_HIGH[19:0];
            clamped <= 1'b1;
          end else begin
            channel <= pwdata[19:0];
            clamped <= 1'b0;
          end
        end

        CONTROL: begin
          lms_enable   <= pwdata[0];
          preset_start <= pwdata[1];
        end

        PRESET: begin
          preset_band <= pwdata[4:0];
          preset_fine <= pwdata[15:8];
          preset_k    <= pwdata[27:16];
        end

        STEP: preset_step <= pwdata[7:0];

        GAINS: begin
          alpha_track   <= pwdata[5:0];
          beta_track    <= pwdata[11:8];
          alpha_acquire <= pwdata[21:16];
          beta_acquire  <= pwdata[27:24];
        end

        default: ;
      endcase
    end
  end

  // Reads, registered in the setup phase
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      prdata <= 32'd0;
    end else if (read) begin
      case (word)
        CHANNEL:     prdata <= {12'd0, channel};
        CONTROL:     prdata <= {30'd0, preset_start, lms_enable};
        PRESET:      prdata <= {4'd0, preset_k, preset_fine, 3'd0, preset_band};
        GAINS:       prdata <= {4'd0, beta_acquire, 2'd0, alpha_acquire, 4'd0, beta_track, 2'd0, alpha_track};
        STATUS:      prdata <= {8'd0, fine, 3'd0, band, 5'd0, clamped, cal_fail, lock};
        CALIBRATION: prdata <= {8'd0, band_step, 4'd0, k};
        STEP:        prdata <= {24'd0, preset_step};
        default:     prdata <= 32'd0;
      endcase
    end
  end

endmodule
