`timescale 1ns/1ps

module timing_gen_tb;

  localparam realtime HALF = 156.25;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [13:0] ph;
  int          checks;
  int          mismatches;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .ph(ph));

  phase_reference #(.HALF(HALF)) reference (
    .clk(clk), .rst_n(rst_n), .ph(ph), .checks(checks), .mismatches(mismatches)
  );

  always #(HALF) clk = ~clk;

  task automatic run_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // rst_n goes from x to 0 at time zero, so the asynchronous reset sees an edge
  initial begin
    rst_n = 1'b0;
    run_clocks(5);

    // release off the clock edges, then three chop periods and more
    #40 rst_n = 1'b1;
    run_clocks(460);

    // reset entry while running
    #90 rst_n = 1'b0;
    run_clocks(6);

    #110 rst_n = 1'b1;
    run_clocks(140);

    $display("%0d passed, %0d failed", checks - mismatches, mismatches);
    if (mismatches != 0) $fatal(1);
    $finish(0);
  end

endmodule
