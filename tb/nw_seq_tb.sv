// =============================================================================
// nw_seq_tb.sv: self-checking bench of the sequencer and model
// =============================================================================

`timescale 1ns/1ps

// The message is formatted only when the check fails.
`define CHECK(condition, message) \
  begin if (condition) passed(); else failed(message); end

module nw_seq_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam real CLOCK_HZ  = 32768.0;
  localparam real HALF_NS   = 1.0e9 / CLOCK_HZ / 2.0;
  localparam real VREFL     = 0.4;
  localparam real VREFH     = 1.4;
  localparam real LSB       = (VREFH - VREFL) / 512.0;
  localparam real LEVEL_TOL = 0.01 * LSB;
  localparam real RATE_TOL  = 1.0e-3;     // a frame is 1/4000 of the span at the reset slope

  localparam int ONE_CODE  = 1 << 20;
  localparam int MAX_SLOPE = (1 << 21) - 1;

  // register map
  localparam int SLOPE     = 0;
  localparam int LOW       = 1;
  localparam int HIGH      = 2;
  localparam int MODE      = 3;
  localparam int LEVEL_A   = 4;
  localparam int LEVEL_B   = 5;
  localparam int OFFSET_B  = 6;
  localparam int REGISTERS = 7;

  // mode bits
  localparam int A_FIXED    = 1;
  localparam int B_TRIANGLE = 2;
  localparam int B_FIRST    = 4;

  localparam int          MESSAGES    = 60;
  localparam int unsigned RANDOM_SEED = 32'h2f6b_91c3;

  // reset values and widths of the register table
  function automatic int reset_value(input int address);
    case (address)
      SLOPE:    return 5243;
      LOW:      return 0;
      HIGH:     return 511;
      MODE:     return 0;
      LEVEL_A:  return 256;
      LEVEL_B:  return 256;
      default:  return 0;
    endcase
  endfunction

  function automatic int register_mask(input int address);
    case (address)
      SLOPE:    return 21'h1f_ffff;
      MODE:     return 3'h7;
      OFFSET_B: return 10'h3ff;
      default:  return 9'h1ff;
    endcase
  endfunction

  function automatic real level_of(input int value);
    return VREFL + real'(value) * LSB;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  logic        clk     = 1'b0;
  logic        rst_n   = 1'b0;
  logic        wr_en   = 1'b0;
  logic [2:0]  wr_addr = 3'd0;
  logic [20:0] wr_data = 21'd0;
  logic [8:0]  code;
  logic        smp_a;
  logic        smp_b;
  real         vdac, dac_out, hold_a, hold_b, we_a, we_b;

  always #(HALF_NS) clk = ~clk;

  nw_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .wr_en   (wr_en),
    .wr_addr (wr_addr),
    .wr_data (wr_data),
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b)
  );

  // with no +nw_params the model is the ideal DAC
  nw_dac_model dac (
    .code    (code),
    .smp_a   (smp_a),
    .smp_b   (smp_b),
    .vdac    (vdac),
    .dac_out (dac_out),
    .hold_a  (hold_a),
    .hold_b  (hold_b),
    .we_a    (we_a),
    .we_b    (we_b)
  );

  // ---------------------------------------------------------------------------
  // Check accounting
  // ---------------------------------------------------------------------------

  int    failures        = 0;
  int    checks          = 0;
  int    unknown_outputs = 0;
  int    case_checks     = 0;
  int    case_failures   = 0;
  string case_name       = "reset";

  task automatic passed;
    checks++;
    case_checks++;
  endtask

  task automatic failed(input string what);
    passed();
    failures++;
    case_failures++;
    if (failures <= MESSAGES)
      $display("FAIL at %0.3f ms in %s: %s", $realtime / 1.0e6, case_name, what);
    else if (failures == MESSAGES + 1)
      $display("further failures are counted, not printed");
  endtask

  task automatic check_level(input real value, input int value_code, input string name);
    real expected, error;
    expected = level_of(value_code);
    error    = value > expected ? value - expected : expected - value;
    `CHECK(error <= LEVEL_TOL,
          $sformatf("%s at %.6f V, code %0d gives %.6f V", name, value, value_code, expected));
  endtask

  task automatic begin_case(input string name);
    if (case_name != "reset" && case_checks == 0) begin
      failures++;
      $display("FAIL: case %s ran no checks", case_name);
    end
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Reference model of the registers and accumulator
  // ---------------------------------------------------------------------------

  // Written from the register description: a write sampled by a clock edge
  // takes effect at the first frame boundary after that edge; each frame
  // begins with one step of the accumulator, the first frame after reset too;
  // the accumulator starts at LOW.

  int     user   [0:REGISTERS-1];
  int     active [0:REGISTERS-1];
  longint acc;
  bit     falling;
  int     clocks        = -1;     // clock edges since release, -1 in reset
  int     frame_serial  = -1;     // frames since time zero, through resets
  int     frame_a;
  int     frame_b;
  bit     frame_b_first;
  int     visible_frame = -1;     // last frame that a register change altered

  task automatic step(input longint value, input bit down,
                      input int slope, input int low, input int high,
                      output longint next, output bit next_down);
    longint bottom, top;
    bottom    = longint'(low)  << 20;
    top       = longint'(high) << 20;
    next      = value;
    next_down = down;

    // low above high rests at low
    if (low > high) begin
      next      = bottom;
      next_down = 1'b0;

    // outside the window: the nearer limit, turning inward
    end else if (value < bottom) begin
      next      = bottom;
      next_down = 1'b0;
    end else if (value > top) begin
      next      = top;
      next_down = 1'b1;

    // turn round before passing a limit
    end else if (!down) begin
      if (value + slope <= top) begin
        next = value + slope;
      end else begin
        next_down = 1'b1;
        next      = value - slope < bottom ? bottom : value - slope;
      end
    end else begin
      if (value - slope >= bottom) begin
        next = value - slope;
      end else begin
        next_down = 1'b0;
        next      = value + slope > top ? top : value + slope;
      end
    end
  endtask

  function automatic int channel_a(input longint value, input int mode, input int level_a);
    return (mode & A_FIXED) ? level_a : int'(value >> 20);
  endfunction

  function automatic int channel_b(input longint value, input int mode, input int level_b,
                                   input int offset_b);
    int sum;
    if ((mode & B_TRIANGLE) == 0) return level_b;
    sum = int'(value >> 20) + (offset_b >= 512 ? offset_b - 1024 : offset_b);
    if (sum < 0)   return 0;
    if (sum > 511) return 511;
    return sum;
  endfunction

  always @(posedge clk or negedge rst_n) begin : reference
    longint old_acc;
    bit     old_falling;
    int     old_a, old_b;
    bit     old_b_first;

    if (!rst_n) begin
      for (int r = 0; r < REGISTERS; r++) begin
        user[r]   = reset_value(r);
        active[r] = reset_value(r);
      end
      acc     = longint'(reset_value(LOW)) << 20;
      falling = 1'b0;
      clocks  = -1;
    end else begin
      clocks++;

      // frame boundary
      if (clocks % 16 == 0) begin
        frame_serial++;
        step(acc, falling, active[SLOPE], active[LOW], active[HIGH], old_acc, old_falling);
        old_a       = channel_a(old_acc, active[MODE], active[LEVEL_A]);
        old_b       = channel_b(old_acc, active[MODE], active[LEVEL_B], active[OFFSET_B]);
        old_b_first = (active[MODE] & B_FIRST) != 0;

        for (int r = 0; r < REGISTERS; r++) active[r] = user[r];
        step(acc, falling, active[SLOPE], active[LOW], active[HIGH], acc, falling);
        frame_a       = channel_a(acc, active[MODE], active[LEVEL_A]);
        frame_b       = channel_b(acc, active[MODE], active[LEVEL_B], active[OFFSET_B]);
        frame_b_first = (active[MODE] & B_FIRST) != 0;

        if (frame_a != old_a || frame_b != old_b || frame_b_first != old_b_first)
          visible_frame = frame_serial;
      end

      // write sampled at this edge
      if (wr_en && wr_addr < REGISTERS)
        user[wr_addr] = int'(wr_data) & register_mask(wr_addr);
    end
  end

  // ---------------------------------------------------------------------------
  // Output checks, every clock
  // ---------------------------------------------------------------------------

  int  held_a      = -1;          // code that A last sampled, -1 before the first
  int  held_b      = -1;
  int  last_code   = -1;
  bit  last_closed = 1'b0;
  bit  prev_a      = 1'b0;
  bit  prev_b      = 1'b0;
  int  rises_a     = 0;
  int  rises_b     = 0;
  int  first_closed = 0;          // 1: A, 2: B
  int  sample_a    = -1;
  int  sample_b    = -1;
  real time_a      = 0.0;

  // frame records for the cases
  event frame_done;
  int   done_frame  = -1;
  int   done_a;
  int   done_b;
  real  done_time_a;

  always @(negedge clk) begin : outputs
    int k, expected;
    bit b_slot, want_a, want_b;

    if (!rst_n) begin
      `CHECK(smp_a === 1'b0 && smp_b === 1'b0, "a switch is closed in reset");
      rises_a      = 0;
      rises_b      = 0;
      first_closed = 0;
      prev_a       = 1'b0;
      prev_b       = 1'b0;
      last_code    = -1;
      last_closed  = 1'b0;
    end else if (clocks >= 0) begin
      k        = clocks % 16;
      b_slot   = (k >= 8) ^ frame_b_first;
      expected = b_slot ? frame_b : frame_a;
      want_a   = !b_slot && k % 8 >= 3 && k % 8 <= 6;
      want_b   =  b_slot && k % 8 >= 3 && k % 8 <= 6;

      // code and switches against the reference
      `CHECK(code === 9'(expected),
            $sformatf("code %0d in clock %0d of frame %0d, expected %0d", code, k, clocks / 16, expected));
      `CHECK(smp_a === want_a,
            $sformatf("smp_a %b in clock %0d of frame %0d, expected %b", smp_a, k, clocks / 16, want_a));
      `CHECK(smp_b === want_b,
            $sformatf("smp_b %b in clock %0d of frame %0d, expected %b", smp_b, k, clocks / 16, want_b));

      // each switch on its own channel's code only
      if (smp_a === 1'b1)
        `CHECK(code === 9'(frame_a), $sformatf("switch A closed on code %0d, A's code is %0d", code, frame_a));
      if (smp_b === 1'b1)
        `CHECK(code === 9'(frame_b), $sformatf("switch B closed on code %0d, B's code is %0d", code, frame_b));
      `CHECK(!(smp_a === 1'b1 && smp_b === 1'b1), "both switches closed");

      // code steady while a switch is closed, and in the clocks around it
      if (last_code >= 0 && code !== 9'(last_code))
        `CHECK(!last_closed && smp_a !== 1'b1 && smp_b !== 1'b1,
              $sformatf("code changed from %0d to %0d with a switch closed", last_code, code));

      // refreshes of the frame
      if (smp_a === 1'b1 && !prev_a) begin
        rises_a++;
        sample_a = code;
        time_a   = $realtime;
        if (first_closed == 0) first_closed = 1;
      end
      if (smp_b === 1'b1 && !prev_b) begin
        rises_b++;
        sample_b = code;
        if (first_closed == 0) first_closed = 2;
      end

      // model: ladder, then held outputs
      if (want_a) held_a = frame_a;
      if (want_b) held_b = frame_b;
      if (!$isunknown(code)) begin
        check_level(vdac,    int'(code), "vdac");
        check_level(dac_out, int'(code), "dac_out");
      end
      if (held_a >= 0) begin
        check_level(hold_a, held_a, "hold_a");
        check_level(we_a,   held_a, "we_a");
      end
      if (held_b >= 0) begin
        check_level(hold_b, held_b, "hold_b");
        check_level(we_b,   held_b, "we_b");
      end

      // end of frame
      if (k == 15) begin
        `CHECK(rises_a == 1 && rises_b == 1,
              $sformatf("frame %0d refreshed A %0d and B %0d times", clocks / 16, rises_a, rises_b));
        `CHECK(first_closed == (frame_b_first ? 2 : 1),
              $sformatf("frame %0d refreshed %s first", clocks / 16, first_closed == 2 ? "B" : "A"));
        done_a      = sample_a;
        done_b      = sample_b;
        done_time_a = time_a;
        done_frame  = frame_serial;
        -> frame_done;
        rises_a      = 0;
        rises_b      = 0;
        first_closed = 0;
        sample_a     = -1;
        sample_b     = -1;
      end

      prev_a      = smp_a === 1'b1;
      prev_b      = smp_b === 1'b1;
      last_code   = $isunknown(code) ? -1 : int'(code);
      last_closed = smp_a === 1'b1 || smp_b === 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs, from the first clock edge in reset on
  // ---------------------------------------------------------------------------

  bit watch_unknown = 1'b0;

  task automatic count_unknown;
    logic [10:0] bits;
    bits = {code, smp_a, smp_b};
    for (int i = 0; i < 11; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) unknown_outputs++;
  endtask

  always @(posedge clk) begin
    if (!rst_n) watch_unknown = 1'b1;
    if (watch_unknown) begin
      #1;
      count_unknown();
    end
  end

  always @(negedge clk) if (watch_unknown) count_unknown();

  // ---------------------------------------------------------------------------
  // Stimulus tasks
  // ---------------------------------------------------------------------------

  // The write is sampled by the edge that starts clock PHASE of a frame; it
  // returns just after that edge, with the frame that the edge belongs to.
  task automatic write_at(input int phase, input int address, input int value, output int frame);
    do @(negedge clk); while (clocks < 0 || clocks % 16 != (phase + 15) % 16);
    wr_en   = 1'b1;
    wr_addr = 3'(address);
    wr_data = 21'(value);
    @(posedge clk);
    #1;
    wr_en   = 1'b0;
    frame   = frame_serial;
  endtask

  task automatic wait_frame(input int frame);
    while (done_frame < frame) @(frame_done);
  endtask

  // All registers in one frame; returns once they have ruled a whole frame.
  task automatic configure(input int slope, input int low, input int high, input int mode,
                           input int level_a, input int level_b, input int offset_b);
    int frame;
    write_at(1, SLOPE,    slope,    frame);
    write_at(2, LOW,      low,      frame);
    write_at(3, HIGH,     high,     frame);
    write_at(4, MODE,     mode,     frame);
    write_at(5, LEVEL_A,  level_a,  frame);
    write_at(6, LEVEL_B,  level_b,  frame);
    write_at(7, OFFSET_B, offset_b, frame);
    wait_frame(frame + 1);
  endtask

  // Triangle brought to CODE and left there.
  task automatic park(input int value);
    configure(ONE_CODE, value, value, 0, 256, 256, 0);
  endtask

  task automatic next_frame(output int a, output int b);
    int frame;
    frame = done_frame;
    wait_frame(frame + 1);
    a = done_a;
    b = done_b;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Frames until A's sampled code reaches CODE, and the time of that sample.
  task automatic reach_code(input int code, input int max_frames, output bit found, output real at);
    int a, b;

    found = 1'b0;
    for (int frames = 0; frames < max_frames && !found; frames++) begin
      next_frame(a, b);
      found = a >= code;
      at    = done_time_a;
    end
  endtask

  // Rate of A's sampled code between two codes, against the bench clock.
  task automatic sweep_rate(input int from_code, input int to_code, input real expected,
                            input int max_frames, input string name);
    real t_from, t_to, rate;
    bit  found;

    reach_code(from_code, max_frames, found, t_from);
    `CHECK(found, $sformatf("A never reached code %0d", from_code));
    reach_code(to_code, max_frames, found, t_to);
    `CHECK(found, $sformatf("A never reached code %0d", to_code));
    if (!found) return;

    rate = real'(to_code - from_code) / ((t_to - t_from) * 1.0e-9);
    $display("sweep rate %s: %.4f codes/s over codes %0d to %0d (%.4f expected)",
             name, rate, from_code, to_code, expected);
    `CHECK(rate > expected * (1.0 - RATE_TOL) && rate < expected * (1.0 + RATE_TOL),
          $sformatf("sweep rate %.4f codes/s, expected %.4f", rate, expected));
  endtask

  // Largest slope between LOW and HIGH: every code inside, turning at both ends.
  task automatic turn_round(input int low, input int high, input int frames, input bit turns);
    int a, b, previous, direction, tops, bottoms;

    configure(MAX_SLOPE, low, high, 0, 256, 256, 0);
    previous  = -1;
    direction = 0;
    tops      = 0;
    bottoms   = 0;
    repeat (frames) begin
      next_frame(a, b);
      `CHECK(a >= low && a <= high, $sformatf("A at %0d outside %0d to %0d", a, low, high));
      `CHECK(b == 256, $sformatf("B at %0d, level 256", b));
      if (previous >= 0) begin
        `CHECK(a - previous <= 2 && previous - a <= 2,
              $sformatf("A stepped from %0d to %0d at the largest slope", previous, a));
        if (a < previous && direction > 0) begin
          tops++;
          `CHECK(previous > high - 2, $sformatf("A turned down at %0d, high %0d", previous, high));
        end
        if (a > previous && direction < 0) begin
          bottoms++;
          `CHECK(previous < low + 2, $sformatf("A turned up at %0d, low %0d", previous, low));
        end
        if (a != previous) direction = a > previous ? 1 : -1;
      end
      previous = a;
    end
    if (turns)
      `CHECK(tops >= 2 && bottoms >= 2,
            $sformatf("%0d turns at high and %0d at low between %0d and %0d", tops, bottoms, low, high));
  endtask

  // B's triangle plus OFFSET, saturating.
  task automatic saturation(input int offset, input int frames);
    int a, b, sum, expected, top_frames, bottom_frames;

    configure(MAX_SLOPE, 0, 511, B_TRIANGLE, 256, 256, offset & 10'h3ff);
    top_frames    = 0;
    bottom_frames = 0;
    repeat (frames) begin
      next_frame(a, b);
      sum      = a + offset;
      expected = sum < 0 ? 0 : sum > 511 ? 511 : sum;
      `CHECK(b == expected, $sformatf("B at %0d with A at %0d and offset %0d", b, a, offset));
      if (sum > 511) top_frames++;
      if (sum < 0)   bottom_frames++;
    end
    if (offset > 0) `CHECK(top_frames > 0,    $sformatf("offset %0d never saturated at 511", offset));
    if (offset < 0) `CHECK(bottom_frames > 0, $sformatf("offset %0d never saturated at 0", offset));
  endtask

  // LOW above HIGH: the code rests at LOW.
  task automatic low_above_high(input int low, input int high, input int offset);
    int a, b, expected;

    configure(ONE_CODE, low, high, B_TRIANGLE, 256, 256, offset & 10'h3ff);
    expected = low + offset < 0 ? 0 : low + offset > 511 ? 511 : low + offset;
    repeat (20) begin
      next_frame(a, b);
      `CHECK(a == low,      $sformatf("A at %0d, low %0d above high %0d", a, low, high));
      `CHECK(b == expected, $sformatf("B at %0d, expected %0d", b, expected));
    end
  endtask

  // Accumulator outside a newly written window: brought to the nearer
  // limit, then turning inward.
  task automatic new_window(input int start, input bit down, input int low, input int high);
    int a, b, previous, frame, limit, inward;

    // ramp towards START in the given direction
    if (down) begin
      park(start + 20);
      configure(ONE_CODE, 0, start + 10, 0, 256, 256, 0);
    end else begin
      park(start - 20);
      configure(ONE_CODE, start - 10, 511, 0, 256, 256, 0);
    end
    previous = -1;
    a        = -1;
    repeat (40) begin
      if (a >= 0 && (down ? a <= start : a >= start)) break;
      previous = a;
      next_frame(a, b);
    end
    `CHECK(previous >= 0 && (down ? a < previous : a > previous),
          $sformatf("A not %s at %0d before the window was written", down ? "falling" : "rising", a));

    write_at(1, LOW,  low,  frame);
    write_at(2, HIGH, high, frame);
    limit  = a < low ? low : high;
    inward = a < low ? 1 : -1;
    wait_frame(frame);
    for (int n = 0; n < 3; n++) begin
      next_frame(a, b);
      `CHECK(a == limit + n * inward,
            $sformatf("A at %0d in frame %0d of the window %0d to %0d, expected %0d",
                      a, n, low, high, limit + n * inward));
    end
  endtask

  // Each write of ADDRESS at each phase, alternating two values that each
  // change the next frame.
  task automatic write_phases(input int address, input int first, input int second);
    int frame, earlier;
    for (int phase = 0; phase < 16; phase++) begin
      earlier = case_failures;
      write_at(phase, address, phase % 2 == 0 ? first : second, frame);
      wait_frame(frame + 2);
      `CHECK(visible_frame == frame + 1,
            $sformatf("the write of register %0d at phase %0d leaves frame %0d as it was",
                      address, phase, frame + 1));
      if (case_failures > earlier)
        $display("register %0d written at phase %0d: %0d failed checks",
                 address, phase, case_failures - earlier);
    end
  endtask

  function automatic int unsigned xorshift(input int unsigned x);
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    x = x ^ (x << 5);
    return x;
  endfunction

  // Writes of any address, data and phase, from a fixed seed.
  task automatic random_writes(input int frames);
    int unsigned state;
    state = RANDOM_SEED;
    repeat (frames * 16) begin
      @(negedge clk);
      state = xorshift(state);
      wr_en = state % 5 == 0;
      state   = xorshift(state);
      wr_addr = 3'(state);
      state   = xorshift(state);
      wr_data = 21'(state);
    end
    @(negedge clk);
    wr_en = 1'b0;
  endtask

  // rst_n falling in mid-clock while a switch is closed.
  task automatic reset_closed(input bit channel_b);
    do @(negedge clk); while (!(channel_b ? smp_b === 1'b1 : smp_a === 1'b1));
    #(HALF_NS / 2.0);
    rst_n = 1'b0;
    #1;
    `CHECK(smp_a === 1'b0 && smp_b === 1'b0, "a switch stayed closed after rst_n fell");
    `CHECK(!$isunknown({code, smp_a, smp_b}), "unknown output after rst_n fell");
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin : run
    int a, b, previous, frame;

    // reset from time zero
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // sweep rate at the reset slope, 20 mV/s
    begin_case("rate_default");
    sweep_rate(1, 21, 20.0e-3 / LSB, 5000, "at the reset slope");

    // one code a frame
    begin_case("rate_one_code");
    write_at(0, SLOPE, ONE_CODE, frame);
    wait_frame(frame);
    next_frame(previous, b);
    repeat (20) begin
      next_frame(a, b);
      `CHECK(a == previous + 1, $sformatf("A stepped from %0d to %0d at one code a frame", previous, a));
      previous = a;
    end
    sweep_rate(a + 1, a + 101, CLOCK_HZ / 16.0, 200, "at one code a frame");

    // turn-round at the largest slope
    begin_case("turn_round");
    turn_round(0,   511, 1100, 1'b1);
    turn_round(37,  203, 400,  1'b1);
    turn_round(200, 201, 40,   1'b1);
    turn_round(255, 255, 20,   1'b0);

    // B saturating at 0 and 511
    begin_case("saturation");
    saturation(300,  600);
    saturation(-300, 600);
    saturation(511,  600);
    saturation(-512, 600);

    // low above high
    begin_case("low_above_high");
    low_above_high(300, 200, -50);
    low_above_high(511, 0,   100);
    low_above_high(1,   0,   0);

    // accumulator below and above a new window
    begin_case("new_window");
    new_window(50,  1'b0, 256, 384);
    new_window(80,  1'b1, 256, 384);
    new_window(450, 1'b0, 100, 200);
    new_window(450, 1'b1, 100, 200);

    // every mode: sources, order and both refreshes
    begin_case("modes");
    for (int mode = 0; mode < 8; mode++) begin
      configure(MAX_SLOPE, 0, 511, mode, 100, 400, -150 & 10'h3ff);
      repeat (6) begin
        next_frame(a, b);
        if (mode & A_FIXED)         `CHECK(a == 100, $sformatf("A at %0d in mode %0d, level 100", a, mode));
        if (!(mode & B_TRIANGLE))   `CHECK(b == 400, $sformatf("B at %0d in mode %0d, level 400", b, mode));
      end
    end

    // each register at each phase
    begin_case("write_phases");
    park(100);
    configure(1 << 19, 0, 511, 0, 256, 256, 0);
    write_phases(SLOPE, MAX_SLOPE, 1 << 19);
    park(275);
    configure(ONE_CODE, 250, 300, 0, 256, 256, 0);
    write_phases(LOW, 350, 250);
    park(250);
    configure(ONE_CODE, 200, 300, 0, 256, 256, 0);
    write_phases(HIGH, 100, 300);
    park(250);
    configure(ONE_CODE, 0, 511, 0, 100, 400, 50);
    write_phases(MODE, 7, 0);
    configure(ONE_CODE, 0, 511, A_FIXED, 100, 256, 0);
    write_phases(LEVEL_A, 400, 100);
    configure(ONE_CODE, 0, 511, 0, 256, 120, 0);
    write_phases(LEVEL_B, 420, 120);
    park(250);
    configure(ONE_CODE, 0, 511, B_TRIANGLE, 256, 256, 50);
    write_phases(OFFSET_B, -200 & 10'h3ff, 50);

    // random writes
    begin_case("random_writes");
    random_writes(600);
    wait_frame(done_frame + 2);

    // reset with a switch closed, then the reset values again
    begin_case("reset_in_run");
    configure(ONE_CODE, 0, 511, B_TRIANGLE, 256, 256, 100);
    reset_closed(1'b0);
    repeat (4) next_frame(a, b);
    configure(ONE_CODE, 0, 511, B_TRIANGLE | B_FIRST, 256, 256, 100);
    reset_closed(1'b1);
    repeat (20) next_frame(a, b);

    begin_case("end");
    finish();
  end

  task automatic finish;
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // The cases take about 5 s of bench time.
  initial begin : watchdog
    #(60.0e9);
    `CHECK(1'b0, "the cases did not finish in 60 s of bench time");
    finish();
  end

endmodule
