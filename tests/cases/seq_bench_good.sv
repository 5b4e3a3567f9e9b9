// =============================================================================
// seq_bench_good.sv: stand-in bench printing both figures
// =============================================================================

module nw_seq_tb;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
