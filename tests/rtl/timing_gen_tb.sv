`timescale 1ns/1ps

module timing_gen_tb;

  localparam realtime HALF = 156.25;
  localparam int RELEASE_EDGES = 3;
  localparam int REPORTED = 20;

  localparam int IN = 0;
  localparam int ZR = 1;
  localparam int CI = 2;
  localparam int DM = 3;
  localparam int OP = 4;
  localparam int ON = 5;
  localparam int NL = 6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [13:0] ph;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .ph(ph));

  always #(HALF) clk = ~clk;

  string names [14] = '{"a_in", "a_zr", "a_ci", "a_dm", "a_op", "a_on", "a_nl",
                        "b_in", "b_zr", "b_ci", "b_dm", "b_op", "b_on", "b_nl"};

  int passed = 0;
  int failed = 0;

  // reference model of the phase table

  bit       running;
  int       edges_since_release;
  int       count;
  bit       second_half;
  bit       joined [2];
  bit       chop [2];
  bit [6:0] present [2];
  bit [6:0] previous [2];

  function automatic bit in_window(int n, int first, int last);
    return n >= first && n < last;
  endfunction

  function automatic bit [6:0] zeroing();
    bit [6:0] lines = '0;
    lines[ZR] = 1'b1;
    lines[NL] = 1'b1;
    return lines;
  endfunction

  function automatic bit [6:0] table_lines(int stage, int n, bit crossed);
    bit [6:0] lines = '0;
    bit       steering;
    if (stage == 0) begin
      lines[IN] = in_window(n, 62, 64) || in_window(n, 0, 32);
      lines[ZR] = in_window(n, 32, 62);
      lines[DM] = in_window(n, 61, 64) || in_window(n, 32, 34);
      lines[NL] = in_window(n, 34, 61);
      steering  = in_window(n, 0, 32);
    end else begin
      lines[IN] = in_window(n, 30, 64);
      lines[ZR] = in_window(n, 0, 30);
      lines[DM] = in_window(n, 29, 32) || in_window(n, 0, 2);
      lines[NL] = in_window(n, 2, 29);
      steering  = in_window(n, 32, 64);
    end
    lines[OP] = steering && !crossed;
    lines[ON] = steering && crossed;
    return lines;
  endfunction

  function automatic bit [6:0] stage_lines(int stage);
    return joined[stage] ? table_lines(stage, count, chop[stage]) : zeroing();
  endfunction

  task automatic model_reset();
    running = 0;
    edges_since_release = 0;
    count = -1;
    second_half = 0;
    for (int s = 0; s < 2; s++) begin
      joined[s] = 0;
      chop[s] = 0;
      present[s] = zeroing();
      previous[s] = zeroing();
    end
  endtask

  task automatic model_rising_edge();
    second_half = 0;
    if (!rst_n) return;
    if (!running) begin
      edges_since_release++;
      if (edges_since_release < RELEASE_EDGES) return;
      running = 1;
      count = 61;
      joined[0] = 1;
    end else begin
      count = (count + 1) % 64;
      if (count == 48) chop[0] = !chop[0];
      if (count == 16) chop[1] = !chop[1];
      if (count == 0) joined[1] = 1;
    end
    for (int s = 0; s < 2; s++) begin
      previous[s] = present[s];
      present[s] = stage_lines(s);
    end
  endtask

  function automatic bit expected(int stage, int line);
    if (line == CI) return chop[stage];
    return present[stage][line] && (second_half || previous[stage][line]);
  endfunction

  // checks

  task automatic record(bit ok, string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= REPORTED) $display("mismatch at %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_invariants();
    for (int s = 0; s < 2; s++) begin
      logic [6:0] lines = ph[7 * s +: 7];
      int steering = 0;
      steering += (lines[DM] === 1'b1);
      steering += (lines[OP] === 1'b1);
      steering += (lines[ON] === 1'b1);
      steering += (lines[NL] === 1'b1);
      record(steering <= 1, $sformatf("stage %0d has %0d steering lines high", s, steering));
      record(!(lines[IN] === 1'b1 && lines[ZR] === 1'b1),
             $sformatf("stage %0d has in and zr high", s));
    end
  endtask

  task automatic check_outputs();
    for (int s = 0; s < 2; s++)
      for (int line = 0; line < 7; line++)
        record(ph[7 * s + line] === expected(s, line),
               $sformatf("%s is %b, expected %b (count %0d, %s half)", names[7 * s + line],
                         ph[7 * s + line], expected(s, line), count,
                         second_half ? "second" : "first"));
    check_invariants();
  endtask

  initial model_reset();

  always @(negedge rst_n) model_reset();
  always @(posedge clk) model_rising_edge();
  always @(negedge clk) second_half = 1;

  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    check_outputs();
  end

  always @(ph) begin
    #0.001;
    check_invariants();
  end

  // stimulus

  task automatic run_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // rst_n goes from x to 0 at time zero, so the asynchronous reset sees an edge
  initial begin
    rst_n = 1'b0;
    #1 check_outputs();
    run_clocks(5);

    // release off the clock edges, then three chop periods and more
    #40 rst_n = 1'b1;
    run_clocks(460);

    // reset entry while running must reach the reset state at once
    #90 rst_n = 1'b0;
    #1 check_outputs();
    run_clocks(6);

    #110 rst_n = 1'b1;
    run_clocks(140);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

endmodule
