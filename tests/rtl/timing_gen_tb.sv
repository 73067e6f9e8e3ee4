`timescale 1ns/1ps

module timing_gen_tb;

  localparam realtime HALF = 156.25;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  gain;
  logic [13:0] ph;
  logic [6:0]  tap;
  int          checks;
  int          mismatches;
  int          tap_checks;
  int          tap_mismatches;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .gain(gain), .ph(ph), .tap(tap));

  phase_reference #(.HALF(HALF)) reference (
    .clk(clk), .rst_n(rst_n), .ph(ph), .checks(checks), .mismatches(mismatches)
  );

  tap_reference #(.HALF(HALF)) taps (
    .clk(clk), .rst_n(rst_n), .gain(gain), .tap(tap), .checks(tap_checks), .mismatches(tap_mismatches)
  );

  always #(HALF) clk = ~clk;

  task automatic run_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // rst_n goes from x to 0 at time zero, so the asynchronous reset sees an edge
  initial begin
    rst_n = 1'b0;
    gain = 3'd6;
    run_clocks(5);

    // release off the clock edges with gain 1000 on the pins, then three chop periods and more
    #40 rst_n = 1'b1;
    run_clocks(460);

    // every code, each changed between clock edges
    for (int code = 0; code < 8; code++) begin
      #(37 + 11 * code) gain = code[2:0];
      run_clocks(20);
    end

    // a change on a clock edge, and a code held for one clock only
    @(posedge clk) gain = 3'd1;
    run_clocks(20);
    #20 gain = 3'd5;
    @(posedge clk) #20 gain = 3'd2;
    run_clocks(20);

    // reset entry while running, with a code other than 100 on the pins
    #90 rst_n = 1'b0;
    run_clocks(6);

    #110 rst_n = 1'b1;
    run_clocks(140);

    $display("%0d passed, %0d failed", checks + tap_checks - mismatches - tap_mismatches,
             mismatches + tap_mismatches);
    if (mismatches + tap_mismatches != 0) $fatal(1);
    $finish(0);
  end

endmodule
