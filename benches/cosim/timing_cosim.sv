`timescale 1ns/1ps

module timing_cosim (
  input  logic        rst_n,
  output logic [13:0] ph
);

  // The 3.2 MHz clock stays inside the digital simulation, so the analog solver
  // only steps at phase edges.
  logic clk = 1'b0;

  always #156.25 clk = ~clk;

  // The bridge may hold rst_n low from time zero without an edge, which would leave
  // the asynchronous reset unseen. A power-on pulse makes that edge.
  logic powered;
  logic reset_n;

  initial begin
    powered = 1'b0;
    #1 powered = 1'b1;
  end

  assign reset_n = rst_n & powered;

  logic [13:0] lines;

  timing_gen generator (.clk(clk), .rst_n(reset_n), .ph(lines));

  // ivlng delivers nothing to the operating point, where every output reads 0. The
  // lines that are high in reset (a_zr a_nl b_zr b_nl) therefore leave inverted, and
  // the deck inverts them back with ~ on their nodes, so the operating point sees the
  // reset state.
  localparam logic [13:0] HIGH_IN_RESET = 14'b10000101000010;

  assign ph = lines ^ HIGH_IN_RESET;

endmodule
