// =============================================================================
// triangle_tb.sv: sequencer's profiles through the model, with and without noise
// =============================================================================

`timescale 1us/1ps

module triangle_tb;

  localparam real CLOCK_US = 1.0e6 / 32768.0;

  logic       clk   = 1'b0;
  logic       rst_n;                  // x until time 0, so that its fall resets the sequencer
  logic [8:0] code;
  logic       smp_a, smp_b;

  always #(CLOCK_US / 2.0) clk = ~clk;

  // Registers at their reset values: A runs the default triangle and B sits
  // at its fixed level. +profile=N writes A's profile N into MODE (B's stays
  // the fixed level) in the first frame, between two falling clock edges, and
  // the sequencer takes it at the frame's end: 1 the sawtooth, 2 the single
  // ramp, at A's reset slope and limits.
  localparam logic [3:0] ADDR_MODE   = 4'd3;
  localparam logic [2:0] B_FIXED     = 3'd3;

  logic        wr_en   = 1'b0;
  logic [20:0] wr_data = 21'd0;
  int          profile = 0;

  nw_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr_en   (wr_en),
    .wr_addr (ADDR_MODE),
    .wr_data (wr_data),
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b)
  );

  // ---------------------------------------------------------------------------
  // Two copies of the model on one sequencer
  // ---------------------------------------------------------------------------

  real vdac_n, dac_out_n, hold_a_n, hold_b_n, we_a_n, we_b_n;
  real vdac_q, dac_out_q, hold_a_q, hold_b_q, we_a_q, we_b_q;

  nw_dac_model noisy (
    .code (code), .smp_a (smp_a), .smp_b (smp_b),
    .vdac (vdac_n), .dac_out (dac_out_n), .hold_a (hold_a_n), .hold_b (hold_b_n),
    .we_a (we_a_n), .we_b (we_b_n)
  );

  nw_dac_model #(.QUIET (1'b1)) quiet (
    .code (code), .smp_a (smp_a), .smp_b (smp_b),
    .vdac (vdac_q), .dac_out (dac_out_q), .hold_a (hold_a_q), .hold_b (hold_b_q),
    .we_a (we_a_q), .we_b (we_b_q)
  );

  // ---------------------------------------------------------------------------
  // Record
  // ---------------------------------------------------------------------------

  // One line each time a switch opens, so 4096 lines a second, evenly spaced,
  // each with both channels held. The ideal level is the accumulator with its
  // fraction, which the code truncates.
  int  fd;
  real seconds;

  task automatic record();
    #0.001;
    $fdisplay(fd, "%.9f %.12e %.12e %.12e %.12e %.12e",
              $realtime * 1.0e-6,
              0.4 + real'(sequencer.ramp_a.acc) / 1048576.0 / 512.0,
              we_a_q, we_b_q, we_a_n, we_b_n);
  endtask

  always @(negedge smp_a) if (rst_n) record();
  always @(negedge smp_b) if (rst_n) record();

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path))         $fatal(1, "triangle_tb: no +out=FILE");
    if (!$value$plusargs("seconds=%f", seconds))  seconds = 100.0;
    if ($value$plusargs("profile=%d", profile) && !(profile >= 0 && profile <= 3))
      $fatal(1, "triangle_tb: A has no profile %0d", profile);
    rst_n = 1'b0;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "triangle_tb: cannot write %s", path);
    $fdisplay(fd, "time ideal we_a we_b we_a_noisy we_b_noisy");

    // released between a rising and a falling clock edge, which takes it
    #(9.75 * CLOCK_US) rst_n = 1'b1;
    fork
      if (profile != 0) begin
        // the synchroniser's falling edge, then one clock of write
        @(negedge clk);
        @(negedge clk);
        wr_data = {14'd0, 1'b0, B_FIXED, 3'(profile)};
        wr_en   = 1'b1;
        @(negedge clk);
        wr_en   = 1'b0;
      end
    join_none
    #(seconds * 1.0e6);
    $fclose(fd);
    $finish;
  end

endmodule
