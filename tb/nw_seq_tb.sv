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
  localparam int SLOPE_A   = 0;
  localparam int LOW_A     = 1;
  localparam int HIGH_A    = 2;
  localparam int MODE      = 3;
  localparam int LEVEL_A   = 4;
  localparam int LEVEL_B   = 5;
  localparam int OFFSET_B  = 6;
  localparam int SLOPE_B   = 7;
  localparam int LOW_B     = 8;
  localparam int HIGH_B    = 9;
  localparam int REGISTERS = 10;

  // profiles, MODE[2:0] for A and MODE[5:3] for B, and B's slot first
  localparam int TRIANGLE = 0;
  localparam int SAWTOOTH = 1;
  localparam int RAMP     = 2;
  localparam int LEVEL    = 3;
  localparam int FOLLOW   = 4;             // B only
  localparam int B_FIRST  = 1 << 6;

  localparam int CH_A = 0;
  localparam int CH_B = 1;

  localparam int          MESSAGES    = 60;
  localparam int unsigned RANDOM_SEED = 32'h2f6b_91c3;

  // reset values and widths of the register table
  function automatic int reset_value(input int address);
    case (address)
      SLOPE_A, SLOPE_B: return 5243;
      HIGH_A, HIGH_B:   return 511;
      MODE:             return LEVEL << 3;
      LEVEL_A, LEVEL_B: return 256;
      default:          return 0;
    endcase
  endfunction

  function automatic int register_mask(input int address);
    case (address)
      SLOPE_A, SLOPE_B: return 21'h1f_ffff;
      MODE:             return 7'h7f;
      OFFSET_B:         return 10'h3ff;
      default:          return 9'h1ff;
    endcase
  endfunction

  function automatic int slope_of(input int channel);
    return channel == CH_B ? SLOPE_B : SLOPE_A;
  endfunction

  function automatic int low_of(input int channel);
    return channel == CH_B ? LOW_B : LOW_A;
  endfunction

  function automatic int high_of(input int channel);
    return channel == CH_B ? HIGH_B : HIGH_A;
  endfunction

  function automatic int mode_of(input int profile_a, input int profile_b, input bit b_first);
    return profile_a | profile_b << 3 | (b_first ? B_FIRST : 0);
  endfunction

  function automatic string channel_name(input int channel);
    return channel == CH_B ? "B" : "A";
  endfunction

  function automatic string profile_name(input int profile);
    case (profile)
      TRIANGLE: return "triangle";
      SAWTOOTH: return "sawtooth";
      RAMP:     return "single ramp";
      LEVEL:    return "fixed level";
      FOLLOW:   return "A plus offset";
      default:  return $sformatf("reserved %0d", profile);
    endcase
  endfunction

  function automatic real level_of(input int value);
    return VREFL + real'(value) * LSB;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  logic        clk     = 1'b0;
  logic        rst_n;              // x until time 0, so that its fall resets the sequencer at once
  logic        wr_en   = 1'b0;
  logic [3:0]  wr_addr = 4'd0;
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

  // Every case is listed at the end, passed or missed; a missed case stays in.
  localparam int CASES = 40;

  int    failures        = 0;
  int    checks          = 0;
  int    unknown_outputs = 0;
  int    case_checks     = 0;
  int    case_failures   = 0;
  string case_name       = "reset";
  int    cases_run       = 0;
  string case_names    [0:CASES-1];
  int    case_counts   [0:CASES-1];
  int    case_misses   [0:CASES-1];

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

  task automatic end_case;
    if (case_checks == 0) begin
      failures++;
      case_failures++;
      $display("FAIL: case %s ran no checks", case_name);
    end
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    if (cases_run < CASES) begin
      case_names[cases_run]  = case_name;
      case_counts[cases_run] = case_checks;
      case_misses[cases_run] = case_failures;
    end
    cases_run++;
  endtask

  // The checks made since time zero, before the first case, count as the
  // case reset.
  task automatic begin_case(input string name);
    end_case();
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Reference model of the registers and accumulators
  // ---------------------------------------------------------------------------

  // Written from the register description. rst_n clears everything at once;
  // its release is taken by the first falling clock edge after it, and the
  // rising edge after that starts frame 0. A write sampled by a clock edge
  // takes effect at the first frame boundary after that edge. Each frame
  // begins with one step of each channel, the first frame after reset too;
  // a channel whose profile a boundary changes is at its LOW in that frame.
  // Values are in 2^-20 codes.

  int     user   [0:REGISTERS-1];
  int     active [0:REGISTERS-1];
  longint value  [0:1];
  bit     down   [0:1];
  bit     released      = 1'b0;   // the release as the sequencer takes it
  int     clocks        = -1;     // clock edges since release, -1 in reset
  int     frame_serial  = -1;     // frames since time zero, through resets
  int     frame_a;
  int     frame_b;
  bit     frame_b_first;
  int     visible_frame = -1;     // last frame that a register change altered

  function automatic int profile_of(input int channel, input int mode);
    return channel == CH_B ? (mode >> 3) & 7 : mode & 7;
  endfunction

  // One frame's step of a channel under the active registers.
  task automatic step(input int channel, input bit restart,
                      input longint now, input bit now_down,
                      output longint next, output bit next_down);
    int     profile, slope, low, high;
    longint bottom, top;

    profile   = profile_of(channel, active[MODE]);
    slope     = active[slope_of(channel)];
    low       = active[low_of(channel)];
    high      = active[high_of(channel)];
    bottom    = longint'(low)  << 20;
    top       = longint'(high) << 20;
    next      = now;
    next_down = now_down;

    // a new profile starts at LOW, and low above high rests there
    if (restart || low > high) begin
      next      = bottom;
      next_down = 1'b0;

    // below the window: LOW, rising, whatever the profile
    end else if (now < bottom) begin
      next      = bottom;
      next_down = 1'b0;

    // sawtooth: LOW in place of a step past HIGH
    end else if (profile == SAWTOOTH) begin
      next      = now + slope > top ? bottom : now + slope;
      next_down = 1'b0;

    // single ramp: up to HIGH, and held there
    end else if (profile == RAMP) begin
      next      = now + slope > top ? top : now + slope;
      next_down = 1'b0;

    // triangle, also run unseen under the fixed level and A plus offset:
    // above the window HIGH, falling; otherwise turn round before a limit
    end else if (now > top) begin
      next      = top;
      next_down = 1'b1;
    end else if (!now_down) begin
      if (now + slope <= top) begin
        next = now + slope;
      end else begin
        next_down = 1'b1;
        next      = now - slope < bottom ? bottom : now - slope;
      end
    end else begin
      if (now - slope >= bottom) begin
        next = now - slope;
      end else begin
        next_down = 1'b0;
        next      = now + slope > top ? top : now + slope;
      end
    end
  endtask

  function automatic int code_of(input int channel, input longint value_a, input longint value_b);
    int profile, sum, offset;
    profile = profile_of(channel, active[MODE]);
    if (profile == TRIANGLE || profile == SAWTOOTH || profile == RAMP)
      return int'((channel == CH_B ? value_b : value_a) >> 20);
    if (channel == CH_B && profile == FOLLOW) begin
      offset = active[OFFSET_B] >= 512 ? active[OFFSET_B] - 1024 : active[OFFSET_B];
      sum    = int'(value_a >> 20) + offset;
      return sum < 0 ? 0 : sum > 511 ? 511 : sum;
    end
    return active[channel == CH_B ? LEVEL_B : LEVEL_A];
  endfunction

  always @(negedge clk or negedge rst_n) begin : release_flop
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  end

  always @(posedge clk or negedge rst_n) begin : reference
    longint old_value [0:1];
    bit     old_down  [0:1];
    bit     restart   [0:1];
    int     old_a, old_b;
    bit     old_b_first;

    if (!rst_n || !released) begin
      for (int r = 0; r < REGISTERS; r++) begin
        user[r]   = reset_value(r);
        active[r] = reset_value(r);
      end
      value[CH_A] = longint'(reset_value(LOW_A)) << 20;
      value[CH_B] = longint'(reset_value(LOW_B)) << 20;
      down[CH_A]  = 1'b0;
      down[CH_B]  = 1'b0;
      clocks      = -1;
    end else begin
      clocks++;

      // frame boundary
      if (clocks % 16 == 0) begin
        frame_serial++;

        // the frame as it would be with no register change
        for (int c = CH_A; c <= CH_B; c++)
          step(c, 1'b0, value[c], down[c], old_value[c], old_down[c]);
        old_a       = code_of(CH_A, old_value[CH_A], old_value[CH_B]);
        old_b       = code_of(CH_B, old_value[CH_A], old_value[CH_B]);
        old_b_first = (active[MODE] & B_FIRST) != 0;

        // and with the writes taken
        for (int c = CH_A; c <= CH_B; c++)
          restart[c] = profile_of(c, user[MODE]) != profile_of(c, active[MODE]);
        for (int r = 0; r < REGISTERS; r++) active[r] = user[r];
        for (int c = CH_A; c <= CH_B; c++)
          step(c, restart[c], value[c], down[c], value[c], down[c]);
        frame_a       = code_of(CH_A, value[CH_A], value[CH_B]);
        frame_b       = code_of(CH_B, value[CH_A], value[CH_B]);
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

  int  held_a       = -1;          // code that A last sampled, -1 before the first
  int  held_b       = -1;
  int  last_code    = -1;
  bit  last_closed  = 1'b0;
  bit  prev_a       = 1'b0;
  bit  prev_b       = 1'b0;
  int  rises_a      = 0;
  int  rises_b      = 0;
  int  first_closed = 0;          // 1: A, 2: B
  int  sample_a     = -1;
  int  sample_b     = -1;
  real time_a       = 0.0;
  real time_b       = 0.0;

  // frame records for the cases
  event frame_done;
  int   done_frame  = -1;
  int   done_a;
  int   done_b;
  real  done_time_a;
  real  done_time_b;

  always @(negedge clk) begin : outputs
    int k, expected;
    bit b_slot, want_a, want_b;

    if (!rst_n || clocks < 0) begin
      `CHECK(smp_a === 1'b0 && smp_b === 1'b0, "a switch is closed in reset");
      if (rst_n)
        `CHECK(code === 9'd0, $sformatf("code %0d before the first frame, expected 0", code));
      rises_a      = 0;
      rises_b      = 0;
      first_closed = 0;
      prev_a       = 1'b0;
      prev_b       = 1'b0;
      last_code    = -1;
      last_closed  = 1'b0;
    end else begin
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
        time_b   = $realtime;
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
        done_time_b = time_b;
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
  task automatic write_at(input int phase, input int address, input int data, output int frame);
    do @(negedge clk); while (clocks < 0 || clocks % 16 != (phase + 15) % 16);
    wr_en   = 1'b1;
    wr_addr = 4'(address);
    wr_data = 21'(data);
    @(posedge clk);
    #1;
    wr_en   = 1'b0;
    frame   = frame_serial;
  endtask

  task automatic wait_frame(input int frame);
    while (done_frame < frame) @(frame_done);
  endtask

  task automatic next_frame(output int a, output int b);
    wait_frame(done_frame + 1);
    a = done_a;
    b = done_b;
  endtask

  // The code that CHANNEL sampled in the next frame.
  task automatic next_code(input int channel, output int value_code);
    int a, b;
    next_frame(a, b);
    value_code = channel == CH_B ? b : a;
  endtask

  // Settings that configure writes; set_defaults gives the reset values.
  int plan [0:REGISTERS-1];

  task automatic set_defaults;
    for (int r = 0; r < REGISTERS; r++) plan[r] = reset_value(r);
  endtask

  task automatic set_channel(input int channel, input int slope, input int low, input int high);
    plan[slope_of(channel)] = slope;
    plan[low_of(channel)]   = low;
    plan[high_of(channel)]  = high;
  endtask

  // Every register of the plan in one frame. With RESTART, both channels
  // are first fixed levels for a frame, so that each profile of the plan
  // starts at its LOW. Returns with the frame before the plan's first one
  // done, so that next_frame gives the plan's first frame.
  task automatic configure(input bit restart);
    int frame;
    if (restart) begin
      write_at(0, MODE, mode_of(LEVEL, LEVEL, (plan[MODE] & B_FIRST) != 0), frame);
      wait_frame(frame);
    end
    for (int r = 0; r < REGISTERS; r++)
      write_at(r + 1, r, plan[r], frame);
    wait_frame(frame);
  endtask

  // Both channels restarted in the given profiles with LOW and HIGH at
  // VALUE_A and VALUE_B, so that each rests there; the plan stays as set,
  // for the settings that follow.
  task automatic park(input int profile_a, input int value_a, input int profile_b, input int value_b);
    set_defaults();
    set_channel(CH_A, ONE_CODE, value_a, value_a);
    set_channel(CH_B, ONE_CODE, value_b, value_b);
    plan[MODE] = mode_of(profile_a, profile_b, 1'b0);
    configure(1'b1);
  endtask

  // ---------------------------------------------------------------------------
  // Closed forms, from the register description
  // ---------------------------------------------------------------------------

  // Frames of the sawtooth from one LOW to the next.
  function automatic int sawtooth_period(input int low, input int high, input int slope);
    return int'((longint'(high - low) << 20) / slope) + 1;
  endfunction

  // Code K frames after a start at LOW, rising by SLOPE with no limit.
  function automatic int rising_code(input int low, input int slope, input int k);
    return low + int'((longint'(k) * slope) >> 20);
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Frames until CHANNEL's sampled code reaches CODE, and the time of that sample.
  task automatic reach_code(input int channel, input int value_code, input int max_frames,
                            output bit found, output real at);
    int a, b;

    found = 1'b0;
    for (int frames = 0; frames < max_frames && !found; frames++) begin
      next_frame(a, b);
      found = (channel == CH_B ? b : a) >= value_code;
      at    = channel == CH_B ? done_time_b : done_time_a;
    end
  endtask

  // Rate of CHANNEL's sampled code between two codes, against the bench clock.
  task automatic sweep_rate(input int channel, input int from_code, input int to_code,
                            input real expected, input int max_frames, input string name);
    real t_from, t_to, rate;
    bit  found;

    reach_code(channel, from_code, max_frames, found, t_from);
    `CHECK(found, $sformatf("%s never reached code %0d", channel_name(channel), from_code));
    reach_code(channel, to_code, max_frames, found, t_to);
    `CHECK(found, $sformatf("%s never reached code %0d", channel_name(channel), to_code));
    if (!found) return;

    rate = real'(to_code - from_code) / ((t_to - t_from) * 1.0e-9);
    $display("sweep rate of %s %s: %.4f codes/s over codes %0d to %0d (%.4f expected)",
             channel_name(channel), name, rate, from_code, to_code, expected);
    `CHECK(rate > expected * (1.0 - RATE_TOL) && rate < expected * (1.0 + RATE_TOL),
          $sformatf("sweep rate %.4f codes/s, expected %.4f", rate, expected));
  endtask

  // Triangle of CHANNEL at the largest slope between LOW and HIGH: every
  // code inside, turning at both ends; the other channel a fixed level.
  task automatic turn_round(input int channel, input int low, input int high, input int frames,
                            input bit turns);
    int value_code, previous, direction, tops, bottoms;

    set_defaults();
    set_channel(channel, MAX_SLOPE, low, high);
    plan[MODE] = channel == CH_B ? mode_of(LEVEL, TRIANGLE, 1'b0) : mode_of(TRIANGLE, LEVEL, 1'b0);
    configure(1'b1);
    previous  = -1;
    direction = 0;
    tops      = 0;
    bottoms   = 0;
    repeat (frames) begin
      next_code(channel, value_code);
      `CHECK(value_code >= low && value_code <= high,
            $sformatf("%s at %0d outside %0d to %0d", channel_name(channel), value_code, low, high));
      if (previous >= 0) begin
        `CHECK(value_code - previous <= 2 && previous - value_code <= 2,
              $sformatf("%s stepped from %0d to %0d at the largest slope",
                        channel_name(channel), previous, value_code));
        if (value_code < previous && direction > 0) begin
          tops++;
          // the value before the turn is within one step, under 2 codes, of
          // HIGH, so its code is at least HIGH - 2
          `CHECK(previous >= high - 2, $sformatf("turned down at %0d, high %0d", previous, high));
        end
        if (value_code > previous && direction < 0) begin
          bottoms++;
          `CHECK(previous < low + 2, $sformatf("turned up at %0d, low %0d", previous, low));
        end
        if (value_code != previous) direction = value_code > previous ? 1 : -1;
      end
      previous = value_code;
    end
    if (turns)
      `CHECK(tops >= 2 && bottoms >= 2,
            $sformatf("%0d turns at high and %0d at low between %0d and %0d", tops, bottoms, low, high));
  endtask

  // Sawtooth of CHANNEL from its start at LOW: each code against the closed
  // form, each step back to LOW, and the period between step backs; the
  // other channel runs a triangle at another slope.
  task automatic sawtooth(input int channel, input int low, input int high, input int slope,
                          input int periods);
    int period, value_code, expected, previous, backs, last_back, frames;

    period = sawtooth_period(low, high, slope);
    set_defaults();
    set_channel(channel, slope, low, high);
    set_channel(channel == CH_B ? CH_A : CH_B, 3 * ONE_CODE / 4, 90, 420);
    plan[MODE] = channel == CH_B ? mode_of(TRIANGLE, SAWTOOTH, 1'b0) : mode_of(SAWTOOTH, TRIANGLE, 1'b1);
    configure(1'b1);
    $display("sawtooth of %s from %0d to %0d at %0d/2^20 codes a frame: period %0d frames",
             channel_name(channel), low, high, slope, period);

    previous  = -1;
    backs     = 0;
    last_back = -1;
    frames    = periods * period + 1;
    for (int k = 0; k < frames; k++) begin
      next_code(channel, value_code);
      expected = rising_code(low, slope, k % period);
      `CHECK(value_code == expected,
            $sformatf("%s at %0d in frame %0d of the sawtooth, expected %0d",
                      channel_name(channel), value_code, k, expected));
      `CHECK(value_code >= low && value_code <= high,
            $sformatf("%s at %0d outside %0d to %0d", channel_name(channel), value_code, low, high));
      if (previous >= 0 && value_code < previous) begin
        backs++;
        `CHECK(value_code == low, $sformatf("stepped back to %0d, low %0d", value_code, low));
        if (last_back >= 0)
          `CHECK(k - last_back == period,
                $sformatf("%0d frames between step backs, period %0d", k - last_back, period));
        last_back = k;
      end
      previous = value_code;
    end
    if (high > rising_code(low, slope, 0) && rising_code(low, slope, period - 1) > low)
      `CHECK(backs == periods, $sformatf("%0d step backs in %0d periods", backs, periods));
  endtask

  // Single ramp of CHANNEL from LOW to HIGH, then held; the other channel
  // runs A plus offset or a triangle.
  task automatic single_ramp(input int channel, input int low, input int high, input int slope,
                             input int hold_frames);
    int value_code, expected, rise_frames, k;

    set_defaults();
    set_channel(channel, slope, low, high);
    set_channel(channel == CH_B ? CH_A : CH_B, ONE_CODE, 0, 511);
    plan[OFFSET_B] = 10'h3ff & -20;
    plan[MODE]     = channel == CH_B ? mode_of(TRIANGLE, RAMP, 1'b1) : mode_of(RAMP, FOLLOW, 1'b0);
    configure(1'b1);

    // frames until the ramp first stands at HIGH
    rise_frames = int'(((longint'(high - low) << 20) + slope - 1) / slope);
    $display("single ramp of %s from %0d to %0d at %0d/2^20 codes a frame: at high in frame %0d",
             channel_name(channel), low, high, slope, rise_frames);
    for (k = 0; k <= rise_frames + hold_frames; k++) begin
      next_code(channel, value_code);
      expected = rising_code(low, slope, k);
      if (expected > high) expected = high;
      `CHECK(value_code == expected,
            $sformatf("%s at %0d in frame %0d of the single ramp, expected %0d",
                      channel_name(channel), value_code, k, expected));
    end
  endtask

  // B at A plus OFFSET, saturating; A's triangle at the largest slope.
  task automatic saturation(input int offset, input int frames);
    int a, b, sum, expected, top_frames, bottom_frames;

    set_defaults();
    set_channel(CH_A, MAX_SLOPE, 0, 511);
    plan[MODE]     = mode_of(TRIANGLE, FOLLOW, 1'b0);
    plan[OFFSET_B] = offset & 10'h3ff;
    configure(1'b1);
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

  // LOW above HIGH: CHANNEL rests at LOW in PROFILE.
  task automatic low_above_high(input int channel, input int profile, input int low, input int high);
    int value_code;

    set_defaults();
    set_channel(channel, ONE_CODE, low, high);
    plan[MODE] = channel == CH_B ? mode_of(TRIANGLE, profile, 1'b0) : mode_of(profile, LEVEL, 1'b0);
    configure(1'b1);
    repeat (12) begin
      next_code(channel, value_code);
      `CHECK(value_code == low,
            $sformatf("%s in the %s at %0d, low %0d above high %0d",
                      channel_name(channel), profile_name(profile), value_code, low, high));
    end
  endtask

  // Limits written under a running PROFILE of CHANNEL at one code a frame,
  // with the value at START, rising (or falling, triangle only): a value
  // below the new LOW goes to LOW, rising; above the new HIGH to HIGH,
  // falling (triangle), to HIGH, held (single ramp), or to LOW (sawtooth).
  task automatic new_limits(input int channel, input int profile, input int start, input bit fall,
                            input int low, input int high);
    int value_code, previous, frame, first, inward, expected;

    // the other channel runs a triangle from 256
    if (channel == CH_A) park(profile, fall ? start + 20 : start - 20, TRIANGLE, 256);
    else                 park(TRIANGLE, 256, profile, fall ? start + 20 : start - 20);
    set_channel(channel == CH_B ? CH_A : CH_B, ONE_CODE, 0, 511);
    if (fall) set_channel(channel, ONE_CODE, 0, start + 10);
    else      set_channel(channel, ONE_CODE, start - 10, 511);
    configure(1'b0);

    previous   = -1;
    value_code = -1;
    repeat (40) begin
      if (value_code >= 0 && (fall ? value_code <= start : value_code >= start)) break;
      previous = value_code;
      next_code(channel, value_code);
    end
    `CHECK(previous >= 0 && (fall ? value_code < previous : value_code > previous),
          $sformatf("%s not %s at %0d before the limits were written", channel_name(channel),
                    fall ? "falling" : "rising", value_code));

    write_at(1, low_of(channel),  low,  frame);
    write_at(2, high_of(channel), high, frame);
    wait_frame(frame);

    // the value the next step would start from is one code on
    value_code = fall ? value_code - 1 : value_code + 1;
    if (value_code < low) begin
      first  = low;
      inward = 1;
    end else if (profile == SAWTOOTH) begin
      first  = low;
      inward = 1;
    end else begin
      first  = high;
      inward = profile == RAMP ? 0 : -1;
    end
    for (int n = 0; n < 3; n++) begin
      next_code(channel, value_code);
      expected = first + n * inward;
      `CHECK(value_code == expected,
            $sformatf("%s in the %s at %0d in frame %0d of the limits %0d to %0d, expected %0d",
                      channel_name(channel), profile_name(profile), value_code, n, low, high, expected));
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

  // MODE written at each phase, CHANNEL's profile alternating between
  // FIRST and SECOND: the frame after the write is at the channel's LOW.
  task automatic profile_phases(input int channel, input int mode_first, input int mode_second,
                                input int low);
    int frame, value_code;
    for (int phase = 0; phase < 16; phase++) begin
      write_at(phase, MODE, phase % 2 == 0 ? mode_first : mode_second, frame);
      wait_frame(frame);
      next_code(channel, value_code);
      `CHECK(visible_frame == frame + 1,
            $sformatf("the profile written at phase %0d leaves frame %0d as it was", phase, frame + 1));
      `CHECK(value_code == low,
            $sformatf("%s at %0d in the first frame of the %s written at phase %0d, low %0d",
                      channel_name(channel), value_code,
                      profile_name(profile_of(channel, phase % 2 == 0 ? mode_first : mode_second)),
                      phase, low));
      repeat (2) next_code(channel, value_code);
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
      wr_addr = 4'(state);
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
    #(HALF_NS / 2.0);
    rst_n = 1'b1;
  endtask

  // rst_n released AFTER ns past a rising clock edge, AFTER under a period:
  // the first frame starts at the rising edge that follows the first falling
  // edge after the release, so A's switch first closes three clocks after
  // that edge. Times are in whole picoseconds, counted from the rising edge
  // before the release with the half period that the bench's clock shows.
  task automatic release_at(input real after);
    longint rising_at, half, released_at, falling_at, expected, closed_at;
    int     a, b;

    #(HALF_NS / 2.0);
    rst_n = 1'b0;
    @(posedge clk);
    rising_at = longint'($realtime * 1000.0 + 0.5);
    @(negedge clk);
    half = longint'($realtime * 1000.0 + 0.5) - rising_at;
    @(posedge clk);
    rising_at = longint'($realtime * 1000.0 + 0.5);
    #(after);
    rst_n       = 1'b1;
    released_at = longint'($realtime * 1000.0 + 0.5);

    falling_at = released_at - rising_at < half ? rising_at + half : rising_at + 3 * half;
    expected   = falling_at + half + 3 * 2 * half;
    @(posedge smp_a);
    closed_at = longint'($realtime * 1000.0 + 0.5);
    `CHECK(closed_at == expected,
          $sformatf("rst_n released %.3f ns after a rising edge: A's switch closed %.3f ns after the release, expected %.3f",
                    after, real'(closed_at - released_at) / 1000.0, real'(expected - released_at) / 1000.0));
    repeat (2) next_frame(a, b);
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  initial begin : run
    int a, b, previous, frame;
    real offsets [0:5];

    // reset from time zero: the fall from x clears the registers at once, so
    // that the model never sees an unknown code
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(HALF_NS / 2.0);
    rst_n = 1'b1;

    // sweep rate at the reset slope, 20 mV/s; B a fixed level
    begin_case("rate_default");
    next_frame(a, b);
    `CHECK(b == 256, $sformatf("B at %0d after reset, level 256", b));
    sweep_rate(CH_A, 1, 21, 20.0e-3 / LSB, 5000, "at the reset slope");

    // one code a frame on each channel, each on its own slope
    begin_case("rate_one_code");
    write_at(0, SLOPE_A, ONE_CODE, frame);
    wait_frame(frame);
    next_frame(previous, b);
    repeat (20) begin
      next_frame(a, b);
      `CHECK(a == previous + 1, $sformatf("A stepped from %0d to %0d at one code a frame", previous, a));
      previous = a;
    end
    sweep_rate(CH_A, a + 1, a + 101, CLOCK_HZ / 16.0, 200, "at one code a frame");
    set_defaults();
    set_channel(CH_A, ONE_CODE / 4, 0, 511);
    set_channel(CH_B, ONE_CODE, 0, 511);
    plan[MODE] = mode_of(TRIANGLE, TRIANGLE, 1'b0);
    configure(1'b1);
    sweep_rate(CH_B, 10, 110, CLOCK_HZ / 16.0, 200, "at one code a frame, A at a quarter");
    sweep_rate(CH_A, 40, 60, CLOCK_HZ / 64.0, 200, "at a quarter code a frame, B at one");

    // triangles at the largest slope
    begin_case("triangle_a");
    turn_round(CH_A, 0,   511, 1100, 1'b1);
    turn_round(CH_A, 37,  203, 400,  1'b1);
    turn_round(CH_A, 200, 201, 40,   1'b1);
    turn_round(CH_A, 255, 255, 20,   1'b0);
    begin_case("triangle_b");
    turn_round(CH_B, 0,   511, 1100, 1'b1);
    turn_round(CH_B, 37,  203, 400,  1'b1);
    turn_round(CH_B, 200, 201, 40,   1'b1);
    turn_round(CH_B, 255, 255, 20,   1'b0);

    // sawtooths: step back and period
    begin_case("sawtooth_a");
    sawtooth(CH_A, 508, 511, ONE_CODE,       3);
    sawtooth(CH_A, 508, 511, MAX_SLOPE,      4);
    sawtooth(CH_A, 10,  20,  ONE_CODE / 2,   3);
    sawtooth(CH_A, 200, 230, 734003,         3);
    sawtooth(CH_A, 0,   511, MAX_SLOPE,      2);
    sawtooth(CH_A, 300, 300, ONE_CODE,       0);
    begin_case("sawtooth_b");
    sawtooth(CH_B, 508, 511, ONE_CODE,       3);
    sawtooth(CH_B, 508, 511, MAX_SLOPE,      4);
    sawtooth(CH_B, 10,  20,  ONE_CODE / 2,   3);
    sawtooth(CH_B, 200, 230, 734003,         3);
    sawtooth(CH_B, 0,   511, MAX_SLOPE,      2);
    sawtooth(CH_B, 37,  38,  5243,           2);

    // single ramps: rise and stop
    begin_case("single_ramp_a");
    single_ramp(CH_A, 100, 140, 3 * ONE_CODE / 4, 30);
    single_ramp(CH_A, 0,   511, MAX_SLOPE,        10);
    single_ramp(CH_A, 500, 511, ONE_CODE,         10);
    single_ramp(CH_A, 300, 300, ONE_CODE,         10);
    begin_case("single_ramp_b");
    single_ramp(CH_B, 100, 140, 3 * ONE_CODE / 4, 30);
    single_ramp(CH_B, 0,   511, MAX_SLOPE,        10);
    single_ramp(CH_B, 0,   3,   5243,             10);

    // the held ramp: a higher HIGH lets it rise again; another profile and
    // the ramp again start it afresh
    begin_case("single_ramp_again");
    single_ramp(CH_A, 100, 110, ONE_CODE, 5);
    write_at(5, HIGH_A, 115, frame);
    wait_frame(frame);
    for (int k = 1; k <= 8; k++) begin
      next_frame(a, b);
      `CHECK(a == (110 + k > 115 ? 115 : 110 + k),
            $sformatf("A at %0d in frame %0d after HIGH went from 110 to 115", a, k));
    end
    write_at(9, MODE, mode_of(LEVEL, FOLLOW, 1'b0), frame);
    write_at(9, MODE, mode_of(RAMP,  FOLLOW, 1'b0), frame);
    wait_frame(frame);
    for (int k = 0; k < 20; k++) begin
      next_frame(a, b);
      `CHECK(a == (100 + k > 115 ? 115 : 100 + k),
            $sformatf("A at %0d in frame %0d of the single ramp written again", a, k));
    end

    // B at A plus offset, saturating at 0 and 511
    begin_case("follow_b");
    saturation(300,  600);
    saturation(-300, 600);
    saturation(511,  600);
    saturation(-512, 600);

    // every pair of profiles, reserved ones too, and the slot order
    begin_case("profiles");
    for (int mode = 0; mode < 128; mode++) begin
      set_defaults();
      set_channel(CH_A, MAX_SLOPE, 0, 511);
      set_channel(CH_B, ONE_CODE, 100, 300);
      plan[MODE]     = mode;
      plan[LEVEL_A]  = 100;
      plan[LEVEL_B]  = 400;
      plan[OFFSET_B] = 10'h3ff & -150;
      configure(1'b1);
      repeat (4) begin
        next_frame(a, b);
        if (profile_of(CH_A, mode) >= LEVEL)
          `CHECK(a == 100, $sformatf("A at %0d in the %s, level 100", a, profile_name(profile_of(CH_A, mode))));
        if (profile_of(CH_B, mode) == LEVEL || profile_of(CH_B, mode) > FOLLOW)
          `CHECK(b == 400, $sformatf("B at %0d in the %s, level 400", b, profile_name(profile_of(CH_B, mode))));
        if (profile_of(CH_B, mode) < LEVEL)
          `CHECK(b >= 100 && b <= 300, $sformatf("B at %0d outside 100 to 300", b));
      end
    end

    // LOW above HIGH in every running profile
    begin_case("low_above_high");
    for (int channel = CH_A; channel <= CH_B; channel++)
      for (int profile = TRIANGLE; profile <= RAMP; profile++) begin
        low_above_high(channel, profile, 300, 200);
        low_above_high(channel, profile, 511, 0);
        low_above_high(channel, profile, 1,   0);
      end

    // limits written under a running profile
    begin_case("new_limits");
    for (int channel = CH_A; channel <= CH_B; channel++) begin
      new_limits(channel, TRIANGLE, 50,  1'b0, 256, 384);
      new_limits(channel, TRIANGLE, 80,  1'b1, 256, 384);
      new_limits(channel, TRIANGLE, 450, 1'b0, 100, 200);
      new_limits(channel, TRIANGLE, 450, 1'b1, 100, 200);
      new_limits(channel, SAWTOOTH, 50,  1'b0, 256, 384);
      new_limits(channel, SAWTOOTH, 450, 1'b0, 100, 200);
      new_limits(channel, RAMP,     50,  1'b0, 256, 384);
      new_limits(channel, RAMP,     450, 1'b0, 100, 200);
    end

    // profile changes written at every phase of the frame
    begin_case("profile_phases");
    park(TRIANGLE, 150, LEVEL, 256);
    set_channel(CH_A, ONE_CODE, 100, 400);
    configure(1'b0);
    profile_phases(CH_A, mode_of(SAWTOOTH, LEVEL, 1'b0), mode_of(TRIANGLE, LEVEL, 1'b0), 100);
    profile_phases(CH_A, mode_of(RAMP, LEVEL, 1'b0),     mode_of(SAWTOOTH, LEVEL, 1'b0), 100);
    park(TRIANGLE, 150, TRIANGLE, 350);
    set_channel(CH_B, ONE_CODE, 50, 450);
    configure(1'b0);
    profile_phases(CH_B, mode_of(TRIANGLE, SAWTOOTH, 1'b0), mode_of(TRIANGLE, RAMP, 1'b1), 50);
    profile_phases(CH_B, mode_of(TRIANGLE, TRIANGLE, 1'b1), mode_of(TRIANGLE, SAWTOOTH, 1'b0), 50);

    // each register written at each phase
    begin_case("write_phases");
    park(TRIANGLE, 100, TRIANGLE, 100);
    set_channel(CH_A, 1 << 19, 0, 511);
    set_channel(CH_B, 1 << 19, 0, 511);
    configure(1'b0);
    write_phases(SLOPE_A, MAX_SLOPE, 1 << 19);
    write_phases(SLOPE_B, MAX_SLOPE, 1 << 19);
    park(TRIANGLE, 275, TRIANGLE, 275);
    set_channel(CH_A, ONE_CODE, 250, 300);
    set_channel(CH_B, ONE_CODE, 250, 300);
    configure(1'b0);
    write_phases(LOW_A, 350, 250);
    write_phases(LOW_B, 350, 250);
    park(SAWTOOTH, 250, SAWTOOTH, 250);
    set_channel(CH_A, ONE_CODE, 200, 300);
    set_channel(CH_B, ONE_CODE, 200, 300);
    configure(1'b0);
    write_phases(HIGH_A, 100, 300);
    write_phases(HIGH_B, 100, 300);
    park(TRIANGLE, 250, TRIANGLE, 250);
    set_channel(CH_A, ONE_CODE, 0, 511);
    plan[LEVEL_A] = 100;
    plan[LEVEL_B] = 400;
    configure(1'b0);
    write_phases(MODE, mode_of(LEVEL, FOLLOW, 1'b1), mode_of(TRIANGLE, TRIANGLE, 1'b0));
    set_defaults();
    plan[MODE]    = mode_of(LEVEL, LEVEL, 1'b0);
    plan[LEVEL_A] = 100;
    plan[LEVEL_B] = 120;
    configure(1'b0);
    write_phases(LEVEL_A, 400, 100);
    write_phases(LEVEL_B, 420, 120);
    park(TRIANGLE, 250, FOLLOW, 0);
    set_channel(CH_A, ONE_CODE, 0, 511);
    plan[OFFSET_B] = 50;
    configure(1'b0);
    write_phases(OFFSET_B, 10'h3ff & -200, 50);

    // random writes
    begin_case("random_writes");
    random_writes(600);
    wait_frame(done_frame + 2);

    // reset with a switch closed, then the reset values again
    begin_case("reset_in_run");
    set_defaults();
    set_channel(CH_A, ONE_CODE, 0, 511);
    plan[MODE]     = mode_of(TRIANGLE, FOLLOW, 1'b0);
    plan[OFFSET_B] = 100;
    configure(1'b1);
    reset_closed(1'b0);
    repeat (4) next_frame(a, b);
    plan[MODE] = mode_of(SAWTOOTH, SAWTOOTH, 1'b1);
    configure(1'b1);
    reset_closed(1'b1);
    repeat (20) next_frame(a, b);

    // rst_n released at every phase of clk, and next to the falling edge
    begin_case("reset_phases");
    for (int k = 0; k < 16; k++)
      release_at((real'(k) + 0.5) / 16.0 * 2.0 * HALF_NS);
    offsets[0] = 1.0;
    offsets[1] = HALF_NS - 1.0;
    offsets[2] = HALF_NS + 1.0;
    offsets[3] = 2.0 * HALF_NS - 1.0;
    offsets[4] = HALF_NS - 0.01;
    offsets[5] = HALF_NS + 0.01;
    for (int k = 0; k < 6; k++) release_at(offsets[k]);

    end_case();
    finish();
  end

  task automatic finish;
    int missed;
    missed = 0;
    $display("case list:");
    for (int c = 0; c < cases_run && c < CASES; c++) begin
      $display("  %-20s %s (%0d checks, %0d failed)", case_names[c],
               case_misses[c] == 0 ? "pass" : "MISS", case_counts[c], case_misses[c]);
      if (case_misses[c] != 0) missed++;
    end
    $display("cases: %0d run, %0d missed", cases_run, missed);
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // The cases take about 20 s of bench time.
  initial begin : watchdog
    #(120.0e9);
    `CHECK(1'b0, "the cases did not finish in 120 s of bench time");
    end_case();
    finish();
  end

endmodule
