`timescale 1ns/1ps

module phase_reference #(
  parameter realtime HALF = 156.25,
  parameter int RELEASE_EDGES = 3,
  parameter int REPORTED = 20
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [13:0] ph,
  output int          checks,
  output int          mismatches
);

  localparam int IN = 0;
  localparam int ZR = 1;
  localparam int CI = 2;
  localparam int DM = 3;
  localparam int OP = 4;
  localparam int ON = 5;
  localparam int NL = 6;

  string names [14] = '{"a_in", "a_zr", "a_ci", "a_dm", "a_op", "a_on", "a_nl",
                        "b_in", "b_zr", "b_ci", "b_dm", "b_op", "b_on", "b_nl"};

  initial begin
    checks = 0;
    mismatches = 0;
  end

  // table state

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

  task automatic table_reset();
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

  task automatic table_rising_edge();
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
    checks++;
    if (!ok) begin
      mismatches++;
      if (mismatches <= REPORTED) $display("mismatch at %0.3f ns: %s", $realtime, what);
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
    string half;
    if (second_half) half = "second";
    else             half = "first";
    for (int s = 0; s < 2; s++)
      for (int line = 0; line < 7; line++)
        record(ph[7 * s + line] === expected(s, line),
               $sformatf("%s is %b, expected %b (count %0d, %s half)", names[7 * s + line],
                         ph[7 * s + line], expected(s, line), count, half));
    check_invariants();
  endtask

  initial table_reset();

  // a reset entry must reach the reset state at once
  always @(negedge rst_n) begin
    table_reset();
    #1 check_outputs();
  end

  always @(posedge clk) table_rising_edge();
  always @(negedge clk) second_half = 1;

  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    check_outputs();
  end

  always @(ph) begin
    #0.001;
    check_invariants();
  end

endmodule
