// =============================================================================
// nw_dac_model.sv: real-number model of the DAC and hold channels
// =============================================================================

`timescale 1us/1ns

module nw_dac_model (
  input  logic [8:0] code,
  input  logic       smp_a,
  input  logic       smp_b,
  output real        vdac,
  output real        dac_out,
  output real        hold_a,
  output real        hold_b,
  output real        we_a,
  output real        we_b
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // Ideal until +nw_params=FILE names a parameter file.
  real vrefh  = 1.4;
  real vrefl  = 0.4;
  real r_unit = 20.0e3;

  // ---------------------------------------------------------------------------
  // Ladder
  // ---------------------------------------------------------------------------

  function automatic real ladder(input logic [8:0] value);
    return vrefl + (vrefh - vrefl) * real'(value) / 512.0;
  endfunction

  always @* vdac = ladder(code);
  always @* dac_out = vdac;

  // ---------------------------------------------------------------------------
  // Hold channels
  // ---------------------------------------------------------------------------

  initial begin
    hold_a = vrefl;
    hold_b = vrefl;
  end

  always @(dac_out or smp_a) if (smp_a) hold_a = dac_out;
  always @(dac_out or smp_b) if (smp_b) hold_b = dac_out;

  always @* we_a = hold_a;
  always @* we_b = hold_b;

endmodule
