// =============================================================================
// step_tb.sv: one code step through the timed model
// =============================================================================

`timescale 1us/1ns

module step_tb;

  logic [8:0] code = 9'd0;
  real        vdac, dac_out, hold_a, hold_b, we_a, we_b;

  // Both switches closed, as bench/settle.sp runs the transistors.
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

  // +start=CODE +step=LSB +tstep=US +tend=US +out=FILE: the code moves from
  // start to start + step at tstep; WE_A is written every 0.1 us.
  initial begin
    string path;
    int    fd, start, step;
    real   t_step, t_end;

    if (!$value$plusargs("out=%s", path))     $fatal(1, "step_tb: no +out=FILE");
    if (!$value$plusargs("start=%d", start))  $fatal(1, "step_tb: no +start=CODE");
    if (!$value$plusargs("step=%d", step))    $fatal(1, "step_tb: no +step=LSB");
    if (!$value$plusargs("tstep=%f", t_step)) $fatal(1, "step_tb: no +tstep=US");
    if (!$value$plusargs("tend=%f", t_end))   $fatal(1, "step_tb: no +tend=US");
    if (start < 0 || start > 511 || start + step < 0 || start + step > 511)
      $fatal(1, "step_tb: the step leaves codes 0 to 511");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "step_tb: cannot write %s", path);
    $fdisplay(fd, "time we_a dac_out");

    code = 9'(start);
    fork
      #(t_step) code = 9'(start + step);
      repeat (int'(t_end / 0.1) + 1) begin
        $fdisplay(fd, "%.9e %.12e %.12e", $realtime * 1.0e-6, we_a, dac_out);
        #0.1;
      end
    join
    $fclose(fd);
    $finish;
  end

endmodule
