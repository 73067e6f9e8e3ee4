`timescale 1ns/1ps

module tap_tb;

  // stage a amplifying straight through op, stage b zeroing with nl closed
  localparam logic [13:0] PHASES = 14'b10000100010001;

  real        inp = 0.0;
  real        inn = 0.0;
  real        vref = 0.2;
  logic [6:0] tap = 7'b0001000;
  real        out;
  real        tolerance;

  yarrow_cfia dut (.inp(inp), .inn(inn), .vref(vref), .ph(PHASES), .tap(tap), .out(out), .tolerance(tolerance));

  task automatic report(input string name);
    dut.step(1'b1);
    $display("%s %.15e", name, out - vref);
  endtask

  initial begin
    inp = 0.5e-3;
    inn = -0.5e-3;
    #100_000;
    report("settled_100");

    tap = 7'b0000000;
    #10_000;
    report("open");
    inp = 1.0e-3;
    inn = -1.0e-3;
    #5_000;
    report("open_moved");

    inp = 0.5e-3;
    inn = -0.5e-3;
    tap = 7'b1000000;
    #400_000;
    report("settled_1000");

    tap = 7'b1000001;
    #1_000;
    report("after_two");
    $finish(0);
  end

endmodule
