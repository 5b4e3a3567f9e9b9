// =============================================================================
// sawtooth_seq.sv: sequencer with B's sawtooth retracing full scale
// =============================================================================

`timescale 1us/1ns

module sawtooth_seq (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] code,
  output logic       smp_a,
  output logic       smp_b
);

  // Frame 0 runs the reset values (A's triangle at code 0, B's level at 256)
  // and writes the set-up, which the shadow load takes at the end of the
  // frame. From frame 1, A runs its triangle one code a frame up from 256 and
  // B its sawtooth one code a frame between 508 and 511 (period 4 frames:
  // 508, 509, 510, 511). In frame TOP, at B's second 511, LOW_B is written to
  // 0, so that B's next step, which would pass HIGH_B, goes to 0: the
  // full-scale retrace, in frame TOP + 1. SLOPE_B is written to one count
  // (2^-20 codes a frame) in that same frame, so that B stays at code 0 while
  // WE_B settles. bench/sawtooth.sp reads the codes back and checks them.
  localparam int TOP = 8;

  localparam logic [3:0] ADDR_SLOPE_A = 4'd0;
  localparam logic [3:0] ADDR_LOW_A   = 4'd1;
  localparam logic [3:0] ADDR_MODE    = 4'd3;
  localparam logic [3:0] ADDR_SLOPE_B = 4'd7;
  localparam logic [3:0] ADDR_LOW_B   = 4'd8;

  localparam logic [20:0] ONE_CODE = 21'd1 << 20;
  // [6] A's slot first, [5:3] B's profile 1 (sawtooth), [2:0] A's profile 0 (triangle)
  localparam logic [20:0] MODE_SAW = 21'b0_001_000;

  // Writes go in at clocks 2 to 6 of their frame, away from the frame's
  // ends, so that half a clock of reset synchronisation moves none of them
  // into another frame.
  localparam int WRITE_LOW_B_TOP = 16*TOP + 4;
  localparam int WRITE_SLOPE_B   = 16*(TOP + 1) + 4;

  logic [8:0] clocks;

  // The clocks count from the sequencer's first frame: rst_n released on the
  // falling edge of clk, as the sequencer's own synchroniser takes it.
  logic released;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  end

  // clocks since reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                clocks <= 9'd0;
    else if (!released)        clocks <= 9'd0;
    else if (clocks != 9'd511) clocks <= clocks + 9'd1;
  end

  logic        wr_en;
  logic [3:0]  wr_addr;
  logic [20:0] wr_data;

  always_comb begin
    wr_en   = 1'b1;
    wr_addr = 4'd0;
    wr_data = 21'd0;
    case (int'(clocks))
      2:               begin wr_addr = ADDR_SLOPE_A; wr_data = ONE_CODE; end
      3:               begin wr_addr = ADDR_LOW_A;   wr_data = 21'd256;  end
      4:               begin wr_addr = ADDR_SLOPE_B; wr_data = ONE_CODE; end
      5:               begin wr_addr = ADDR_LOW_B;   wr_data = 21'd508;  end
      6:               begin wr_addr = ADDR_MODE;    wr_data = MODE_SAW; end
      WRITE_LOW_B_TOP: begin wr_addr = ADDR_LOW_B;   wr_data = 21'd0;    end
      WRITE_SLOPE_B:   begin wr_addr = ADDR_SLOPE_B; wr_data = 21'd1;    end
      default: wr_en = 1'b0;
    endcase
  end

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

endmodule
