// =============================================================================
// model_noise_tb.sv: one sample on each channel with noise on
// =============================================================================

`timescale 1us/1ns

module model_noise_tb;

  logic [8:0] code = 9'd256;
  logic       smp_a = 1'b0, smp_b = 1'b0;
  real        vdac, dac_out, hold_a, hold_b, we_a, we_b;

  nw_dac_model dut (
    .code (code), .smp_a (smp_a), .smp_b (smp_b),
    .vdac (vdac), .dac_out (dac_out), .hold_a (hold_a), .hold_b (hold_b),
    .we_a (we_a), .we_b (we_b)
  );

  // A closes and opens in the first sample period of the sequences, B in the second.
  initial begin
    #10  smp_a = 1'b1;
    #50  smp_a = 1'b0;
    #100 $display("a %.12e %.12e %.12e", dac_out, hold_a, we_a);
    #200 smp_b = 1'b1;
    #50  smp_b = 1'b0;
    #10  $display("b %.12e %.12e %.12e", dac_out, hold_b, we_b);
    $finish;
  end

endmodule
