`timescale 1ns/1ps

// One input-referred noise generator: white plus flicker. The flicker is a sum of
// first-order processes with corners an octave apart, each of variance ln(2) K, which
// gives K/f between the lowest and highest corner. draw() returns the exact average
// over a window, drawn jointly with the state at its end, so any window length is exact.
module yarrow_noise;

  localparam int MOST_PROCESSES = 48;
  localparam int CACHED = 16;
  localparam real SCALE = 16777216.0;

  real white;
  real flicker;
  int  processes;
  real sigma;
  real tau [MOST_PROCESSES];
  real level [MOST_PROCESSES];
  real updated_ns;

  // coefficients by (gap, length), since the phase timing repeats
  real cached_gap [CACHED];
  real cached_length [CACHED];
  real white_scale [CACHED];
  real decay [CACHED * MOST_PROCESSES];
  real carry [CACHED * MOST_PROCESSES];
  real end_scale [CACHED * MOST_PROCESSES];
  real mean_share [CACHED * MOST_PROCESSES];
  real mean_scale [CACHED * MOST_PROCESSES];
  int  entries;
  int  next_entry;

  // 1 - exp(-x), exact for small x
  function real lost(input real x);
    if (x < 1.0e-4) return x * (1.0 - x / 2.0 + x * x / 6.0);
    return 1.0 - $exp(-x);
  endfunction

  // x - 2 (1 - exp(-x)) + (1 - exp(-2x)) / 2, which cancels to x^3 / 3 for small x
  function real spread(input real x);
    if (x < 1.0e-2) return x * x * x * (1.0 / 3.0 - x / 4.0 + 7.0 * x * x / 60.0);
    return x - 2.0 * lost(x) + lost(2.0 * x) / 2.0;
  endfunction

  task setup(input real white_density, input real flicker_density,
                       input real lowest_hz, input real highest_hz, input real start_ns,
                       inout integer seed);
    white = white_density;
    flicker = flicker_density;
    processes = 0;
    if (flicker > 0.0) begin
      processes = $rtoi($floor($ln(highest_hz / lowest_hz) / $ln(2.0) + 1.0e-9)) + 1;
      if (processes > MOST_PROCESSES) $fatal(1, "yarrow_noise: %0d flicker processes, at most %0d",
                                             processes, MOST_PROCESSES);
    end
    sigma = $sqrt($ln(2.0) * flicker);
    for (int j = 0; j < processes; j++) begin
      tau[j] = 1.0 / (2.0 * 3.141592653589793 * lowest_hz * (2.0 ** j));
      level[j] = sigma * $dist_normal(seed, 0, 16777216) / SCALE;
    end
    updated_ns = start_ns;
    entries = 0;
    next_entry = 0;
  endtask

  // the cached coefficients hold the white scale, so a new density drops them
  task retune(input real white_density);
    white = white_density;
    entries = 0;
    next_entry = 0;
  endtask

  function int lookup(input real gap_ns, input real length_ns);
    int entry;
    real gap, length, rho_gap, rho, gap_var, end_var, mean_gain, mean_var, covariance;
    real both_end, both_cov, both_mean, first;
    for (int e = 0; e < entries; e++)
      if (cached_gap[e] == gap_ns && cached_length[e] == length_ns) return e;
    entry = next_entry;
    next_entry = (next_entry + 1) % CACHED;
    if (entries < CACHED) entries++;
    cached_gap[entry] = gap_ns;
    cached_length[entry] = length_ns;
    gap = gap_ns * 1.0e-9;
    length = length_ns * 1.0e-9;
    white_scale[entry] = $sqrt(white / (2.0 * length));
    for (int j = 0; j < processes; j++) begin
      // state after the gap, then state at the end and mean over the window
      rho_gap = $exp(-gap / tau[j]);
      rho = $exp(-length / tau[j]);
      gap_var = sigma * sigma * lost(2.0 * gap / tau[j]);
      end_var = sigma * sigma * lost(2.0 * length / tau[j]);
      mean_gain = lost(length / tau[j]) * tau[j] / length;
      mean_var = 2.0 * sigma * sigma * spread(length / tau[j]) * (tau[j] / length) ** 2;
      covariance = sigma * sigma * lost(length / tau[j]) ** 2 * tau[j] / length;
      both_end = rho * rho * gap_var + end_var;
      both_cov = rho * mean_gain * gap_var + covariance;
      both_mean = mean_gain * mean_gain * gap_var + mean_var;
      first = $sqrt(both_end);
      decay[entry * MOST_PROCESSES + j] = rho * rho_gap;
      carry[entry * MOST_PROCESSES + j] = mean_gain * rho_gap;
      end_scale[entry * MOST_PROCESSES + j] = first;
      mean_share[entry * MOST_PROCESSES + j] = first > 0.0 ? both_cov / first : 0.0;
      mean_scale[entry * MOST_PROCESSES + j] =
        $sqrt(both_mean - (first > 0.0 ? both_cov * both_cov / both_end : 0.0) > 0.0 ?
              both_mean - (first > 0.0 ? both_cov * both_cov / both_end : 0.0) : 0.0);
    end
    return entry;
  endfunction

  // mean over [start_ns, end_ns); a window of zero length draws nothing
  task draw(input real start_ns, input real end_ns, inout integer seed,
                      output real mean);
    int entry, base;
    real first, second, previous;
    mean = 0.0;
    if (end_ns <= start_ns) return;
    if (start_ns < updated_ns) $fatal(1, "yarrow_noise: window starts before the last one ended");
    entry = lookup(start_ns - updated_ns, end_ns - start_ns);
    base = entry * MOST_PROCESSES;
    if (white > 0.0) mean = white_scale[entry] * $dist_normal(seed, 0, 16777216) / SCALE;
    for (int j = 0; j < processes; j++) begin
      first = $dist_normal(seed, 0, 16777216) / SCALE;
      second = $dist_normal(seed, 0, 16777216) / SCALE;
      previous = level[j];
      level[j] = decay[base + j] * previous + end_scale[base + j] * first;
      mean += carry[base + j] * previous + mean_share[base + j] * first + mean_scale[base + j] * second;
    end
    updated_ns = end_ns;
  endtask

endmodule


module yarrow_cfia (
  input  real         inp,
  input  real         inn,
  input  real         vref,
  input  logic [13:0] ph,
  input  logic [6:0]  tap,
  output real         out,
  output real         tolerance
);

  localparam int IN = 0;
  localparam int ZR = 1;
  localparam int CI = 2;
  localparam int DM = 3;
  localparam int OP = 4;
  localparam int ON = 5;
  localparam int NL = 6;

  // tap lines in order of gain, and the tap that reset selects
  localparam int GAINS = 7;
  localparam int RESET_TAP = 3;

  // flicker generator span and the coverage of the noise allowance in tolerance
  localparam real LOWEST_CORNER_HZ = 1.0e-3;
  localparam real HIGHEST_CORNER_HZ = 1.0e6;
  localparam real COVERAGE = 5.0;

  // secant ends of the transconductances, and the Newton steps of each balance
  localparam real SECANT_LOW = 1.0e-3;
  localparam real SECANT_HIGH = 9.0e-3;
  localparam int NEWTON_STEPS = 3;

  // parameters
  localparam int COUNT = 39;
  string names [COUNT] = '{"gm_in", "gm_fb", "gm_az", "r_out", "vos_stage_a", "vos_stage_b",
                           "beta_10", "beta_20", "beta_50", "beta_100", "beta_200", "beta_500",
                           "beta_1000", "c_m2", "z_mid", "vos_mid", "c_az", "z_int", "tau_int",
                           "vos_int_a", "vos_int_b", "az_limit", "q_handover", "en_stage_white",
                           "en_stage_flicker", "en_rest_white", "en_rest_flicker", "en_div_10",
                           "en_div_20", "en_div_50", "en_div_100", "en_div_200", "en_div_500",
                           "en_div_1000", "quadratic_in", "cubic_in", "quadratic_fb", "cubic_fb",
                           "sample"};
  real values [COUNT];
  bit  seen [COUNT];

  real gm_in, gm_fb, gm_az, r_out, c_m2, z_mid, vos_mid, c_az, z_int, tau_int, az_limit;
  real q_handover, en_stage_white, en_stage_flicker, en_rest_white, en_rest_flicker;
  real quadratic_in, cubic_in, quadratic_fb, cubic_fb, sample;
  real vos_stage [2];
  real vos_int [2];
  real beta_of [GAINS];
  real en_div [GAINS];

  // run options
  integer seed = 1;
  integer noisy = 1;
  integer az_start = 0;
  real    displace_uv = 0.0;
  real    lowest_hz = LOWEST_CORNER_HZ;
  real    highest_hz = HIGHEST_CORNER_HZ;

  yarrow_noise noise_a ();
  yarrow_noise noise_b ();
  yarrow_noise noise_rest ();

  // derived
  real loop_gain;
  real gain;
  real settled_az [2];
  real settled_residual [2];
  bit  settled_clipped [2];
  real chop_half_ns;
  real scale_in;
  real scale_fb;

  // feedback: the selected tap, or the fb voltage held while no tap line is high
  int         selected;
  real        beta;
  bit         feedback_open;
  real        feedback_held;
  logic [6:0] taps;

  // state
  bit         ready = 1'b0;
  logic [6:0] lines [2];
  real        v;
  real        v_az [2];
  real        held_in [2];
  real        held_fb [2];
  real        held_sign [2];
  real        floating [2];
  real        stage_start_ns [2];
  real        output_start_ns;
  real        vin;
  real        ci_toggle_ns;

  // last output window, read by the bench: out - vref = v0 e^-x + drive t phi1(x), x = rate t
  real        window_start_ns;
  real        window_end_ns;
  real        window_v0;
  real        window_rate;
  real        window_drive;
  real        window_rest;
  event       stepped;

  // end of each nulling phase, read by the bench
  real        residual [2];
  int         nulled_stage;
  event       nulled;

  function real nominal(input int index);
    case (index)
      0: return 10.0;
      1: return 20.0;
      2: return 50.0;
      3: return 100.0;
      4: return 200.0;
      5: return 500.0;
      default: return 1000.0;
    endcase
  endfunction

  // pair currents in the stage's own frame for the gate voltage x after the chopper with sign
  // s, each scaled so that its straight secant between the ends that the closed loop gives it
  // at 1 and 9 mV is its gm. g_fb's even part comes from its common mode, which rides on fb
  // before the chopper, so it follows s x and stays in the chop average.
  function real pair_in(input real x);
    return gm_in * x * (1.0 + quadratic_in * x - cubic_in * x * x) / scale_in;
  endfunction

  function real pair_fb(input real x, input real s);
    return gm_fb * x * (1.0 + quadratic_fb * s * x - cubic_fb * x * x) / scale_fb;
  endfunction

  // d pair_fb / d (s x)
  function real slope_fb(input real x, input real s);
    return gm_fb * (s + 2.0 * quadratic_fb * x - 3.0 * s * cubic_fb * x * x) / scale_fb;
  endfunction

  function real secant(input real quadratic, input real cubic, input real low, input real high);
    return 1.0 + quadratic * (low + high) - cubic * (low * low + low * high + high * high);
  endfunction

  // fb - vref on the g_fb gates
  function real feedback(input real output_v);
    return feedback_open ? feedback_held : beta * output_v;
  endfunction

  // output of one stage amplifying alone with sign s and no error, where the pairs balance
  // against the leak of z_mid
  function real balance(input real input_v, input real s);
    real point, current, slope;
    point = gm_in / (gm_fb * beta) * input_v;
    for (int n = 0; n < NEWTON_STEPS + 1; n++) begin
      current = s * (pair_in(s * input_v) - pair_fb(s * beta * point, s)) - point / z_mid;
      slope = -s * beta * slope_fb(s * beta * point, s) - 1.0 / z_mid;
      point -= current / slope;
    end
    return point;
  endfunction

  function real phi1(input real x);
    if (x > -1.0e-4 && x < 1.0e-4) return 1.0 - x / 2.0 + x * x / 6.0;
    return (1.0 - $exp(-x)) / x;
  endfunction

  function real phi2(input real x);
    if (x > -1.0e-3 && x < 1.0e-3) return 0.5 - x / 6.0 + x * x / 24.0;
    return (x - 1.0 + $exp(-x)) / (x * x);
  endfunction

  // out - vref integrated over [from_ns, to_ns) inside the last output window, in V s
  function real area(input real from_ns, input real to_ns);
    real t0, t1, x0, x1;
    t0 = (from_ns - window_start_ns) * 1.0e-9;
    t1 = (to_ns - window_start_ns) * 1.0e-9;
    x0 = window_rate * t0;
    x1 = window_rate * t1;
    return window_v0 * (t1 * phi1(x1) - t0 * phi1(x0))
         + window_drive * (t1 * t1 * phi2(x1) - t0 * t0 * phi2(x0));
  endfunction

  function bit high(input logic value);
    return value === 1'b1;
  endfunction

  function logic [6:0] stage_lines(input logic [13:0] all, input int stage);
    logic [6:0] known;
    for (int i = 0; i < 7; i++) known[i] = high(all[7 * stage + i]);
    return known;
  endfunction

  function logic [6:0] tap_lines(input logic [6:0] all);
    logic [6:0] known;
    for (int i = 0; i < GAINS; i++) known[i] = high(all[i]);
    return known;
  endfunction

  function real clip(input real x);
    if (x > az_limit) return az_limit;
    if (x < -az_limit) return -az_limit;
    return x;
  endfunction

  // attributes of every pattern of a stage's lines, tabulated once so that a step only
  // looks them up
  real steer_of [128];
  real share_of [128];
  real sign_of [128];
  bit  amp_of [128];
  bit  sink_of [128];
  bit  open_of [128];
  int  effective_of [128];

  task tabulate();
    logic [6:0] l;
    int paths;
    for (int p = 0; p < 128; p++) begin
      l = p;
      paths = int'(l[DM]) + int'(l[OP]) + int'(l[ON]) + int'(l[NL]);
      // a current with several paths closed divides equally between them
      share_of[p] = paths == 0 ? 0.0 : 1.0 / paths;
      steer_of[p] = share_of[p] * ((l[OP] ? 1.0 : 0.0) - (l[ON] ? 1.0 : 0.0));
      sign_of[p] = l[CI] ? -1.0 : 1.0;
      amp_of[p] = l[IN] && !l[ZR];
      sink_of[p] = paths > 0 && !l[DM];
      open_of[p] = paths == 0;
      // ci matters only while the stage amplifies
      effective_of[p] = amp_of[p] ? p : p & ~(1 << CI);
    end
  endtask

  // stage output current in its own frame: gates amplifying, zeroing, or floating on
  // their last value, then the error after the input chopper and g_AZ
  function real stage_current(input int k, input real input_v, input real error,
                              input real output_v);
    real gates;
    if (lines[k][ZR])     gates = 0.0;
    else if (lines[k][IN]) gates = pair_in(sign_of[lines[k]] * input_v)
                                 - pair_fb(sign_of[lines[k]] * feedback(output_v), sign_of[lines[k]]);
    else                  gates = pair_in(held_in[k]) - pair_fb(held_fb[k], held_sign[k]);
    return gates + gm_in * error + gm_az * v_az[k];
  endfunction

  function real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  function real value_of(input string name);
    for (int p = 0; p < COUNT; p++)
      if (names[p] == name) return values[p];
    $fatal(1, "yarrow_cfia: no parameter %s", name);
  endfunction

  task read_parameters();
    string path, line, name, extra;
    real value;
    integer fd, count, number;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "yarrow_cfia: +params=PATH is missing");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "yarrow_cfia: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line.substr(i, i) == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "yarrow_cfia: %s line %0d cannot be read", path, number);
      if (!finite(value)) $fatal(1, "yarrow_cfia: %s line %0d, %s is not finite", path, number, name);
      for (int p = 0; p < COUNT; p++)
        if (name == names[p]) begin
          if (seen[p]) $fatal(1, "yarrow_cfia: %s line %0d, %s given twice", path, number, name);
          values[p] = value;
          seen[p] = 1'b1;
        end
    end
    $fclose(fd);
    for (int p = 0; p < COUNT; p++)
      if (!seen[p]) $fatal(1, "yarrow_cfia: %s has no %s", path, names[p]);

    gm_in = value_of("gm_in");
    gm_fb = value_of("gm_fb");
    gm_az = value_of("gm_az");
    r_out = value_of("r_out");
    vos_stage[0] = value_of("vos_stage_a");
    vos_stage[1] = value_of("vos_stage_b");
    beta_of[0] = value_of("beta_10");
    beta_of[1] = value_of("beta_20");
    beta_of[2] = value_of("beta_50");
    beta_of[3] = value_of("beta_100");
    beta_of[4] = value_of("beta_200");
    beta_of[5] = value_of("beta_500");
    beta_of[6] = value_of("beta_1000");
    c_m2 = value_of("c_m2");
    z_mid = value_of("z_mid");
    vos_mid = value_of("vos_mid");
    c_az = value_of("c_az");
    z_int = value_of("z_int");
    tau_int = value_of("tau_int");
    vos_int[0] = value_of("vos_int_a");
    vos_int[1] = value_of("vos_int_b");
    az_limit = value_of("az_limit");
    q_handover = value_of("q_handover");
    en_stage_white = value_of("en_stage_white");
    en_stage_flicker = value_of("en_stage_flicker");
    en_rest_white = value_of("en_rest_white");
    en_rest_flicker = value_of("en_rest_flicker");
    en_div[0] = value_of("en_div_10");
    en_div[1] = value_of("en_div_20");
    en_div[2] = value_of("en_div_50");
    en_div[3] = value_of("en_div_100");
    en_div[4] = value_of("en_div_200");
    en_div[5] = value_of("en_div_500");
    en_div[6] = value_of("en_div_1000");
    quadratic_in = value_of("quadratic_in");
    cubic_in = value_of("cubic_in");
    quadratic_fb = value_of("quadratic_fb");
    cubic_fb = value_of("cubic_fb");
    sample = value_of("sample");

    if (gm_in <= 0.0 || gm_fb <= 0.0 || gm_az <= 0.0 || r_out <= 0.0 || c_m2 <= 0.0 ||
        z_mid <= 0.0 || c_az <= 0.0 || z_int <= 0.0 || az_limit <= 0.0)
      $fatal(1, "yarrow_cfia: %s has a transconductance, resistance, capacitance or limit not above zero", path);
    for (int i = 0; i < GAINS; i++) begin
      if (!(beta_of[i] > 0.0 && beta_of[i] < 1.0))
        $fatal(1, "yarrow_cfia: %s has a tap ratio outside (0, 1) at gain %0g", path, nominal(i));
      if (en_div[i] < 0.0) $fatal(1, "yarrow_cfia: %s has a negative divider noise", path);
    end
    if (tau_int * gm_az >= c_az)
      $fatal(1, "yarrow_cfia: %s has tau_int %g s, not below c_az / gm_az", path, tau_int);
    if (en_stage_white < 0.0 || en_stage_flicker < 0.0 || en_rest_white < 0.0 || en_rest_flicker < 0.0)
      $fatal(1, "yarrow_cfia: %s has a negative noise density", path);
  endtask

  // closed-loop gain reduced by the loop gain T = gm_fb beta z_mid
  task update_gain();
    loop_gain = gm_fb * beta * z_mid;
    gain = gm_in / (gm_fb * beta) * loop_gain / (1.0 + loop_gain);
  endtask

  function real rest_white();
    return en_rest_white ** 2 + en_div[selected] ** 2;
  endfunction

  // bound on |chop-averaged out - vref - G vin| once settled, G the selected nominal gain
  task update_tolerance();
    real variance, left;
    left = magnitude(settled_residual[0]) > magnitude(settled_residual[1]) ?
           magnitude(settled_residual[0]) : magnitude(settled_residual[1]);
    tolerance = magnitude((balance(vin, 1.0) + balance(vin, -1.0)) / 2.0 - nominal(selected) * vin)
              + gain * (magnitude(vos_mid) / (gm_in * r_out) + left);
    if (noisy) begin
      // white and flicker over one chop period; the stage flicker is taken at the chop
      // frequency, the unchopped flicker at its whole variance down to the lowest corner
      if (chop_half_ns <= 0.0) begin
        tolerance = 1.0e30;
        return;
      end
      variance = (en_stage_white ** 2 + rest_white()) / (4.0 * chop_half_ns * 1.0e-9)
               + en_stage_flicker ** 2 / 2.0
               + en_rest_flicker ** 2 * $ln(2.0) * noise_rest.processes;
      tolerance += COVERAGE * gain * $sqrt(variance);
    end
  endtask

  // advance every window that ends now and apply the new lines; a bench ends them all
  // with every set, at the end of a run
  task step(input bit every);
    logic [13:0] known;
    logic [6:0] next [2];
    logic [6:0] next_taps;
    bit   input_moved, taps_moved, output_ends, retune;
    bit   changed [2];
    bit   stage_ends [2];
    int   raised;
    real  now_ns, length, error [2], rest, drive, rate, x, previous_v;
    real  integrator_rate, integrator_drive, point, current, slope, lead;
    if (!ready) return;
    retune = 1'b0;
    now_ns = $realtime;
    known = ph;
    if ($isunknown(known))
      for (int i = 0; i < 14; i++) known[i] = known[i] === 1'b1;
    next[0] = known[6:0];
    next[1] = known[13:7];
    next_taps = tap_lines(tap);
    raised = $countones(next_taps);
    if (raised > 1) $fatal(1, "yarrow_cfia: tap lines %b high together at %0t", next_taps, $realtime);
    taps_moved = next_taps != taps;
    input_moved = (inp - inn) != vin;
    changed[0] = effective_of[next[0]] != effective_of[lines[0]];
    changed[1] = effective_of[next[1]] != effective_of[lines[1]];

    // windows that end: a stage at a change of its own lines, the output at a change of
    // a stage that steers into it before or after
    output_ends = input_moved || taps_moved || every ||
                  (changed[0] && (steer_of[lines[0]] != 0.0 || steer_of[next[0]] != 0.0)) ||
                  (changed[1] && (steer_of[lines[1]] != 0.0 || steer_of[next[1]] != 0.0));
    stage_ends[0] = changed[0] || input_moved || taps_moved || every ||
                    (output_ends && steer_of[lines[0]] != 0.0);
    stage_ends[1] = changed[1] || input_moved || taps_moved || every ||
                    (output_ends && steer_of[lines[1]] != 0.0);

    // stage noise over the windows where the current goes somewhere
    error[0] = vos_stage[0];
    error[1] = vos_stage[1];
    if (noisy) begin
      if (stage_ends[0] && sink_of[lines[0]]) begin
        noise_a.draw(stage_start_ns[0], now_ns, seed, rest);
        error[0] += rest;
      end
      if (stage_ends[1] && sink_of[lines[1]]) begin
        noise_b.draw(stage_start_ns[1], now_ns, seed, rest);
        error[1] += rest;
      end
    end

    // output: dv/dt = drive - rate v
    previous_v = v;
    if (output_ends) begin
      length = (now_ns - output_start_ns) * 1.0e-9;
      rest = 0.0;
      if (noisy && (steer_of[lines[0]] != 0.0 || steer_of[lines[1]] != 0.0))
        noise_rest.draw(output_start_ns, now_ns, seed, rest);

      // the pairs linearized at the window's balance, so the window stays exponential and
      // ends on the exact balance
      point = v;
      for (int n = 0; n <= NEWTON_STEPS; n++) begin
        current = -point / z_mid;
        slope = -1.0 / z_mid;
        for (int k = 0; k < 2; k++)
          if (steer_of[lines[k]] != 0.0) begin
            // the unchopped generators add to the input and vos_mid sits after the output
            // chopper, while the stage's own error is chopped
            current += steer_of[lines[k]] * stage_current(k, vin + rest, error[k], point)
                     - share_of[lines[k]] * vos_mid / r_out;
            if (amp_of[lines[k]] && !feedback_open)
              slope -= steer_of[lines[k]] * beta * slope_fb(sign_of[lines[k]] * beta * point, sign_of[lines[k]]);
          end
        if (n < NEWTON_STEPS) point -= current / slope;
      end
      rate = -slope / c_m2;
      drive = (current - slope * point) / c_m2;
      x = rate * length;
      window_start_ns = output_start_ns;
      window_end_ns = now_ns;
      window_v0 = v;
      window_rate = rate;
      window_drive = drive;
      window_rest = rest;
      v = v * $exp(-x) + drive * length * phi1(x);
      output_start_ns = now_ns;
    end

    for (int k = 0; k < 2; k++) begin
      if (!stage_ends[k]) continue;
      length = (now_ns - stage_start_ns[k]) * 1.0e-9;

      // nulling integrator: c_az dv_az/dt = -share (i - vos_int / r_out) - v_az / z_int, where
      // the g_AZ gates see v_az + tau_int share i / c_az while nl is closed, because C_AZ passes
      // the current to the output before null_int answers; v_az is what they keep after nl
      if (lines[k][NL]) begin
        lead = 1.0 - share_of[lines[k]] * gm_az * tau_int / c_az;
        integrator_rate = (share_of[lines[k]] * gm_az / lead + 1.0 / z_int) / c_az;
        integrator_drive = -share_of[lines[k]] *
                           (stage_current(k, vin, error[k], previous_v) - gm_az * v_az[k] - vos_int[k] / r_out) / (lead * c_az);
        x = integrator_rate * length;
        // the trajectory is monotonic within a window, so clipping its end is exact
        v_az[k] = clip(v_az[k] * $exp(-x) + integrator_drive * length * phi1(x));
      end

      // a floating output keeps the charge of its current for the next path
      if (open_of[lines[k]])
        floating[k] += stage_current(k, vin, vos_stage[k], previous_v) * length;
      stage_start_ns[k] = now_ns;
    end

    // new lines
    for (int k = 0; k < 2; k++) begin
      if (next[k] == lines[k]) continue;
      if (amp_of[lines[k]] && !next[k][IN] && !next[k][ZR]) begin
        held_in[k] = sign_of[lines[k]] * vin;
        held_fb[k] = sign_of[lines[k]] * feedback(v);
        held_sign[k] = sign_of[lines[k]];
      end
      if (!open_of[next[k]] && floating[k] != 0.0) begin
        v += steer_of[next[k]] * floating[k] / c_m2;
        if (next[k][NL]) v_az[k] = clip(v_az[k] - share_of[next[k]] * floating[k] / c_az);
        floating[k] = 0.0;
      end
      // charge of the handover into the output, with the sign of the new path
      if ((next[k][OP] && !lines[k][OP]) || (next[k][ON] && !lines[k][ON]))
        v += (next[k][OP] ? 1.0 : -1.0) * q_handover / c_m2;
      if (lines[k][NL] && !next[k][NL]) begin
        residual[k] = vos_stage[k] + gm_az * v_az[k] / gm_in;
        nulled_stage = k;
        -> nulled;
      end
      if (k == 0 && next[k][CI] != lines[k][CI]) begin
        if (ci_toggle_ns >= 0.0 && chop_half_ns != now_ns - ci_toggle_ns) begin
          chop_half_ns = now_ns - ci_toggle_ns;
          retune = 1'b1;
        end
        ci_toggle_ns = now_ns;
      end
      lines[k] = next[k];
    end

    // new tap: with none high the fb node floats and the g_fb gates keep their voltage
    if (taps_moved) begin
      if (raised == 0) begin
        if (!feedback_open) feedback_held = beta * v;
        feedback_open = 1'b1;
      end else begin
        for (int i = 0; i < GAINS; i++)
          if (next_taps[i]) selected = i;
        beta = beta_of[selected];
        feedback_open = 1'b0;
        update_gain();
        noise_rest.retune(rest_white());
        retune = 1'b1;
      end
      taps = next_taps;
    end

    vin = inp - inn;
    out = vref + v;
    if (input_moved || retune) update_tolerance();
    if (output_ends) -> stepped;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noisy));
    void'($value$plusargs("az_start=%d", az_start));
    void'($value$plusargs("displace_uv=%f", displace_uv));
    void'($value$plusargs("flicker_low=%f", lowest_hz));
    void'($value$plusargs("flicker_high=%f", highest_hz));
    if (!(lowest_hz > 0.0 && highest_hz >= lowest_hz))
      $fatal(1, "yarrow_cfia: flicker corners %g to %g Hz", lowest_hz, highest_hz);
    read_parameters();
    tabulate();

    // g_fb's secant ends are the straight balances at 1 and 9 mV at the gain of 100, which
    // depend on its own scale, so a few passes settle both
    selected = RESET_TAP;
    beta = beta_of[selected];
    update_gain();
    scale_in = secant(quadratic_in, cubic_in, SECANT_LOW, SECANT_HIGH);
    scale_fb = secant(quadratic_fb, cubic_fb, beta * gain * SECANT_LOW, beta * gain * SECANT_HIGH);
    for (int n = 0; n < NEWTON_STEPS; n++)
      scale_fb = secant(quadratic_fb, cubic_fb, beta * balance(SECANT_LOW, 1.0), beta * balance(SECANT_HIGH, 1.0));
    if (!(scale_in > 0.0 && scale_fb > 0.0))
      $fatal(1, "yarrow_cfia: the pair curvature turns the secant over 1 to 9 mV round");

    // tap lines at time 0; none high starts from fb at vref
    taps = tap_lines(tap);
    if ($countones(taps) > 1) $fatal(1, "yarrow_cfia: tap lines %b high together at time 0", taps);
    for (int i = 0; i < GAINS; i++)
      if (taps[i]) selected = i;
    beta = beta_of[selected];
    update_gain();
    feedback_open = taps == 7'b0;
    feedback_held = 0.0;

    // nulled state: the loop leaves the stage current that z_int and vos_int allow, unless
    // null_int reaches its limit first
    for (int k = 0; k < 2; k++) begin
      settled_az[k] = -(gm_in * vos_stage[k] - vos_int[k] / r_out) /
                      (gm_az + (1.0 - gm_az * tau_int / c_az) / z_int);
      settled_clipped[k] = magnitude(settled_az[k]) > az_limit;
      settled_az[k] = clip(settled_az[k]);
      settled_residual[k] = vos_stage[k] + gm_az * settled_az[k] / gm_in;
    end

    noise_a.setup(en_stage_white ** 2, en_stage_flicker ** 2, lowest_hz, highest_hz, $realtime, seed);
    noise_b.setup(en_stage_white ** 2, en_stage_flicker ** 2, lowest_hz, highest_hz, $realtime, seed);
    noise_rest.setup(rest_white(), en_rest_flicker ** 2, lowest_hz, highest_hz, $realtime, seed);

    v = 0.0;
    for (int k = 0; k < 2; k++) begin
      v_az[k] = az_start ? 0.0 : settled_az[k];
      held_in[k] = 0.0;
      held_fb[k] = 0.0;
      held_sign[k] = 1.0;
      floating[k] = 0.0;
      stage_start_ns[k] = $realtime;
      lines[k] = stage_lines(ph, k);
    end
    // a displacement of stage a referred to the input
    v_az[0] = clip(v_az[0] + displace_uv * 1.0e-6 * gm_in / gm_az);
    for (int k = 0; k < 2; k++) residual[k] = vos_stage[k] + gm_az * v_az[k] / gm_in;
    output_start_ns = $realtime;
    window_start_ns = $realtime;
    window_end_ns = $realtime;
    window_v0 = 0.0;
    window_rate = 0.0;
    window_drive = 0.0;
    window_rest = 0.0;
    ci_toggle_ns = -1.0;
    chop_half_ns = 0.0;
    vin = inp - inn;
    out = vref;
    ready = 1'b1;
    update_tolerance();
  end

  always @(ph or tap or inp or inn or vref) step(1'b0);

endmodule
