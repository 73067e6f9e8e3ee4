Real-number model
=================

``model/yarrow_cfia.sv`` is a real-number SystemVerilog model of the amplifier for Icarus
Verilog (``iverilog -g2012``). It is driven by the 14 phase lines of ``timing_gen`` and contains
the two ping-pong stages with their nulling loops, the Miller integrator formed by mid_stage and
out_stage, the feedback divider, and the noise generators of the stages and of every other
block. It does not step with the clock. It wakes on every change of the phase lines or of its
inputs and advances its state over the window that has just ended in closed form, so a second
of operation costs about 40 s of CPU without noise and 100 s with it, most of which is
``timing_gen`` and the noise generators. It serves three purposes: the command bench ``model``
compares its closed-loop gain with the transistors' at each corner, the bench ``logic`` checks
``timing_gen`` around it, and it makes the records below, which are too long for a transistor
simulation.

Every parameter comes from block runs of the cells at one corner, written by
``model/params.py``. No design value is typed into the model. The only other numbers it uses
are physical constants, the timing that the phase lines carry, and the settings of its noise
generators listed under Options.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Meaning
   * - ``inp``, ``inn``
     - input
     - real, V
     - inputs after the 1 kOhm sources
   * - ``vref``
     - input
     - real, V
     - the ref pin (``ref`` is a SystemVerilog keyword)
   * - ``ph[13:0]``
     - input
     - logic
     - the phase lines of ``timing_gen``, a_in to a_nl at bits 0 to 6 and b_in to b_nl at bits 7 to 13
   * - ``out``
     - output
     - real, V
     - output pin, updated at the end of every window in which a stage steers into mid_stage
   * - ``tolerance``
     - output
     - real, V
     - the model's own bound on the chop-averaged error of ``out`` against ``vref + 100 (inp - inn)``
       once settled

A line that is unknown or floating counts as low. The file also holds the module
``yarrow_noise``, one noise generator, which the model instantiates three times.

Windows
-------

Each stage has its own windows, which end when one of its own lines changes. Its ``ci`` line
counts only while the stage amplifies, because in zeroing both inputs of each pair are tied
together. The output has its own windows as well. They end when a line of a stage that steers
into mid_stage changes, before or after the change, so the windows of the amplifying stage and
of the output coincide and the other stage's changes do not cut the output's window. A change
of ``inp - inn`` ends every window. Within a window every equation below is linear with constant
coefficients, and the model applies its exact solution. A zero-length window (two changes at
the same time) advances nothing.

Equations
---------

The stage current, differential into the path that the stage steers into, in the stage's own
frame, is::

    i = f_in(u_in) - f_fb(u_fb) + gm_in e + gm_az v_az

where ``e = vos_stage + n`` is the error of the stage after its input chopper (offset and noise
of the stage), and ``v_az`` is the differential output of its nulling integrator. While the
stage amplifies (``in`` high, ``zr`` low) its gates see ``u_in = s (inp - inn + n_rest)`` and
``u_fb = s beta (out - vref)`` with ``s = +1`` when ``ci`` is low and ``-1`` when it is high. In
zeroing (``zr`` high) both are zero. With neither line high the gates keep the values they had
when ``in`` fell.

Each pair's current is a cubic in its gate differential, bent about its slope at zero by the
curvature that ``model/params.py`` fits to the stage's own sweep::

    f_in(x) = gm_in x (1 + quadratic_in x - cubic_in x^2) / k_in
    f_fb(x) = gm_fb x (1 + quadratic_fb s x - cubic_fb x^2) / k_fb

where ``x`` is the gate voltage after the input chopper. The even part of g_fb comes from its
common mode, which rides on ``fb`` and is not chopped, so it follows ``s x``, the feedback before
the chopper, and stays in the chop average. The even part of g_in, taken with its common mode
held, changes sign with the chopper and averages away. The scale ``k`` of each pair makes its
straight secant between the gate voltages of the closed loop at 1 and 9 mV exactly its ``gm``,
so the secant gain over those inputs stays ``G`` below. For g_in these ends are 1 and 9 mV. For
g_fb they are the straight balances at 1 and 9 mV, which depend on ``k_fb``, so the model settles
both in three passes at time 0. The fitted span is -10 to 10 mV, and the polynomial is used as
it is outside it, without the saturation of a real pair.

The output paths take the stage current with a sign ``sigma``: +1 through ``op``, -1 through
``on``, and nothing through ``dm`` or ``nl``. With several paths closed at once (which the phase
table never does) the current divides equally between them. A stage that amplifies straight
through ``op`` or crossed through ``on`` therefore passes the signal with the same sign, while
its own error ``e`` and its ``v_az`` reach the output with + sign through ``op`` and - sign
through ``on``. With ``v = out - vref``, the Miller integrator is::

    c_m2 dv/dt = sum over the stages of (sigma i - |sigma| vos_mid / r_out) - v / z_mid

The offset of mid_stage sits after the output chopper, so it is not chopped. While one stage
steers, the output settles towards ``G (inp - inn + n_rest)`` plus that stage's error, with::

    G   = gm_in / (gm_fb beta) T / (1 + T),  T = gm_fb beta z_mid
    tau = c_m2 / (gm_fb beta + 1 / z_mid)

for straight pairs. With curvature the model finds the balance of each output window, where
the sum above is zero, in three Newton steps from the output at the window's start, and
linearizes ``f_fb`` there. The window is then exponential as before, with ``gm_fb`` replaced by
the slope of ``f_fb`` at the balance, and ends on the exact balance.

While no stage steers, the output holds, decaying only with ``z_mid c_m2``.

During ``nl`` the nulling integrator of the stage takes the stage current, less the current
that the integrator's own offset drives through the stage's output resistance, and leaks through
its finite DC transimpedance::

    c_az dv_az/dt = -(i - vos_int / r_out) - v_az / z_int

C_AZ sits between null_int's input and output, so it passes the input current straight to the
output before the amplifier answers. The transimpedance has a zero in the right half-plane,
``-(1 - s tau_int) / (s c_az)``, and while ``nl`` is closed the g_AZ gates see
``v_az + tau_int i / c_az``, which falls back to ``v_az`` when ``nl`` opens. Solved for ``i``,
this divides the integrator's whole input current by ``1 - gm_az tau_int / c_az``, so the loop's
time constant in ``nl`` is ``c_az / gm_az - tau_int``. Outside ``nl`` the integrator holds.
Each nulling phase of length ``t_nl`` therefore leaves about the fraction
``exp(-t_nl / (c_az / gm_az - tau_int))`` of the offset that it finds. The loop settles where
the stage is left with the input-referred residual offset::

    v_res = (vos_stage + vos_int gm_az z_int / (gm_in r_out)) / (1 + gm_az z_int)

which the output sees chopped, next to the unchopped ``vos_mid / (gm_in r_out)``.

At the start of every window in which ``op`` or ``on`` has risen, the charge ``q_handover`` is
put on ``c_m2`` with the sign of the new path, and the loop then settles it with ``tau``. A
stage whose output is open (no path closed, the half clock of every break) keeps the charge of
its current, from its offset and its inputs, and delivers it into the next path, into the
integrator for ``nl`` and nowhere for ``dm``. In steady state that current is the nulled
residual, so the charge is small.

Noise
-----

Each stage has a generator for ``en_stage_white`` and ``en_stage_flicker``, whose output is the
``n`` of its error ``e``. It is applied after the input chopper, so the chopping and the
nulling act on it as the phases do. A third generator for ``en_rest_white`` and
``en_rest_flicker`` gives ``n_rest``, which is added to the input and is chopped by neither.
A generator is drawn once for each window in which its noise goes somewhere (an ``op``, ``on``
or ``nl`` window of its stage, an output window for the third), and the model applies the mean
over that window.

The white part of the mean over a window of length ``T`` is drawn with variance ``S / (2 T)``
for a one-sided density ``S``. The flicker part is the sum of first-order processes with
corners an octave apart, by default 30 of them from 1 mHz to 0.54 MHz, each of variance
``K ln 2`` for a density ``K / f``. Their sum follows ``K / f`` within 0.01% well inside that
span. For each process the state at the end of the window and the mean over the window are
drawn together from their exact joint distribution given the state at the end of the
generator's previous window, so windows of any length and any gap between them are exact. The random numbers come from ``$dist_normal`` with
one seed for the whole model. Its generator (x to 69069 x + 1 modulo 2^32) repeats after 2^32
steps, and the model takes about 47 million steps for each second it simulates with noise, so a
single record must stay well below 90 s. The spectrum mode starts its three records a third of
the cycle apart.

Tolerance
---------

``tolerance`` is the sum of the errors that a chop average keeps, each at its largest, and five
standard deviations of the noise in a chop average::

    tolerance = |B(inp - inn) - 100 (inp - inn)| + G (|vos_mid| / (gm_in r_out) + |v_res|)
              + 5 G sqrt((en_stage_white^2 + en_rest_white^2) / (2 T_chop)
                         + en_stage_flicker^2 / 2 + N ln(2) en_rest_flicker^2)

``B`` is the mean of the straight and the crossed balance of a stage without error, so the
first term holds the curvature of the pairs. The stage's flicker is taken at the chop
frequency, and the unchopped flicker at the whole variance of its N flicker processes (30 by
default). ``T_chop`` is read from stage a's ``ci``
line, so with noise the tolerance reads 1e30 V until ``ci`` has toggled twice (36 us after
release). It holds once the output has settled from the last change of the input.

Parameters
----------

The model reads ``+params=PATH`` at time 0: one ``name value`` pair a line in SI units, ``#``
starts a comment. It stops with ``$fatal`` (a non-zero exit of ``vvp``) when the plusarg, the
file or any parameter below is missing, a line cannot be read, a name is given twice, or a value
is not finite, and it ignores names it does not use. ``model/params.py --out DIR`` writes
``DIR/params.txt`` from the decks in ``model/blocks/``, simulated through the header and netlist
that signoff gives at one corner. Both stages use the same cell, so one set serves both.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Block run
   * - gm_in
     - S
     - g_in transconductance in amplification, straight, secant from 1 to 9 mV at 0 V common mode
     - ``stage.spice``: stage a with its closed-loop inputs and feedback into held virtual grounds
   * - gm_fb
     - S
     - g_fb transconductance, secant over the feedback that the closed loop gives at 1 and 9 mV
     - ``stage.spice``
   * - gm_az
     - S
     - g_AZ transconductance at the integrator output held in zeroing
     - ``stage.spice``
   * - r_out
     - Ohm
     - stage differential output resistance at sop, son
     - ``stage.spice``
   * - vos_stage
     - V
     - raw offset of the stage with both g_AZ gates equal
     - ``stage.spice``
   * - beta
     - 1
     - divider ratio
     - ``amplify.spice``: the closed loop with stage a amplifying, at 1 and 9 mV
   * - c_m2
     - F
     - Miller capacitance as the stage's current sees it
     - ``amplify.spice``, AC at 1 kHz into the mid_stage virtual ground
   * - z_mid
     - Ohm
     - DC transimpedance from the mid_stage virtual ground to the output
     - ``amplify.spice``
   * - vos_mid
     - V
     - midp - midn at the operating point
     - ``amplify.spice``
   * - c_az
     - F
     - C_AZ as the stage's current sees it
     - ``amplify.spice``, AC at 1 kHz into stage b's integrator
   * - z_int
     - Ohm
     - null_int DC transimpedance
     - ``amplify.spice``
   * - vos_int
     - V
     - intp - intn at the operating point
     - ``amplify.spice``
   * - q_handover
     - C
     - charge into the mid_stage virtual ground at the handover from dm to op, beyond the steady current
     - ``handover.spice``, a transient of one handover
   * - en_stage_white
     - V/rtHz
     - thermal density of the generators inside the amplifying stage, referred to the input
     - ``amplify.spice``, .noise
   * - en_stage_flicker
     - V/rtHz
     - flicker density at 1 Hz of the same generators
     - ``amplify.spice``, .noise
   * - en_rest_white
     - V/rtHz
     - thermal density of every other generator
     - ``amplify.spice``, .noise
   * - en_rest_flicker
     - V/rtHz
     - flicker density at 1 Hz of every other generator
     - ``amplify.spice``, .noise
   * - quadratic_in, cubic_in
     - 1/V, 1/V^2
     - curvature of g_in: ``q`` and ``c`` of a least-squares fit of its current to
       ``a + b (x + q x^2 - c x^3)`` over -10 to 10 mV in 2 mV steps, the feedback at ref
     - ``stage.spice``
   * - quadratic_fb, cubic_fb
     - 1/V, 1/V^2
     - curvature of g_fb, the same fit over -10 to 10 mV of ``fb - ref`` with ref at its closed-loop
       value, the input at zero
     - ``stage.spice``
   * - tau_int
     - s
     - feed-forward time of null_int, ``c_az`` times the real part of its transimpedance, corrected
       for the leak of ``z_int``
     - ``amplify.spice``, AC at 1 kHz into stage b's integrator

Options
-------

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - ``+params=PATH``
     - required
     - parameter file
   * - ``+seed=N``
     - 1
     - seed of the noise generators
   * - ``+noise=0|1``
     - 1
     - noise generators on
   * - ``+az_start=0|1``
     - 0
     - 1 starts both integrators at zero, so the loops start from the raw offset; 0 starts them settled
   * - ``+displace_uv=X``
     - 0
     - stage a's integrator displaced by X uV referred to the input
   * - ``+flicker_low=HZ``, ``+flicker_high=HZ``
     - 1e-3, 1e6
     - lowest and highest corner of the flicker processes

What it leaves out
------------------

The curvature of the pairs is a cubic over -10 to 10 mV, and every other block is linear. It has
no supply, common mode, output swing or slew limit, no bias or start-up, no CMFB loops, no
charge injection of the input switches or of ``nl`` beyond what ``q_handover`` carries, and no
mismatch between the two stages (one parameter set serves both). The noise is that of .noise in
the amplification phase, referred to the input, so noise that the zeroing stage or the switches
add only while clocked is not in it. The noise over the half-clock breaks is not integrated into
the floating charge. A stage that amplifies and nulls at once (which the phase table never does)
is nulled with the output held at its value at the start of the window.

Testbench and measurements
--------------------------

``model/model_tb.sv`` clocks ``timing_gen`` at 3.2 MHz around the model, holds ``rst_n`` low from
time 0 and releases it 1 ns after the reset time, as the whole-circuit benches do, and writes
the output as means over a fixed sample period from the release. It takes the means from the
exact trajectory of every output window, not from samples of ``out``. It ends with the model's
gain and tolerance and an end line, and a file without them counts as a run that stopped early.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - ``+out=PATH``
     - required
     - rows of time from the release (s), mean ``out`` (V) and mean ``n_rest`` (V) over each sample period
   * - ``+vdiff=V``, ``+vcm=V``, ``+vref=V``
     - 0, 0, 0.2
     - inputs
   * - ``+reset_us=US``
     - 0
     - reset time before the release
   * - ``+run_us=US``, ``+sample_us=US``
     - 120, 1
     - run length from the release and sample period
   * - ``+events=PATH``
     - none
     - at the end of every ``nl``: time, stage, the stage's input-referred offset and its settled value

``model/run.py MODE --params P --out DIR`` builds the bench in ``DIR``, runs it and prints its
figures as ``name = number``. It exits non-zero on any failure of the build, a run or a file.

.. list-table::
   :header-rows: 1

   * - Mode
     - Runs
     - Prints
   * - gain
     - 1 mV and 9 mV without noise, 120 us each, and 9 mV with noise for the tolerance
     - model_gain (difference of the mean ``out - vref`` over [40, 120) us over 8 mV),
       model_tolerance_mv
   * - noise
     - zero input with noise, 1.5 s by default (``--seconds``), 20 us samples
     - noise_1hz_ratio, model_white_nv
   * - converge
     - 200 us without noise, settled, from zero (``+az_start=1``) and displaced by 2 mV
     - converge_ratio (per zeroing phase of stage a), converge_release_uv
   * - spectrum
     - two runs of 20 s at 1 ms samples and one of 1 s at 5 us samples, with noise, two at a time
     - spectrum_1hz_nv, spectrum_white_nv
   * - transfer
     - 0 to 10 mV in 0.5 mV steps without noise, 120 us each
     - transfer_gain, transfer_offset_uv, transfer_inl_ppm

The noise mode refers the output to the input by the model's gain and skips the first
millisecond. A 1.5 s record cannot resolve 1 Hz by fitting white and 1/f noise to the whole
output, because the fit's 1/f term scatters by more than the white level. The estimate therefore
splits the output in two. The unchopped generators reach the output at the input's own gain, so
their part is their parameters' density scaled by the transfer from the recorded ``n_rest`` to
the output, fitted from the cross-density over 20 Hz to 5 kHz. The output less that transfer
times ``n_rest`` is what the chopped and nulled stages leave. Its mean density over 20 Hz to
1 kHz, in Hann windows of 0.1 s with half overlap, is its part of the white level. Its part at
1 Hz is its mean density over 4 to 10 Hz, the lowest band that Hann windows of 0.5 s resolve in
the 1.5 s record (12 periodogram values, so about 29% of scatter in the density), so residual flicker
of the stages shows in the figure. ``model_white_nv`` is the white level, and
``noise_1hz_ratio`` is the square root of the density at 1 Hz over it.
The fitted 1/f corner of the stages' part and a plain fit of the whole output go to standard
error as a check. The spectrum record, which is long enough, reads the density at 1 Hz
directly.

The spectrum mode reads the two 20 s records below 1 Hz as one Hann segment each, so their
lowest usable bin is at 0.1 Hz, and from 1 to 100 Hz in segments of 2 s. The 1 s record gives
100 Hz to 25 kHz in segments of 40 ms. A record is read only up to a tenth of its sample rate.
Each sample is a mean over its period, whose sinc response and aliases cancel for a flat
density, so no correction is applied. The bins are averaged over bands of at least a tenth of a
decade, widened at the low end until a band holds 12 periodogram values, each bin counted once
for every segment it averages. ``spectrum_1hz_nv`` is the mean over 0.5 to 2 Hz and
``spectrum_white_nv`` the mean over 100 Hz to 1 kHz.

``tests/test_model.py`` checks these measurements on signals with known densities, the noise
generator's densities in short runs of its own, and the model's gain and nulling time constant
on the round values of ``tests/cases/model_core/equations.txt``. With curvature put into those
values it checks the transfer's integral nonlinearity against a balance solved by bisection,
that the even curvature of g_fb stays in the chop average, and the time constant with
``tau_int``.

Records
-------

The records below are from the model, not from transistors. They were made by
``model/run.py converge``, ``transfer`` and ``spectrum`` (seed 1) on the parameter file that the
command bench ``model`` writes at tt (``signoff sim signoff/yarrow.toml model --corner tt``,
1.8 V, 27 C, nominal devices), in which ``model/params.py`` simulates the extracted stage and the
schematics of the other cells. The same bench run gave gain_match_pct = 0.0086 (model 99.9387,
transistors 99.9473) and noise_1hz_ratio = 1.003. ``make model-records`` makes the records again:
it runs that bench, then the three modes on its parameter file, and draws the plots with
``doc/plots/plot_model.py``.

.. list-table::
   :header-rows: 1

   * - Parameter at tt
     - Value
   * - gm_in, gm_fb, gm_az
     - 88.78 uS, 88.83 uS, 2.577 uS
   * - beta, z_mid, c_m2
     - 0.0100, 59.6 TOhm, 2.976 pF
   * - c_az, z_int, r_out
     - 15.31 pF, 969 GOhm, 1.036 GOhm
   * - tau_int
     - 0.517 us
   * - vos_stage, vos_mid, vos_int
     - 0.63 nV, -58.1 uV, 0.6 pV
   * - q_handover
     - 0.069 fC
   * - quadratic_in, cubic_in
     - -2.5e-8 /V, 23.772 /V^2
   * - quadratic_fb, cubic_fb
     - 1.32e-3 /V, 23.768 /V^2
   * - en_stage_white, en_stage_flicker at 1 Hz
     - 45.7 nV/rtHz, 3.48 uV/rtHz
   * - en_rest_white, en_rest_flicker at 1 Hz
     - 9.07 nV/rtHz, 0.072 nV/rtHz

The cubic fits leave at most 5.0e-7 of the largest current of either sweep, which is the fifth
order of the pairs (about 645 /V^4 in both).

Convergence of the nulling loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The converge mode runs the model three times without noise: once with both integrators
settled, once with both at zero, and once with stage a's integrator displaced by 2 mV referred
to the input. The offset left is each run's input-referred offset at the end of a nulling
phase less the settled run's at the same phase. Reset is released at 1 ns, so stage a's first
nulling phase is the end of its reset phase.

.. list-table::
   :header-rows: 1

   * - End of stage a's zeroing phase
     - Model, displaced by 2 mV
     - Transistors (``make convergence-run``)
   * - reset, released at t = 0
     - 1732 uV
     - 1838 uV
   * - 1st
     - 366 uV
     - 378 uV
   * - 2nd
     - 77.5 uV
     - 81 uV
   * - 3rd
     - 16.4 uV
     - 17 uV
   * - 4th
     - 3.47 uV
     - 3.7 uV
   * - 5th
     - 0.734 uV
     - 0.76 uV
   * - 6th
     - 0.155 uV
     - 0.16 uV

Each zeroing phase leaves 21.2% in the model (converge_ratio = 0.2116), against about 21% in the
transistors. The nulling phase is 26.5 clocks of closed ``nl`` after a floating half clock whose
charge ``nl`` takes, and the loop's time constant in ``nl`` is ``c_az / gm_az - tau_int``,
5.94 us less 0.52 us, so 5.42 us. The transistors' residuals are read at the last sample while
``a_nl`` is still high, where the g_AZ gates still carry part of the feed-forward ``tau_int i /
c_az`` (up to 8.7% of the residual), while the model reads the value that the integrator keeps.
This is why the transistors' column sits 3 to 6% above the model's at the same rate. At tt the
nominal raw offset is 0.63 nV, so the run from zero has nearly nothing to null, and it decays at
the same rate in both stages.

Without ``tau_int`` the model left 24.2% a phase, with ``c_az / gm_az`` = 5.94 us. Two block
runs at tt, made with scratch decks that are not kept, found the cause. The AC loop gain of
stage a's nulling loop in zeroing, with ``loops.spice`` broken at its g_AZ gates, crosses unity
at 26.96 kHz, so 5.90 us, and the product of its magnitude and frequency is flat within 0.1% up
to 10 kHz, which confirms ``c_az`` and ``gm_az`` at the operating point that ``nl`` sees. Its
phase lags a further 5.8 degrees behind an integrator's at 31.6 kHz, which is 0.51 us. A
transient of stage a with its own null_int through the phase table, the integrator displaced by
+69 and -69 mV with tight tolerances (relative tolerance 1e-5, steps of at most 20 ns), leaves
21.25% a period, and its integrator output drops by a further 8.4% of the displacement within
the half clock after ``nl`` opens. Both are the zero that C_AZ puts into null_int's
transimpedance. The real part of the transimpedance in ``amplify.spice`` gives it at both AC
points (0.5167 us at 1 kHz and at 2 kHz), so ``tau_int`` is taken from there.

.. image:: plots/model_converge.png

Transfer curve
~~~~~~~~~~~~~~

The transfer mode reads ``out - vref`` over [40, 120) us at 21 inputs from 0 to 10 mV at 0 V
common mode. The best straight line has a slope of 99.9387, and the largest deviation from it is
3.06 ppm of the 10 mV full scale (transfer_inl_ppm), at 10 mV, in a bow that is highest near
5 mV. Its intercept, 28 nV referred to the input, is mostly the line's fit to that bow. The
deviation is the same over [120, 200) us, so it is static.

Most of the bow is g_fb's even coefficient of 1.32e-3 /V. Its gain rises with its common mode,
which follows fb. Over 0 to 10 mV the best line leaves a sixth of ``quadratic_fb`` times the
10 mV full scale at the ends, 2.2 ppm. The third-order coefficients of g_in and g_fb differ by
only 0.02%, but the loop drives g_fb with gm_in / gm_fb = 0.99939 of g_in's gate voltage, so
about ``(cubic_in - cubic_fb (gm_in / gm_fb)^2) x^3`` of odd bend is left, which adds about
1 ppm.

Two scratch variants of ``amplify.spice`` check this on transistors at tt. They operate the
closed loop at the same 21 inputs with stage a amplifying and both integrators held, once
straight and once crossed (``ci`` high, the current through ``on``). The crossed loop gives
3.10 ppm, and its deviation at every input lies within 0.05 ppm of the model's. The straight
loop gives 3.18 ppm with the same bow, and its secant over 1 and 9 mV is 0.2 ppm from the
crossed one. An even term that the chopper removed would put 26 ppm between them, so the even
part of g_fb is taken on the feedback before the chopper. The model's figure is not compared
with a run of the whole amplifier, where the offset bench's deck at 21 inputs would take about
28 minutes of CPU and 3.06 ppm is 31 nV at the input.

.. image:: plots/model_transfer.png

Input noise spectrum
~~~~~~~~~~~~~~~~~~~~

The spectrum mode ran two records of 20 s and one of 1 s with noise, about 67 minutes of CPU
in 34 minutes on two cores. The density is flat from 0.2 Hz to 22 kHz within the scatter of
the estimate. It reads 61.5 nV/rtHz between 0.5 and 2 Hz (92 averages, so about 10% in
density at one standard deviation) and 60.6 nV/rtHz between 100 Hz and 1 kHz. The chopping
leaves no 1/f noise of the stage, and the unchopped generators have a flicker density of only
0.072 nV/rtHz at 1 Hz, so the density at 1 Hz is the white level. The noise mode on the same
parameters (1.5 s) gives noise_1hz_ratio = 1.003, 0.797 and 1.166 and model_white_nv = 62.8,
61.7 and 60.5 nV/rtHz with seeds 1, 2 and 3. The ratio scatters by about 15% from seed to
seed, because its density at 1 Hz is the mean of only 12 periodogram values.

The white level is well above the thermal density of 46.6 nV/rtHz that .noise gives for the
amplification phase, which the dashed line shows. Two effects of the clocked stage add to it.
The nulling loop samples the stage's noise during ``nl`` and subtracts the sample while the
stage amplifies. Each zeroing phase leaves only 21% of what it finds, so the sample changes
nearly as fast as the 50 kHz auto-zeroing allows and its density reaches up to 25 kHz, where the
chopping folds it back to DC. Pertijs and Kindt, "A 140 dB-CMRR Current-Feedback
Instrumentation Amplifier Employing Ping-Pong Auto-Zeroing and Chopping", Section IV-B, keep
the nulling bandwidth well below f_AZ / 2 for this reason, while here it is about 12 kHz. The
stage's flicker, whose corner lies near 5.8 kHz at tt, is folded down from 25 kHz and its odd
harmonics as well. Neither effect is in the noise bench, which reads .noise of one phase.
The faster nulling loop with ``tau_int`` raised the white level by about 2% (the noise mode
gave 61.8, 60.6 and 59.4 nV/rtHz without it).

.. image:: plots/model_noise.png

The records above, the spectrum, the transfer curve and the convergence record, were made on
the former nulling loop with 9 units of C_AZ a side, and were not made again for the slow loop.

Clocked noise with the slow nulling loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 28 units of C_AZ a side each zeroing phase leaves 0.61 of an error at tt, so the loop
samples the stage's noise over a bandwidth near 9 kHz instead of 30 kHz. The model bench's
figure ``clocked_nv`` (row ``clocked_noise`` of ``signoff/yarrow.toml``, at most 60 nV/rtHz at
every corner) is the noise mode's ``model_white_nv``. Two noise-mode runs of 1.5 s split it into
its parts at tt, on the parameters of the model bench at tt in the sign-off run of commit 1a3fc06
(whose noise mode gave the same 54.02 nV/rtHz). The first run uses the parameters as they are, the second the same with both
flicker densities set to zero, and the thermal part is the root sum of squares of
``en_stage_white`` and ``en_rest_white`` from .noise of the blocks.

.. list-table::
   :header-rows: 1

   * - Part at tt
     - Density
     - How it is found
   * - thermal
     - 47.1 nV/rtHz
     - ``en_stage_white`` 46.2 and ``en_rest_white`` 9.1 nV/rtHz
   * - noise of the nulling loop
     - 16.1 nV/rtHz
     - the run without flicker (49.8 nV/rtHz) less the thermal part, in power
   * - flicker folded from the chop frequency
     - 20.9 nV/rtHz
     - the run with flicker (54.0 nV/rtHz) less the run without, in power
   * - clocked amplifier
     - 54.0 nV/rtHz
     - the run with flicker

The folded flicker is now the larger of the two clocked parts. Its share follows the stage's
flicker corner, near 5.8 kHz at tt, so a figure near 50 nV/rtHz needs that corner below about
3 kHz.
