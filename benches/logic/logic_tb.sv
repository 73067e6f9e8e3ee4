`timescale 1ns/1ps

module logic_tb;

  localparam realtime HALF = 156.25;
  localparam real GAIN = 100.0;
  localparam real REFERENCE = 0.2;
  localparam realtime RESET_TIME = 10_000;
  localparam realtime LEVEL_TIME = 120_000;
  localparam realtime SETTLE_TIME = 40_000;
  localparam int LEVELS = 5;

  real levels [LEVELS] = '{0.0, 1e-3, 5e-3, 10e-3, 2e-3};

  logic        clk = 1'b0;
  logic        rst_n;
  logic [13:0] ph;
  real         inp;
  real         inn;
  real         vref;
  real         out;
  real         tolerance;
  int          checks;
  int          mismatches;
  int          level_failures = 0;
  int          levels_read = 0;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .ph(ph));

  yarrow_cfia amplifier (
    .inp(inp), .inn(inn), .vref(vref), .ph(ph), .out(out), .tolerance(tolerance)
  );

  phase_reference #(.HALF(HALF)) reference (
    .clk(clk), .rst_n(rst_n), .ph(ph), .checks(checks), .mismatches(mismatches)
  );

  always #(HALF) clk = ~clk;

  // out - vref integrated over the reading, window by window, through the model's own
  // closed form; out alone holds only the value at the end of each window

  real     read_from;
  real     read_to;
  real     read_area;
  int      read_windows;

  always @(amplifier.stepped) begin
    real from_ns, to_ns;
    from_ns = amplifier.window_start_ns > read_from ? amplifier.window_start_ns : read_from;
    to_ns = amplifier.window_end_ns < read_to ? amplifier.window_end_ns : read_to;
    if (to_ns > from_ns) begin
      read_area += amplifier.area(from_ns, to_ns);
      read_windows++;
    end
  end

  // one input level: settle, then average over two chop periods; the next level's step
  // ends the model's last window of the reading

  task automatic check_level(real differential, real next);
    real mean;
    real error;
    real bound;

    inp = differential / 2;
    inn = -differential / 2;
    #(SETTLE_TIME);
    read_area = 0.0;
    read_windows = 0;
    read_from = $realtime;
    read_to = $realtime + LEVEL_TIME - SETTLE_TIME;
    #(LEVEL_TIME - SETTLE_TIME);
    bound = tolerance;
    inp = next / 2;
    inn = -next / 2;
    #0.001;
    mean = read_area / ((read_to - read_from) * 1.0e-9);
    error = mean - GAIN * differential;
    levels_read++;

    // a tolerance that is not positive and finite fails too
    if (read_windows == 0 || !(bound > 0.0 && bound < 1.0 && error <= bound && error >= -bound)) begin
      level_failures++;
      $display("level %0.1f mV: out - ref %0.4f mV over %0d windows, error %0.4f mV beyond tolerance %0.4f mV",
               differential * 1e3, mean * 1e3, read_windows, error * 1e3, bound * 1e3);
    end else begin
      $display("level %0.1f mV: out - ref %0.4f mV over %0d windows, error %0.4f mV within tolerance %0.4f mV",
               differential * 1e3, mean * 1e3, read_windows, error * 1e3, bound * 1e3);
    end
  endtask

  initial begin
    vref = REFERENCE;
    inp = 0.0;
    inn = 0.0;
    read_from = 0;
    read_to = 0;

    // reset from time zero, released off the clock edges
    rst_n = 1'b0;
    #(RESET_TIME + 40) rst_n = 1'b1;

    foreach (levels[index]) check_level(levels[index], index + 1 < LEVELS ? levels[index + 1] : 0.0);

    $display("level_checks = %0d", levels_read);
    $display("table_checks = %0d", checks);
    $display("table_mismatches = %0d", mismatches);
    $display("failures = %0d", level_failures + mismatches);
    $finish(0);
  end

endmodule
