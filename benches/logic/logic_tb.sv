`timescale 1ns/1ps

module logic_tb;

  localparam realtime HALF = 156.25;
  localparam real REFERENCE = 0.2;
  localparam realtime RESET_TIME = 10_000;
  localparam realtime READ_TIME = 80_000;
  localparam realtime SETTLE_TIME = 40_000;

  // the specification's gain error and offset bound every reading
  localparam real GAIN_ERROR = 0.02;
  localparam real OFFSET = 20.0e-6;

  // A new gain is valid this long after its code changes. The model's gain-change runs
  // settle within 1% in at most 252 us (100 to 1000 at ss_cold), because the main loop is
  // ten times slower at a gain of 1000.
  localparam realtime VALID_TIME = 300_000;

  // gain-100 levels, then every code with an output alternating between 0.2 and 0.8 V
  localparam int LEVELS = 5;
  localparam int CODES = 8;
  real levels [LEVELS] = '{0.0, 1e-3, 5e-3, 10e-3, 2e-3};
  real code_gain [CODES] = '{10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 100.0};

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  gain;
  logic [13:0] ph;
  logic [6:0]  tap;
  real         inp;
  real         inn;
  real         vref;
  real         out;
  real         tolerance;
  int          checks;
  int          mismatches;
  int          tap_checks;
  int          tap_mismatches;
  int          level_failures = 0;
  int          levels_read = 0;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .gain(gain), .ph(ph), .tap(tap));

  yarrow_cfia amplifier (
    .inp(inp), .inn(inn), .vref(vref), .ph(ph), .tap(tap), .out(out), .tolerance(tolerance)
  );

  tap_reference #(.HALF(HALF)) taps (
    .clk(clk), .rst_n(rst_n), .gain(gain), .tap(tap), .checks(tap_checks), .mismatches(tap_mismatches)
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

  // one reading: wait, then average over two chop periods, judged against the
  // nominal gain of the selected code

  task automatic read_level(real nominal, real differential, realtime wait_time, string what);
    real mean;
    real error;
    real bound;

    #(wait_time);
    read_area = 0.0;
    read_windows = 0;
    read_from = $realtime;
    read_to = $realtime + READ_TIME;
    #(READ_TIME);
    // a change of input ends the model's last window of the reading
    inp = inp + 1.0e-9;
    #0.001;
    inp = inp - 1.0e-9;
    #0.001;
    mean = read_area / ((read_to - read_from) * 1.0e-9);
    error = mean - nominal * differential;
    bound = GAIN_ERROR * nominal * (differential < 0 ? -differential : differential) + nominal * OFFSET;
    levels_read++;
    if (read_windows == 0 || !(error <= bound && error >= -bound)) begin
      level_failures++;
      $display("%s: out - ref %0.4f mV over %0d windows, error %0.4f mV beyond %0.4f mV",
               what, mean * 1e3, read_windows, error * 1e3, bound * 1e3);
    end else begin
      $display("%s: out - ref %0.4f mV over %0d windows, error %0.4f mV within %0.4f mV",
               what, mean * 1e3, read_windows, error * 1e3, bound * 1e3);
    end
  endtask

  task automatic apply(real differential);
    inp = differential / 2;
    inn = -differential / 2;
  endtask

  initial begin
    real differential;
    real previous_gain;
    vref = REFERENCE;
    apply(0.0);
    gain = 3'd3;
    read_from = 0;
    read_to = 0;

    // reset from time zero, released off the clock edges
    rst_n = 1'b0;
    #(RESET_TIME + 40) rst_n = 1'b1;

    foreach (levels[index]) begin
      apply(levels[index]);
      read_level(100.0, levels[index], SETTLE_TIME, $sformatf("gain 100, %0.1f mV", levels[index] * 1e3));
    end

    // Every code, changed in mid-window a few microseconds off the phase edges. The
    // model has no output swing, so the input moves before a rise of gain and 2 us after a
    // fall, once the new tap has taken over, to keep the output inside 0 to 0.8 V.
    previous_gain = 100.0;
    for (int code = 0; code < CODES; code++) begin
      differential = (code % 2 == 0 ? 0.8 : 0.2) / code_gain[code];
      #(3_300 + 700 * code);
      if (code_gain[code] >= previous_gain) apply(differential);
      gain = code[2:0];
      if (code_gain[code] < previous_gain) begin
        #2_000;
        apply(differential);
      end
      read_level(code_gain[code], differential, VALID_TIME,
                 $sformatf("code %0d, gain %0.0f, %0.3f mV", code, code_gain[code], differential * 1e3));
      previous_gain = code_gain[code];
    end

    $display("level_checks = %0d", levels_read);
    $display("table_checks = %0d", checks + tap_checks);
    $display("table_mismatches = %0d", mismatches + tap_mismatches);
    $display("failures = %0d", level_failures + mismatches + tap_mismatches);
    $finish(0);
  end

endmodule
