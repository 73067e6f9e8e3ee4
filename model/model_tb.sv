`timescale 1ns/1ps

module model_tb;

  localparam realtime HALF = 156.25;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  gain_code = 3'd3;
  logic [13:0] ph;
  logic [6:0]  tap;
  real         inp = 0.0;
  real         inn = 0.0;
  real         vref = 0.2;
  real         out;
  real         tolerance;

  timing_gen generator (.clk(clk), .rst_n(rst_n), .gain(gain_code), .ph(ph), .tap(tap));

  yarrow_cfia dut (.inp(inp), .inn(inn), .vref(vref), .ph(ph), .tap(tap), .out(out), .tolerance(tolerance));

  always #(HALF) clk = ~clk;

  // options
  string  out_path;
  string  events_path;
  real    vdiff = 0.0;
  real    vcm = 0.0;
  real    reset_us = 0.0;
  real    run_us = 120.0;
  real    sample_us = 1.0;
  integer samples;
  integer events = 0;
  integer start_code = 3;
  integer change_code = -1;
  real    change_us = 0.0;

  // averages over whole sample periods from the release
  integer file;
  integer written = 0;
  real    release_ns;
  real    bin_out = 0.0;
  real    bin_rest = 0.0;

  task automatic collect();
    real from_ns, to_ns, edge_ns, upto_ns;
    from_ns = dut.window_start_ns > release_ns ? dut.window_start_ns : release_ns;
    to_ns = dut.window_end_ns;
    while (from_ns < to_ns && written < samples) begin
      edge_ns = release_ns + (written + 1) * sample_us * 1.0e3;
      upto_ns = edge_ns < to_ns ? edge_ns : to_ns;
      bin_out += dut.area(from_ns, upto_ns);
      bin_rest += dut.window_rest * (upto_ns - from_ns) * 1.0e-9;
      from_ns = upto_ns;
      if (upto_ns == edge_ns) begin
        $fdisplay(file, "%.9e %.15e %.15e", written * sample_us * 1.0e-6,
                  vref + bin_out / (sample_us * 1.0e-6), bin_rest / (sample_us * 1.0e-6));
        written++;
        bin_out = 0.0;
        bin_rest = 0.0;
      end
    end
  endtask

  always @(dut.stepped) if (file != 0) collect();

  // a new code on the gain pins while running
  initial begin
    wait (file != 0);
    if (change_code >= 0) begin
      #(change_us * 1.0e3);
      gain_code = change_code;
    end
  end

  always @(dut.nulled)
    if (events != 0)
      $fdisplay(events, "%.9e %0d %.15e %.15e", ($realtime - release_ns) * 1.0e-9,
                dut.nulled_stage, dut.residual[dut.nulled_stage], dut.settled_residual[dut.nulled_stage]);

  initial begin
    file = 0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: +out=PATH is missing");
    void'($value$plusargs("vdiff=%f", vdiff));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("reset_us=%f", reset_us));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("sample_us=%f", sample_us));
    void'($value$plusargs("gain_code=%d", start_code));
    void'($value$plusargs("change_code=%d", change_code));
    void'($value$plusargs("change_us=%f", change_us));
    if (!(sample_us > 0.0 && run_us >= sample_us)) $fatal(1, "model_tb: run %g us, samples of %g us", run_us, sample_us);
    if (start_code < 0 || start_code > 7 || change_code < -1 || change_code > 7)
      $fatal(1, "model_tb: gain codes %0d and %0d, 0 to 7 each", start_code, change_code);
    if (change_code >= 0 && !(change_us >= 0.0 && change_us < run_us))
      $fatal(1, "model_tb: gain change at %g us of a %g us run", change_us, run_us);
    gain_code = start_code;
    samples = $rtoi(run_us / sample_us + 1.0e-9);
    if ($value$plusargs("events=%s", events_path)) begin
      events = $fopen(events_path, "w");
      if (events == 0) $fatal(1, "model_tb: cannot write %s", events_path);
      $fdisplay(events, "# time_s stage residual_v settled_v");
    end

    // rst_n goes from x to 0 at time zero, so the asynchronous reset sees an edge
    rst_n = 1'b0;
    inp = vcm + vdiff / 2.0;
    inn = vcm - vdiff / 2.0;
    #(reset_us * 1.0e3 + 1.0);
    rst_n = 1'b1;
    release_ns = $realtime;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    $fdisplay(file, "# time_s out_v rest_v");

    #(samples * sample_us * 1.0e3);
    dut.step(1'b1);
    #0.001;
    if (written != samples) $fatal(1, "model_tb: %0d of %0d samples written", written, samples);
    $fdisplay(file, "# gain %.15e", dut.gain);
    $fdisplay(file, "# tolerance %.15e", tolerance);
    $fdisplay(file, "# az_limit %.15e", dut.az_limit);
    for (int k = 0; k < 2; k++) begin
      $fdisplay(file, "# v_az_%s %.15e", k ? "b" : "a", dut.v_az[k]);
      $fdisplay(file, "# settled_az_%s %.15e", k ? "b" : "a", dut.settled_az[k]);
    end
    $fdisplay(file, "# end");
    $fclose(file);
    if (events != 0) $fclose(events);
    $finish(0);
  end

endmodule
