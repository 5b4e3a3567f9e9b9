// =============================================================================
// seq_bench_broken.sv: stand-in bench that does not compile
// =============================================================================

module nw_seq_tb;
  initial begin
    $display("failures = 0")
  end
endmodule
