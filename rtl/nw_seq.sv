// =============================================================================
// nw_seq.sv: cyclic-voltammetry code sequencer
// =============================================================================

`timescale 1us/1ns

module nw_seq #(
  parameter logic [20:0] SLOPE_RESET    = 21'd5243,   // 20.002 mV/s at 2048 frames/s
  parameter logic [8:0]  LOW_RESET      = 9'd0,
  parameter logic [8:0]  HIGH_RESET     = 9'd511,
  parameter logic [2:0]  MODE_RESET     = 3'd0,
  parameter logic [8:0]  LEVEL_A_RESET  = 9'd256,
  parameter logic [8:0]  LEVEL_B_RESET  = 9'd256,
  parameter logic [9:0]  OFFSET_B_RESET = 10'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [2:0]  wr_addr,
  input  logic [20:0] wr_data,
  output logic [8:0]  code,
  output logic        smp_a,
  output logic        smp_b
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  localparam logic [2:0] ADDR_SLOPE    = 3'd0;
  localparam logic [2:0] ADDR_LOW      = 3'd1;
  localparam logic [2:0] ADDR_HIGH     = 3'd2;
  localparam logic [2:0] ADDR_MODE     = 3'd3;
  localparam logic [2:0] ADDR_LEVEL_A  = 3'd4;
  localparam logic [2:0] ADDR_LEVEL_B  = 3'd5;
  localparam logic [2:0] ADDR_OFFSET_B = 3'd6;

  // mode bits
  localparam int MODE_A_FIXED    = 0;
  localparam int MODE_B_TRIANGLE = 1;
  localparam int MODE_B_FIRST    = 2;

  // frame timing, in clocks of the slot
  localparam logic [2:0] SLOT_CLOSE = 3'd3;
  localparam logic [2:0] SLOT_OPEN  = 3'd7;

  // ---------------------------------------------------------------------------
  // User registers, written at any time
  // ---------------------------------------------------------------------------

  typedef struct packed {
    logic [20:0] slope;
    logic [8:0]  low;
    logic [8:0]  high;
    logic [2:0]  mode;
    logic [8:0]  level_a;
    logic [8:0]  level_b;
    logic [9:0]  offset_b;
  } registers_t;

  localparam registers_t REGISTERS_RESET = {SLOPE_RESET, LOW_RESET, HIGH_RESET,
                                            MODE_RESET, LEVEL_A_RESET, LEVEL_B_RESET,
                                            OFFSET_B_RESET};

  registers_t user;
  registers_t user_next;
  logic [8:0] wr_code;
  logic [2:0] wr_mode;
  logic [9:0] wr_offset;

  assign wr_code   = wr_data[8:0];
  assign wr_mode   = wr_data[2:0];
  assign wr_offset = wr_data[9:0];

  always_comb begin
    user_next = user;
    if (wr_en) begin
      case (wr_addr)
        ADDR_SLOPE:    user_next.slope    = wr_data;
        ADDR_LOW:      user_next.low      = wr_code;
        ADDR_HIGH:     user_next.high     = wr_code;
        ADDR_MODE:     user_next.mode     = wr_mode;
        ADDR_LEVEL_A:  user_next.level_a  = wr_code;
        ADDR_LEVEL_B:  user_next.level_b  = wr_code;
        ADDR_OFFSET_B: user_next.offset_b = wr_offset;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)     user <= REGISTERS_RESET;
    else if (wr_en) user <= user_next;
  end

  // ---------------------------------------------------------------------------
  // Frame counter
  // ---------------------------------------------------------------------------

  logic [3:0] phase;
  logic [3:0] phase_next;

  assign phase_next = phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= 4'd15;
    else        phase <= phase_next;
  end

  // ---------------------------------------------------------------------------
  // Shadow registers
  // ---------------------------------------------------------------------------

  // Loaded on the edge into the last clock of the frame, when both switches
  // are open, so that a write in mid-frame never reaches a closed channel.
  // The load takes a write sampled by that same edge as well, which would
  // otherwise wait a whole frame more.

  registers_t active;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                    active <= REGISTERS_RESET;
    else if (phase_next == 4'd15)  active <= user_next;
  end

  logic [20:0] slope;
  logic [8:0]  low, high, level_a, level_b;
  logic [2:0]  mode;
  logic [9:0]  offset_b;

  assign slope    = active.slope;
  assign low      = active.low;
  assign high     = active.high;
  assign mode     = active.mode;
  assign level_a  = active.level_a;
  assign level_b  = active.level_b;
  assign offset_b = active.offset_b;

  // ---------------------------------------------------------------------------
  // Phase accumulator
  // ---------------------------------------------------------------------------

  // 9 integer bits, 20 fraction bits and a guard bit. The next value is
  // compared with the limit before it is taken, so the ramp turns round
  // inside the limits and never wraps. With low above high it rests at low,
  // and a value left outside newly written limits is brought to the nearer one.

  logic [29:0] acc;
  logic        falling;
  logic [30:0] acc_up, acc_down;
  logic [29:0] acc_low, acc_high;
  logic [29:0] acc_step;
  logic        falling_step;
  logic        below_low, above_high, over_high, under_low;

  assign acc_low  = {1'b0, low,  20'd0};
  assign acc_high = {1'b0, high, 20'd0};
  assign acc_up   = {1'b0, acc} + {10'd0, slope};
  assign acc_down = {1'b0, acc} - {10'd0, slope};

  logic [29:0] acc_up_value, acc_down_value;

  assign acc_up_value   = acc_up[29:0];
  assign acc_down_value = acc_down[29:0];
  assign below_low  = acc < acc_low;
  assign above_high = acc > acc_high;
  assign over_high  = acc_up > {1'b0, acc_high};
  assign under_low  = acc_down[30] || acc_down < {1'b0, acc_low};

  always_comb begin
    acc_step     = acc;
    falling_step = falling;
    if (low > high || below_low) begin
      acc_step     = acc_low;
      falling_step = 1'b0;
    end else if (above_high) begin
      acc_step     = acc_high;
      falling_step = 1'b1;
    end else if (!falling) begin
      if (over_high) begin
        acc_step     = under_low ? acc_low : acc_down_value;
        falling_step = 1'b1;
      end else begin
        acc_step = acc_up_value;
      end
    end else begin
      if (under_low) begin
        acc_step     = over_high ? acc_high : acc_up_value;
        falling_step = 1'b0;
      end else begin
        acc_step = acc_down_value;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc     <= {1'b0, LOW_RESET, 20'd0};
      falling <= 1'b0;
    end else if (phase_next == 4'd0) begin
      acc     <= acc_step;
      falling <= falling_step;
    end
  end

  // ---------------------------------------------------------------------------
  // Channel codes
  // ---------------------------------------------------------------------------

  function automatic logic [8:0] channel_a(input logic [29:0] value);
    return mode[MODE_A_FIXED] ? level_a : value[28:20];
  endfunction

  // B's triangle plus offset is summed with a sign bit to spare and
  // saturates at both ends of the range.
  function automatic logic [8:0] channel_b(input logic [29:0] value);
    logic signed [11:0] sum;
    sum = $signed({3'b000, value[28:20]}) + $signed({{2{offset_b[9]}}, offset_b});
    if (!mode[MODE_B_TRIANGLE]) return level_b;
    if (sum < 0)                return 9'd0;
    if (sum > 12'sd511)         return 9'd511;
    return sum[8:0];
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
  assign channel_b_now = slot_second ^ mode[MODE_B_FIRST];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 9'd0;
      smp_a <= 1'b0;
      smp_b <= 1'b0;
    end else begin
      if (phase_next == 4'd0)
        code <= channel_b_now ? channel_b(acc_step) : channel_a(acc_step);
      else if (phase_next == 4'd8)
        code <= channel_b_now ? channel_b(acc) : channel_a(acc);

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
