// =============================================================================
// vddd_missing_seq.sv: sequencer with A and B at fixed mid-range codes
// =============================================================================

`timescale 1us/1ns

module vddd_missing_seq (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] code,
  output logic       smp_a,
  output logic       smp_b
);

  // A is fixed at 341 and B at 170 from reset on. Every bit differs between
  // the two codes, so every code shifter changes at each slot.
  nw_seq #(
    .MODE_RESET    (3'd1),
    .LEVEL_A_RESET (9'd341),
    .LEVEL_B_RESET (9'd170)
  ) sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr_en   (1'b0),
    .wr_addr (3'd0),
    .wr_data (21'd0),
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b)
  );

endmodule
