// =============================================================================
// step_seq.sv: sequencer with A stepping across the full scale
// =============================================================================

`timescale 1us/1ns

module step_seq (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] code,
  output logic       smp_a,
  output logic       smp_b
);

  // A is a fixed level from reset on (MODE: both profiles fixed levels), at
  // code 0, and B at code 256. A's level
  // is written in frames 0 and 2 and taken at the next frame boundary, so A
  // steps to 511 at the start of frame 1 and back to 0 at the start of frame 3.
  localparam logic [3:0] ADDR_LEVEL_A = 4'd4;
  localparam int         WRITE_UP     = 4;
  localparam int         WRITE_DOWN   = 2*16 + 4;

  logic [5:0] clocks;

  // The clocks count from the sequencer's first frame: rst_n released on the
  // falling edge of clk, as the sequencer's own synchroniser takes it.
  logic released;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  end

  // clocks since reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                clocks <= 6'd0;
    else if (!released)        clocks <= 6'd0;
    else if (clocks != 6'd63)  clocks <= clocks + 6'd1;
  end

  logic        wr_en;
  logic [20:0] wr_data;

  always_comb begin
    wr_en   = 1'b0;
    wr_data = 21'd0;
    if (clocks == 6'(WRITE_UP)) begin
      wr_en   = 1'b1;
      wr_data = 21'd511;
    end else if (clocks == 6'(WRITE_DOWN)) begin
      wr_en   = 1'b1;
      wr_data = 21'd0;
    end
  end

  nw_seq #(
    .MODE_RESET    (7'b0_011_011),
    .LEVEL_A_RESET (9'd0),
    .LEVEL_B_RESET (9'd256)
  ) sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr_en   (wr_en),
    .wr_addr (ADDR_LEVEL_A),
    .wr_data (wr_data),
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b)
  );

endmodule
