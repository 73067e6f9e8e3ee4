`timescale 1ns/1ps

module timing_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  gain,
  output logic [13:0] ph,
  output logic [6:0]  tap
);

  // line order within one stage
  localparam int IN = 0;
  localparam int ZR = 1;
  localparam int CI = 2;
  localparam int DM = 3;
  localparam int OP = 4;
  localparam int ON = 5;
  localparam int NL = 6;

  localparam logic [6:0]  ZEROING = 7'b1000010;
  localparam logic [13:0] CHOP    = (14'd1 << CI) | (14'd1 << (7 + CI));

  // reset synchroniser
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // phase counter
  logic [5:0] count;
  logic [5:0] count_next;
  logic       joined_b;

  assign count_next = count + 6'd1;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count    <= 6'd60;
      joined_b <= 1'b0;
    end else begin
      count <= count_next;
      if (count_next == 6'd0) joined_b <= 1'b1;
    end

  // lines active during one count
  function automatic logic [6:0] active(input logic [5:0] n, input logic ci);
    logic steer;
    active = '0;
    active[IN] = (n >= 6'd62) || (n < 6'd32);
    active[ZR] = (n >= 6'd32) && (n < 6'd62);
    active[DM] = (n >= 6'd61) || ((n >= 6'd32) && (n < 6'd34));
    active[NL] = (n >= 6'd34) && (n < 6'd61);
    steer      = n < 6'd32;
    active[OP] = steer && !ci;
    active[ON] = steer && ci;
    active[CI] = ci;
  endfunction

  // stage b runs the table of stage a shifted by half a period
  logic [13:0] early, late;
  logic [6:0]  next_a, next_b;
  logic        ci_a_next, ci_b_next;

  assign ci_a_next = early[CI] ^ (count_next == 6'd48);
  assign ci_b_next = early[7 + CI] ^ (count_next == 6'd16);

  always_comb begin
    next_a = active(count_next, ci_a_next);
    if (joined_b || count_next == 6'd0)
      next_b = active(count_next + 6'd32, ci_b_next);
    else
      next_b = ZEROING;
  end

  // Lines fall on the rising edge and rise on the following falling edge, so every
  // handover breaks before it makes by half a clock. ci changes only while its stage
  // zeroes, so it bypasses the delay.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) early <= {ZEROING, ZEROING};
    else        early <= {next_b, next_a};

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) late <= {ZEROING, ZEROING};
    else        late <= early;

  assign ph = early & (late | CHOP);

  // gain taps, one line a gain: 10 20 50 100 200 500 1000
  localparam logic [2:0] CODE_100 = 3'd3;
  localparam logic [6:0] TAP_100  = 7'b0001000;

  function automatic logic [6:0] decode(input logic [2:0] code);
    case (code)
      3'd0:    decode = 7'b0000001;
      3'd1:    decode = 7'b0000010;
      3'd2:    decode = 7'b0000100;
      3'd4:    decode = 7'b0010000;
      3'd5:    decode = 7'b0100000;
      3'd6:    decode = 7'b1000000;
      default: decode = TAP_100;
    endcase
  endfunction

  // The pins are asynchronous, so a code is taken only when two samples after the
  // synchroniser agree; a code caught half-changed never reaches the taps.
  logic [2:0] gain_meta, gain_sync, gain_taken;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      gain_meta  <= CODE_100;
      gain_sync  <= CODE_100;
      gain_taken <= CODE_100;
    end else begin
      gain_meta <= gain;
      gain_sync <= gain_meta;
      if (gain_sync == gain_meta) gain_taken <= gain_sync;
    end

  // the old tap falls on a rising edge and the new one rises half a clock later
  logic [6:0] tap_early, tap_late;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) tap_early <= TAP_100;
    else        tap_early <= decode(gain_taken);

  always_ff @(negedge clk or negedge run_n)
    if (!run_n) tap_late <= TAP_100;
    else        tap_late <= tap_early;

  assign tap = tap_early & tap_late;

endmodule
