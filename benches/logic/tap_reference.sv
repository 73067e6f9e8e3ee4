`timescale 1ns/1ps

module tap_reference #(
  parameter realtime HALF = 156.25,
  parameter int SETTLE_EDGES = 8,
  parameter int REPORTED = 20
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] gain,
  input  logic [6:0] tap,
  output int         checks,
  output int         mismatches
);

  // gain of each tap line, and the gain of each code; code 7 is spare and gives 100
  int tap_gain [7] = '{10, 20, 50, 100, 200, 500, 1000};
  int code_gain [8] = '{10, 20, 50, 100, 200, 500, 1000, 100};

  initial begin
    checks = 0;
    mismatches = 0;
  end

  task automatic record(bit ok, string what);
    checks++;
    if (!ok) begin
      mismatches++;
      if (mismatches <= REPORTED) $display("tap mismatch at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [6:0] line_of(int wanted);
    logic [6:0] lines = '0;
    for (int i = 0; i < 7; i++) lines[i] = tap_gain[i] == wanted;
    return lines;
  endfunction

  // edges since the code or rst_n last moved
  int  steady_edges = 0;
  bit  in_reset = 1;

  always @(gain) steady_edges = 0;

  always @(negedge rst_n) begin
    in_reset = 1;
    steady_edges = 0;
    #1 record(tap === line_of(100), $sformatf("tap is %b in reset, expected the gain-100 line", tap));
  end

  always @(posedge rst_n) begin
    in_reset = 0;
    steady_edges = 0;
  end

  always @(posedge clk) if (!in_reset && !$isunknown(gain)) steady_edges++;

  // break before make: no line rises within half a clock of one falling. Reset entry
  // moves to the gain-100 line at once, which is harmless because both stages then
  // zero with their g_fb gates on ref.
  realtime last_fall = -1.0e9;
  logic [6:0] previous = '0;

  always @(tap) begin
    #0.001;
    record(!$isunknown(tap), $sformatf("tap is %b", tap));
    record($countones(tap) <= 1, $sformatf("tap %b has more than one line high", tap));
    if ((previous & ~tap) != 0) last_fall = $realtime;
    if ((tap & ~previous) != 0 && rst_n !== 1'b0)
      record($realtime - last_fall >= 0.9 * HALF,
             $sformatf("tap %b rises %0.3f ns after a line fell", tap, $realtime - last_fall));
    previous = tap;
  end

  // the selected line once the code has stood still
  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    if (in_reset && rst_n === 1'b0)
      record(tap === line_of(100), $sformatf("tap is %b in reset", tap));
    else if (steady_edges >= SETTLE_EDGES)
      record(tap === line_of(code_gain[gain]),
             $sformatf("tap is %b for code %0d, expected the gain-%0d line", tap, gain, code_gain[gain]));
  end

endmodule
