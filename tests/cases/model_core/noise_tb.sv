`timescale 1ns/1ps

module noise_tb;

  yarrow_noise source ();

  integer seed = 7;
  integer file;
  integer count = 1000;
  real    white = 0.0;
  real    flicker = 0.0;
  real    length_ns = 1000.0;
  real    gap_ns = 0.0;
  real    start_ns = 0.0;
  real    mean;
  string  path;

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "noise_tb: +out=PATH is missing");
    void'($value$plusargs("white=%f", white));
    void'($value$plusargs("flicker=%f", flicker));
    void'($value$plusargs("length_ns=%f", length_ns));
    void'($value$plusargs("gap_ns=%f", gap_ns));
    void'($value$plusargs("count=%d", count));
    source.setup(white, flicker, 1.0e-3, 1.0e6, 0.0, seed);
    file = $fopen(path, "w");
    for (int i = 0; i < count; i++) begin
      start_ns += gap_ns;
      source.draw(start_ns, start_ns + length_ns, seed, mean);
      start_ns += length_ns;
      $fdisplay(file, "%.12e", mean);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
