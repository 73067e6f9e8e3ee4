`timescale 1ns/1ps

module reset_tb;

  localparam realtime HALF = 156.25;
  localparam int REPORTED = 20;

  localparam int A_DM = 3;
  localparam int A_OP = 4;
  localparam int A_ON = 5;
  localparam int B_IN = 7;

  logic        clk;
  logic        rst_n;
  logic [2:0]  gain;
  logic [13:0] ph;
  logic [6:0]  tap;
  bit          clock_on = 0;
  bit          watching = 0;
  int          samples = 0;
  int          unknowns = 0;
  int          resets = 0;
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

  // the clock is unknown until it starts, as at power-up
  initial begin
    clk = 1'bx;
    wait (clock_on);
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // samples

  task automatic sample(string when);
    logic [20:0] lines;
    samples++;
    lines = {tap, ph};
    for (int line = 0; line < 21; line++)
      if ($isunknown(lines[line])) begin
        unknowns++;
        if (unknowns <= REPORTED)
          $display("unknown at %0.3f ns (%s): %s[%0d] is %b", $realtime, when,
                   line < 14 ? "ph" : "tap", line < 14 ? line : line - 14, lines[line]);
      end
  endtask

  always begin
    #(HALF / 4);
    if (watching) sample("quarter clock");
  end

  always @(ph or tap) begin
    #0.001;
    if (watching) sample("change of ph");
  end

  // stimulus

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    resets++;
    watching = 1;
    $display("reset %0d at %0.3f ns: %s", resets, $realtime, where);
    #0.001 sample("reset entry");
  endtask

  task automatic run_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  task automatic wait_steering_a();
    @(posedge ph[A_OP] or posedge ph[A_ON]);
  endtask

  initial begin
    rst_n = 1'bx;
    gain = 3'bxxx;

    // from time zero, with no clock for the first 2 us
    assert_reset("time zero, clock unknown");
    #1000 gain = 3'd5;
    #1000 clock_on = 1;
    run_clocks(10);
    #40 rst_n = 1'b1;

    // every code, each changed in mid-window between edges
    for (int code = 0; code < 8; code++) begin
      wait_steering_a();
      run_clocks(5 + code);
      #(HALF / 3) gain = code[2:0];
    end
    run_clocks(12);

    // mid-window: ten clocks into stage a's steering window, between edges
    wait_steering_a();
    run_clocks(10);
    #(HALF / 2) assert_reset("mid-window");
    run_clocks(3);
    #10 rst_n = 1'b1;

    // in the break of a handover: op or on has fallen, dm has not yet risen
    @(negedge ph[A_OP] or negedge ph[A_ON]);
    #(HALF / 2) assert_reset("handover break");
    run_clocks(1);
    @(negedge clk) rst_n = 1'b1;

    // on the rising edge that ends stage a's dm
    wait_steering_a();
    @(negedge ph[A_DM]) assert_reset("rising edge ending dm");
    run_clocks(4);
    #10 rst_n = 1'b1;

    // on the falling edge that raises stage b's in
    @(posedge ph[B_IN]);
    run_clocks(70);
    @(negedge clk) assert_reset("falling edge");
    run_clocks(2);
    #30 rst_n = 1'b1;

    // a pulse shorter than a clock
    run_clocks(100);
    #60 assert_reset("short pulse");
    #40 rst_n = 1'b1;

    // again while the synchroniser is still releasing
    run_clocks(1);
    #20 assert_reset("during release");
    run_clocks(2);
    #50 rst_n = 1'b1;

    // two periods of the table after the last release
    run_clocks(128);

    $display("reset_samples = %0d", samples);
    $display("resets = %0d", resets);
    $display("reset_unknowns = %0d", unknowns);
    $display("table_checks = %0d", checks + tap_checks);
    $display("table_mismatches = %0d", mismatches + tap_mismatches);
    $finish(0);
  end

endmodule
