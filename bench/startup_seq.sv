// =============================================================================
// startup_seq.sv: sequencer with A at code 0, B at 511
// =============================================================================

`timescale 1us/1ns

module startup_seq (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] code,
  output logic       smp_a,
  output logic       smp_b
);

  // A's triangle starts at its low limit, code 0, and takes 200 frames to
  // leave it; B is a fixed level at the top of the range from reset on.
  nw_seq #(
    .LEVEL_B_RESET (9'd511)
  ) sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr_en   (1'b0),
    .wr_addr (4'd0),
    .wr_data (21'd0),
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b)
  );

endmodule
