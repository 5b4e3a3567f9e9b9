// =============================================================================
// nw_seq.sv: two-channel waveform code sequencer
// =============================================================================

`timescale 1us/1ns

module nw_seq #(
  parameter logic [20:0] SLOPE_A_RESET  = 21'd5243,   // 20.002 mV/s at 2048 frames/s
  parameter logic [8:0]  LOW_A_RESET    = 9'd0,
  parameter logic [8:0]  HIGH_A_RESET   = 9'd511,
  parameter logic [6:0]  MODE_RESET     = 7'b0_011_000,
  parameter logic [8:0]  LEVEL_A_RESET  = 9'd256,
  parameter logic [8:0]  LEVEL_B_RESET  = 9'd256,
  parameter logic [9:0]  OFFSET_B_RESET = 10'd0,
  parameter logic [20:0] SLOPE_B_RESET  = 21'd5243,
  parameter logic [8:0]  LOW_B_RESET    = 9'd0,
  parameter logic [8:0]  HIGH_B_RESET   = 9'd511
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [3:0]  wr_addr,
  input  logic [20:0] wr_data,
  output logic [8:0]  code,
  output logic        smp_a,
  output logic        smp_b
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [3:0] ADDR_SLOPE_A  = 4'd0;
  localparam logic [3:0] ADDR_LOW_A    = 4'd1;
  localparam logic [3:0] ADDR_HIGH_A   = 4'd2;
  localparam logic [3:0] ADDR_MODE     = 4'd3;
  localparam logic [3:0] ADDR_LEVEL_A  = 4'd4;
  localparam logic [3:0] ADDR_LEVEL_B  = 4'd5;
  localparam logic [3:0] ADDR_OFFSET_B = 4'd6;
  localparam logic [3:0] ADDR_SLOPE_B  = 4'd7;
  localparam logic [3:0] ADDR_LOW_B    = 4'd8;
  localparam logic [3:0] ADDR_HIGH_B   = 4'd9;

  // MODE holds A's profile in [2:0], B's in [5:3] and B's slot first in [6].
  localparam int MODE_B_FIRST = 6;

  // Profiles. A with 4 to 7 and B with 5 to 7 give the fixed level.
  localparam logic [2:0] PROFILE_TRIANGLE = 3'd0;
  localparam logic [2:0] PROFILE_SAWTOOTH = 3'd1;
  localparam logic [2:0] PROFILE_RAMP     = 3'd2;
  localparam logic [2:0] PROFILE_LEVEL    = 3'd3;
  localparam logic [2:0] PROFILE_FOLLOW   = 3'd4;

  // frame timing, in clocks of the slot
  localparam logic [2:0] SLOT_CLOSE = 3'd3;
  localparam logic [2:0] SLOT_OPEN  = 3'd7;

  // ---------------------------------------------------------------------------
  // Reset synchroniser
  // ---------------------------------------------------------------------------

  // rst_n clears the flop at once, and its release is taken on the falling
  // edge of clk, so the host's rst_n need not be synchronous. The flop has
  // half a period (15 us at 32.768 kHz) to resolve before the first rising
  // edge that runs the sequencer. The other registers are cleared by rst_n
  // through rst_run_n at once, whatever the flop holds, and released by the
  // flop alone: rst_n can only pull rst_run_n low, since the flop is clear
  // whenever rst_n is low.

  logic rst_sync_n;
  logic rst_run_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync_n <= 1'b0;
    else        rst_sync_n <= 1'b1;
  end

  assign rst_run_n = rst_n & rst_sync_n;

  // ---------------------------------------------------------------------------
  // User registers, written at any time
  // ---------------------------------------------------------------------------

  typedef struct packed {
    logic [20:0] slope_a;
    logic [8:0]  low_a;
    logic [8:0]  high_a;
    logic [6:0]  mode;
    logic [8:0]  level_a;
    logic [8:0]  level_b;
    logic [9:0]  offset_b;
    logic [20:0] slope_b;
    logic [8:0]  low_b;
    logic [8:0]  high_b;
  } registers_t;

  localparam registers_t REGISTERS_RESET = {SLOPE_A_RESET, LOW_A_RESET, HIGH_A_RESET,
                                            MODE_RESET, LEVEL_A_RESET, LEVEL_B_RESET,
                                            OFFSET_B_RESET, SLOPE_B_RESET, LOW_B_RESET,
                                            HIGH_B_RESET};

  registers_t user;
  registers_t user_next;
  logic [8:0] wr_code;
  logic [6:0] wr_mode;
  logic [9:0] wr_offset;

  assign wr_code   = wr_data[8:0];
  assign wr_mode   = wr_data[6:0];
  assign wr_offset = wr_data[9:0];

  always_comb begin
    user_next = user;
    if (wr_en) begin
      case (wr_addr)
        ADDR_SLOPE_A:  user_next.slope_a  = wr_data;
        ADDR_LOW_A:    user_next.low_a    = wr_code;
        ADDR_HIGH_A:   user_next.high_a   = wr_code;
        ADDR_MODE:     user_next.mode     = wr_mode;
        ADDR_LEVEL_A:  user_next.level_a  = wr_code;
        ADDR_LEVEL_B:  user_next.level_b  = wr_code;
        ADDR_OFFSET_B: user_next.offset_b = wr_offset;
        ADDR_SLOPE_B:  user_next.slope_b  = wr_data;
        ADDR_LOW_B:    user_next.low_b    = wr_code;
        ADDR_HIGH_B:   user_next.high_b   = wr_code;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_run_n) begin
    if (!rst_run_n) user <= REGISTERS_RESET;
    else if (wr_en)  user <= user_next;
  end

  // ---------------------------------------------------------------------------
  // Frame counter
  // ---------------------------------------------------------------------------

  logic [3:0] phase;
  logic [3:0] phase_next;

  assign phase_next = phase + 4'd1;

  always_ff @(posedge clk or negedge rst_run_n) begin
    if (!rst_run_n) phase <= 4'd15;
    else             phase <= phase_next;
  end

  // ---------------------------------------------------------------------------
  // Shadow registers
  // ---------------------------------------------------------------------------

  // Loaded on the edge into the last clock of the frame, when both switches
  // are open, so that a write in mid-frame never reaches a closed channel.
  // The load takes a write sampled by that same edge as well, which would
  // otherwise wait a whole frame more. A channel whose profile the load
  // changes restarts at its LOW in the frame that follows.

  registers_t active;
  logic       restart_a, restart_b;

  always_ff @(posedge clk or negedge rst_run_n) begin
    if (!rst_run_n) begin
      active    <= REGISTERS_RESET;
      restart_a <= 1'b0;
      restart_b <= 1'b0;
    end else if (phase_next == 4'd15) begin
      active    <= user_next;
      restart_a <= user_next.mode[2:0] != active.mode[2:0];
      restart_b <= user_next.mode[5:3] != active.mode[5:3];
    end
  end

  logic [2:0] profile_a, profile_b;

  assign profile_a = active.mode[2:0];
  assign profile_b = active.mode[5:3];

  // ---------------------------------------------------------------------------
  // Accumulators, one a channel
  // ---------------------------------------------------------------------------

  // Each holds 9 integer bits, 20 fraction bits and a guard bit, and takes
  // one step at the start of every frame, the first frame after reset too.
  // The next value is compared with the limits before it is taken, so it
  // never wraps:
  //
  // - triangle: turns round inside LOW and HIGH. The fixed level and B's
  //   A plus offset keep the triangle running unseen, so that A's fixed
  //   level with B at A plus offset gives B a triangle, as the old MODE 3
  //   did.
  // - sawtooth: rises from LOW by SLOPE; when the next step would pass HIGH,
  //   the next value is LOW, for one frame. Started at LOW it takes the
  //   values LOW + k*SLOPE (in 2^-20 codes) for k = 0 to
  //   floor((HIGH - LOW)*2^20/SLOPE), so its period is
  //     floor((HIGH - LOW)*2^20/SLOPE) + 1 frames
  //   (16 clocks, 1/2048 s each), for SLOPE of 1 or more; with SLOPE 0 it
  //   rests at LOW. The code is the integer part, so the code reaches HIGH
  //   only where a step lands on it exactly.
  // - single ramp: rises from LOW by SLOPE, stops at HIGH and holds it. A
  //   HIGH written above the held value lets it rise again to the new HIGH.
  //
  // Profile and limit changes:
  // - a channel whose profile changes at a shadow load starts at its LOW,
  //   rising, in the next frame; to run the single ramp again, write another
  //   profile for a frame and the single ramp after it;
  // - a value below a new LOW goes to LOW, rising;
  // - a value above a new HIGH goes to HIGH (triangle, then falling; single
  //   ramp, held) or, for the sawtooth, to LOW, a step back;
  // - with LOW above HIGH the channel rests at LOW.

  typedef enum logic [1:0] {RUN_TRIANGLE, RUN_SAWTOOTH, RUN_RAMP} run_t;

  typedef struct packed {
    logic [29:0] acc;
    logic        falling;
  } ramp_t;

  function automatic run_t run_of(input logic [2:0] profile);
    case (profile)
      PROFILE_SAWTOOTH: return RUN_SAWTOOTH;
      PROFILE_RAMP:     return RUN_RAMP;
      default:          return RUN_TRIANGLE;
    endcase
  endfunction

  function automatic ramp_t step(input ramp_t now, input run_t run, input logic restart,
                                 input logic [20:0] slope, input logic [8:0] low,
                                 input logic [8:0] high);
    logic [29:0] bottom, top;
    logic [30:0] up, down;
    logic        below_low, above_high, over_high, under_low;
    ramp_t       next;

    bottom     = {1'b0, low,  20'd0};
    top        = {1'b0, high, 20'd0};
    up         = {1'b0, now.acc} + {10'd0, slope};
    down       = {1'b0, now.acc} - {10'd0, slope};
    below_low  = now.acc < bottom;
    above_high = now.acc > top;
    over_high  = up > {1'b0, top};
    under_low  = down[30] || down < {1'b0, bottom};

    next = now;
    if (restart || low > high || below_low) begin
      next.acc     = bottom;
      next.falling = 1'b0;
    end else begin
      case (run)
        // A value above HIGH passes it with any step, so over_high covers it.
        RUN_SAWTOOTH: begin
          next.acc     = over_high ? bottom : up[29:0];
          next.falling = 1'b0;
        end
        RUN_RAMP: begin
          next.acc     = over_high ? top : up[29:0];
          next.falling = 1'b0;
        end
        default: begin
          if (above_high) begin
            next.acc     = top;
            next.falling = 1'b1;
          end else if (!now.falling) begin
            next.acc     = !over_high ? up[29:0] : under_low ? bottom : down[29:0];
            next.falling = over_high;
          end else begin
            next.acc     = !under_low ? down[29:0] : over_high ? top : up[29:0];
            next.falling = !under_low;
          end
        end
      endcase
    end
    return next;
  endfunction

  ramp_t ramp_a, ramp_b;
  ramp_t ramp_a_step, ramp_b_step;

  assign ramp_a_step = step(ramp_a, run_of(profile_a), restart_a,
                            active.slope_a, active.low_a, active.high_a);
  assign ramp_b_step = step(ramp_b, run_of(profile_b), restart_b,
                            active.slope_b, active.low_b, active.high_b);

  always_ff @(posedge clk or negedge rst_run_n) begin
    if (!rst_run_n) begin
      ramp_a <= {1'b0, LOW_A_RESET, 20'd0, 1'b0};
      ramp_b <= {1'b0, LOW_B_RESET, 20'd0, 1'b0};
    end else if (phase_next == 4'd0) begin
      ramp_a <= ramp_a_step;
      ramp_b <= ramp_b_step;
    end
  end

  // ---------------------------------------------------------------------------
  // Channel codes
  // ---------------------------------------------------------------------------

  function automatic logic [8:0] channel_a(input logic [29:0] acc_a);
    case (profile_a)
      PROFILE_TRIANGLE, PROFILE_SAWTOOTH, PROFILE_RAMP: return acc_a[28:20];
      default:                                          return active.level_a;
    endcase
  endfunction

  // A plus offset is summed with a sign bit to spare and saturates at both
  // ends of the range.
  function automatic logic [8:0] channel_b(input logic [29:0] acc_a, input logic [29:0] acc_b);
    logic signed [11:0] sum;
    sum = $signed({3'b000, acc_a[28:20]}) + $signed({{2{active.offset_b[9]}}, active.offset_b});
    case (profile_b)
      PROFILE_TRIANGLE, PROFILE_SAWTOOTH, PROFILE_RAMP: return acc_b[28:20];
      PROFILE_FOLLOW: begin
        if (sum < 0)        return 9'd0;
        if (sum > 12'sd511) return 9'd511;
        return sum[8:0];
      end
      default: return active.level_b;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Code changes at clock 0 of a slot, the slot's switch closes at clock 3
  // and opens at clock 7.

  logic       slot_second;
  logic [2:0] slot_clock;
  logic       channel_b_now;

  assign slot_second   = phase_next[3];
  assign slot_clock    = phase_next[2:0];
  assign channel_b_now = slot_second ^ active.mode[MODE_B_FIRST];

  always_ff @(posedge clk or negedge rst_run_n) begin
    if (!rst_run_n) begin
      code  <= 9'd0;
      smp_a <= 1'b0;
      smp_b <= 1'b0;
    end else begin
      if (phase_next == 4'd0)
        code <= channel_b_now ? channel_b(ramp_a_step.acc, ramp_b_step.acc)
                              : channel_a(ramp_a_step.acc);
      else if (phase_next == 4'd8)
        code <= channel_b_now ? channel_b(ramp_a.acc, ramp_b.acc) : channel_a(ramp_a.acc);

      if (slot_clock == SLOT_CLOSE) begin
        smp_a <= !channel_b_now;
        smp_b <= channel_b_now;
      end else if (slot_clock == SLOT_OPEN) begin
        smp_a <= 1'b0;
        smp_b <= 1'b0;
      end
    end
  end

endmodule
