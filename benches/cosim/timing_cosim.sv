`timescale 1ns/1ps

module timing_cosim (
  input  logic [3:0]  pins,
  output logic [20:0] lines
);

  // The 3.2 MHz clock stays inside the digital simulation, so the analog solver
  // only steps at phase edges.
  logic clk = 1'b0;

  always #156.25 clk = ~clk;

  logic        rst_n;
  logic [2:0]  gain;
  logic        reset_n;
  logic [13:0] ph;
  logic [6:0]  tap;

  assign {gain, rst_n} = pins;

  timing_gen generator (.clk(clk), .rst_n(reset_n), .gain(gain), .ph(ph), .tap(tap));

  // Both builds start on the gain-100 tap, and a code other than 3 on the pins reaches
  // its tap a few clocks in. Only the gains bench defines START_CODE, to start settled
  // on another tap.
`ifndef START_CODE
  `define START_CODE 3
`endif
`ifdef SETTLED_START
  localparam logic [2:0] START_CODE = `START_CODE;
`else
  localparam logic [2:0] START_CODE = 3'd3;
`endif
  localparam logic [6:0] TAP_AT_START = START_CODE == 3'd7 ? 7'b0001000 : 7'b0000001 << START_CODE;

  // ivlng delivers nothing to the operating point, where every output reads 0. The
  // lines that are high at the start therefore leave inverted, and the deck inverts
  // them back with ~ on their nodes, so the operating point sees the starting state.
`ifdef SETTLED_START
  // The run starts inside count 8, with stage a amplifying straight (a_in a_op) and
  // stage b nulling (b_zr b_nl), as the settled operating point of the deck does. The
  // counter and the tap registers are loaded directly and rst_n is not used, so no
  // reset sequence runs.
  localparam logic [13:0] HIGH_AT_START = 14'b10000100010001;

  assign reset_n = 1'b1;

  initial begin
    generator.sync       = 2'b11;
    generator.count      = 6'd8;
    generator.joined_b   = 1'b1;
    generator.early      = HIGH_AT_START;
    generator.late       = HIGH_AT_START;
    generator.gain_meta  = START_CODE;
    generator.gain_sync  = START_CODE;
    generator.gain_taken = START_CODE;
    generator.tap_early  = TAP_AT_START;
    generator.tap_late   = TAP_AT_START;
  end
`else
  // The lines high in reset are a_zr a_nl b_zr b_nl. The bridge may hold rst_n low from
  // time zero without an edge, which would leave the asynchronous reset unseen, so a
  // power-on pulse makes that edge.
  localparam logic [13:0] HIGH_AT_START = 14'b10000101000010;

  logic powered;

  initial begin
    powered = 1'b0;
    #1 powered = 1'b1;
  end

  assign reset_n = rst_n & powered;
`endif

  assign lines = {tap ^ TAP_AT_START, ph ^ HIGH_AT_START};

endmodule
