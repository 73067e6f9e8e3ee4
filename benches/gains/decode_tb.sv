`timescale 1ns/1ps

module decode_tb;

  localparam real HALF = 156.25;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  gain;
  logic [13:0] ph;
  logic [6:0]  tap;

  timing_gen dut (.clk(clk), .rst_n(rst_n), .gain(gain), .ph(ph), .tap(tap));

  always #(HALF) clk = ~clk;

  task automatic run_clocks(int clocks);
    repeat (clocks) @(posedge clk);
  endtask

  // each code on the pins through reset, read 20 clocks after release
  initial begin
    for (int code = 0; code < 8; code++) begin
      rst_n = 1'b0;
      gain = code[2:0];
      run_clocks(4);
      #40 rst_n = 1'b1;
      run_clocks(20);
      #(HALF / 2) $display("code %0d tap %b", code, tap);
    end
    $display("done");
    $finish(0);
  end

endmodule
