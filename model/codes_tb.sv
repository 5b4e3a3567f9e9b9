// =============================================================================
// codes_tb.sv: model outputs at every code in track mode
// =============================================================================

`timescale 1us/1ns

module codes_tb;

  logic [8:0] code = 9'd0;
  real        vdac, dac_out, hold_a, hold_b, we_a, we_b;

  nw_dac_model dut (
    .code    (code),
    .smp_a   (1'b1),
    .smp_b   (1'b1),
    .vdac    (vdac),
    .dac_out (dac_out),
    .hold_a  (hold_a),
    .hold_b  (hold_b),
    .we_a    (we_a),
    .we_b    (we_b)
  );

  // One line a code, both switches closed as in the transistor sweep.
  initial begin
    string path;
    int    fd;

    if (!$value$plusargs("out=%s", path)) $fatal(1, "codes_tb: no +out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "codes_tb: cannot write %s", path);
    $fdisplay(fd, "code vdac dac_out we_a we_b");

    #1;
    for (int k = 0; k < 512; k++) begin
      code = 9'(k);
      #10;
      $fdisplay(fd, "%0d %.12e %.12e %.12e %.12e", k, vdac, dac_out, we_a, we_b);
    end
    $fclose(fd);
    $finish;
  end

endmodule
