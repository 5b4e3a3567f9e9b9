// =============================================================================
// model_unknown_tb.sv: an unknown code into the model
// =============================================================================

`timescale 1us/1ns

module model_unknown_tb;

  logic [8:0] code = 9'd100;
  real        vdac, dac_out, hold_a, hold_b, we_a, we_b;

  nw_dac_model dut (
    .code (code), .smp_a (1'b1), .smp_b (1'b1),
    .vdac (vdac), .dac_out (dac_out), .hold_a (hold_a), .hold_b (hold_b),
    .we_a (we_a), .we_b (we_b)
  );

  // A known code, then one bit high-impedance: both outputs are printed after each.
  initial begin
    #1 $display("known %f %f", we_a, we_b);
    code[3] = 1'bz;
    #1 $display("unknown %f %f", we_a, we_b);
    $finish;
  end

endmodule
