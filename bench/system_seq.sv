// =============================================================================
// system_seq.sv: sequencer set up for the whole-circuit run
// =============================================================================

`timescale 1us/1ns

module system_seq (
  input  logic       clk,
  input  logic       rst_n,
  output logic [8:0] code,
  output logic       smp_a,
  output logic       smp_b
);

  // A ramps one code a frame between LOW and LOW + 50; B follows it with a
  // fixed offset, so the main driver swings by the offset in every slot.
  parameter int LOW    = 100;
  parameter int SPAN   = 50;
  parameter int OFFSET = 300;

  localparam logic [20:0] ONE_CODE = 21'd1 << 20;

  // MODE: A's triangle, B at A plus offset, A's slot first
  localparam logic [20:0] MODE = 21'b0_100_000;

  logic        wr_en;
  logic [3:0]  wr_addr;
  logic [20:0] wr_data;
  logic [2:0]  step;

  // The writes start with the sequencer's first frame: rst_n released on
  // the falling edge of clk, as the sequencer's own synchroniser takes it.
  logic released;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) released <= 1'b0;
    else        released <= 1'b1;
  end

  // register writes, one a clock after reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            step <= 3'd0;
    else if (!released)    step <= 3'd0;
    else if (step != 3'd5) step <= step + 3'd1;
  end

  always_comb begin
    wr_en   = 1'b1;
    wr_addr = 4'd0;
    wr_data = 21'd0;
    case (step)
      3'd0: begin wr_addr = 4'd0; wr_data = ONE_CODE;                    end
      3'd1: begin wr_addr = 4'd1; wr_data = 21'(LOW);                    end
      3'd2: begin wr_addr = 4'd2; wr_data = 21'(LOW + SPAN);             end
      3'd3: begin wr_addr = 4'd6; wr_data = 21'(OFFSET);                 end
      3'd4: begin wr_addr = 4'd3; wr_data = MODE;                        end
      default: wr_en = 1'b0;
    endcase
  end

  // progress, every ten frames: the run is long and otherwise silent
  int unsigned clocks;

  always @(posedge clk or negedge rst_n)
    if (!rst_n || !released) clocks <= 0;
    else                     clocks <= clocks + 1;

  always @(posedge clk)
    if (rst_n && released && clocks % 160 == 159)
      $display("system_seq: frame %0d at %0.1f ms", (clocks + 1) / 16, $realtime / 1000.0);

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
