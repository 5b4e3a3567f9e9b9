// =============================================================================
// profiles_tb.sv: sawtooth or single ramp through the model
// =============================================================================

`timescale 1us/1ps

module profiles_tb;

  localparam real CLOCK_US = 1.0e6 / 32768.0;

  // Registers as the sequencer's register map resets them: A's slope 5243 in
  // 2^-20 codes a frame between LOW_A 0 and HIGH_A 511, B at LEVEL_B 256.
  localparam logic [20:0] SLOPE   = 21'd5243;
  localparam logic [8:0]  LOW     = 9'd0;
  localparam logic [8:0]  HIGH    = 9'd511;
  localparam logic [8:0]  LEVEL_B = 9'd256;

  // Profiles of the map's MODE field
  localparam int SAWTOOTH = 1;
  localparam int SINGLE   = 2;

  logic       clk = 1'b0;
  logic [8:0] code = LEVEL_B;
  logic       smp_a = 1'b0;
  logic       smp_b = 1'b0;

  always #(CLOCK_US / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Channel A's profile, frame by frame, as the register map defines it
  // ---------------------------------------------------------------------------

  // A frame is 16 clocks: A's slot first, then B's, each presenting its code
  // for 8 clocks with its switch closed from the slot's clock 3 to clock 7.
  // A's value is 9 integer and 20 fraction bits. Sawtooth: when the next step
  // would pass HIGH, the next value is LOW. Single ramp: the next value is
  // then HIGH, and it holds there.
  int          profile;
  logic [29:0] acc = {1'b0, LOW, 20'd0};
  int          clocks = 0;

  function automatic logic [29:0] next_value(input logic [29:0] value);
    logic [30:0] up;
    up = {1'b0, value} + {10'd0, SLOPE};
    if (up <= {2'b0, HIGH, 20'd0}) return up[29:0];
    return (profile == SAWTOOTH) ? {1'b0, LOW, 20'd0} : {1'b0, HIGH, 20'd0};
  endfunction

  always @(posedge clk) begin
    case (clocks % 16)
      0:  begin
            if (clocks > 0) acc = next_value(acc);
            code = acc[28:20];
          end
      3:  smp_a = 1'b1;
      7:  smp_a = 1'b0;
      8:  code = LEVEL_B;
      11: smp_b = 1'b1;
      15: smp_b = 1'b0;
      default: ;
    endcase
    clocks = clocks + 1;
  end

  // ---------------------------------------------------------------------------
  // Two copies of the model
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

  // As triangle_tb: one line each time a switch opens, with A's value with
  // its fraction as the ideal level.
  int  fd;
  real seconds;

  task automatic record();
    #0.001;
    $fdisplay(fd, "%.9f %.12e %.12e %.12e %.12e %.12e",
              $realtime * 1.0e-6, 0.4 + real'(acc) / 1048576.0 / 512.0,
              we_a_q, we_b_q, we_a_n, we_b_n);
  endtask

  always @(negedge smp_a) record();
  always @(negedge smp_b) record();

  initial begin
    string path;
    if (!$value$plusargs("out=%s", path))        $fatal(1, "profiles_tb: no +out=FILE");
    if (!$value$plusargs("profile=%d", profile)) $fatal(1, "profiles_tb: no +profile=1|2");
    if (profile != SAWTOOTH && profile != SINGLE) $fatal(1, "profiles_tb: profile %0d is not 1 or 2", profile);
    if (!$value$plusargs("seconds=%f", seconds)) seconds = 100.0;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "profiles_tb: cannot write %s", path);
    $fdisplay(fd, "time ideal we_a we_b we_a_noisy we_b_noisy");
    #(10.0 * CLOCK_US);
    #(seconds * 1.0e6);
    $fclose(fd);
    $finish;
  end

endmodule
