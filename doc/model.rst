Real-number model
=================

``model/yarrow_cfia.sv`` is a real-number SystemVerilog model of the amplifier for Icarus
Verilog (``iverilog -g2012``). It is driven by the 14 phase lines and the 7 tap lines of
``timing_gen`` and contains the two ping-pong stages with their nulling loops, the Miller
integrator formed by mid_stage and out_stage, the feedback divider, and the noise generators of
the stages and of every other block. It does not step with the clock. It wakes on every change
of the phase lines, the tap lines or its inputs and advances its state over the window that has
just ended in closed form. A second of operation costs about 80 s of CPU without noise and 110
to 130 s with it on this machine, most of which is ``timing_gen`` and the noise generators. It
serves three purposes: the command bench ``model`` compares its closed-loop gain with the
transistors' at each corner, the bench ``logic`` checks ``timing_gen`` around it, and it makes
the records below, which are too long for a transistor simulation.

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
   * - ``tap[6:0]``
     - input
     - logic
     - the tap lines of ``timing_gen``, g10 to g1000 at bits 0 to 6, at most one high
   * - ``out``
     - output
     - real, V
     - output pin, updated at the end of every window in which a stage steers into mid_stage
   * - ``tolerance``
     - output
     - real, V
     - the model's own bound on the chop-averaged error of ``out`` against ``vref + G (inp - inn)``
       once settled, with G the nominal gain of the selected tap

A phase or tap line that is unknown or floating counts as low. The file also holds the module
``yarrow_noise``, one noise generator, which the model instantiates three times.

Windows
-------

Each stage has its own windows, which end when one of its own lines changes. Its ``ci`` line
counts only while the stage amplifies, because in zeroing both inputs of each pair are tied
together. The output has its own windows as well. They end when a line of a stage that steers
into mid_stage changes, before or after the change, so the windows of the amplifying stage and
of the output coincide and the other stage's changes do not cut the output's window. A change of
``inp - inn`` or of the tap lines ends every window. Within a window every equation below is
linear with constant coefficients, and the model applies its exact solution. A zero-length
window (two changes at the same time) advances nothing.

Equations
---------

The stage current, differential into the path that the stage steers into, in the stage's own
frame, is::

    i = f_in(u_in) - f_fb(u_fb) + gm_in e + gm_az v_az

where ``e = vos_stage_a + n`` in stage a and ``e = vos_stage_b + n`` in stage b is the error of
the stage after its input chopper (raw offset and noise of the stage), and ``v_az`` is the
differential output of its nulling integrator. While the stage amplifies (``in`` high, ``zr``
low) its gates see ``u_in = s (inp - inn + n_rest)`` and ``u_fb = s (fb - vref)`` with ``fb -
vref = beta (out - vref)`` and ``s = +1`` when ``ci`` is low and ``-1`` when it is high. In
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

The tap line that is high selects ``beta = beta_G``, and with it ``G`` and ``tau`` above. While
no tap line is high, which is the half clock of break-before-make at every gain change, the fb
node floats. The g_fb gates then keep the ``fb - vref`` that they had when the last tap line
fell, the feedback term drops out of the output's slope, and the output integrates the stage
current that is left. The next tap line to rise sets ``fb - vref = beta_G (out - vref)`` at once.
More than one tap line high stops the model with ``$fatal``, because the logic must never do
that. Before the first tap line rises the model takes gain 100 with fb at vref. The scales
``k_in`` and ``k_fb`` are set once at gain 100 and kept at every gain.

During ``nl`` the nulling integrator of the stage takes the stage current, less the current
that the integrator's own offset drives through the stage's output resistance, and leaks through
its finite DC transimpedance::

    c_az dv_az/dt = -(i - vos_int_k / r_out) - v_az / z_int

C_AZ sits between null_int's input and output, so it passes the input current straight to the
output before the amplifier answers. The transimpedance has a zero in the right half-plane,
``-(1 - s tau_int) / (s c_az)``, and while ``nl`` is closed the g_AZ gates see
``v_az + tau_int i / c_az``, which falls back to ``v_az`` when ``nl`` opens. Solved for ``i``,
this divides the integrator's whole input current by ``1 - gm_az tau_int / c_az``, so the loop's
time constant in ``nl`` is ``c_az / gm_az - tau_int``. Outside ``nl`` the integrator holds.
Each nulling phase of length ``t_nl`` therefore leaves about the fraction
``exp(-t_nl / (c_az / gm_az - tau_int))`` of the offset that it finds. The loop settles where
the stage is left with the input-referred residual offset::

    v_res,k = (vos_stage_k + vos_int_k gm_az z_int / (gm_in r_out)) / (1 + gm_az z_int)

which the output sees chopped, next to the unchopped ``vos_mid / (gm_in r_out)``. Here ``k`` is
the stage, and ``vos_stage_k`` and ``vos_int_k`` are its own raw offsets.

null_int can drive its output only so far. The model clips ``v_az`` to ``+-az_limit`` at the end
of every window and after every charge that ``nl`` takes in. This is exact, because the solution
within a window is monotonic. A stage whose raw offset needs more than ``az_limit`` is not nulled
and keeps ``vos_stage_k - gm_az az_limit / gm_in`` (for a positive offset) as its residual. The
settled state that ``+az_start=0`` starts from is clipped the same way, and the testbench
reports it.

At the start of every window in which ``op`` or ``on`` has risen, the charge ``q_handover`` is
put on ``c_m2`` with the sign of the new path, and the loop then settles it with ``tau``. A
stage whose output is open (no path closed, the half clock of every break) keeps the charge of
its current, from its offset and its inputs, and delivers it into the next path, into the
integrator for ``nl`` and nowhere for ``dm``. In steady state that current is the nulled
residual, so the charge is small.

Noise
-----

Each stage has a generator for ``en_stage_white`` and ``en_stage_flicker``, whose output is the
``n`` of its error ``e``. It is applied after the input chopper, so the chopping and the nulling
act on it as the phases do. A third generator gives ``n_rest``, which is added to the input and
is chopped by neither. Its white density is ``en_rest_white^2 + en_div_G^2`` at the selected
gain G and changes with the tap lines, and its flicker is ``en_rest_flicker``. A generator is
drawn once for each window in which its noise goes somewhere (an ``op``, ``on`` or ``nl`` window
of its stage, an output window for the third), and the model applies the mean over that window.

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

Noise at 1 Hz
-------------

The ratio mode gives ``noise_1hz_ratio`` from the parameters as the equations above pass the
generators at gain 100. The stages' flicker is chopped to 25 kHz and nulled, so none of it stays
at 1 Hz. The unchopped generators pass at the input's gain, so their flicker adds at 1 Hz in
full::

    noise_1hz_ratio = sqrt((W + en_rest_flicker^2) / W)
    W = en_stage_white^2 + en_rest_white^2 + en_div_100^2

``en_rest_flicker^2`` is the flicker density at 1 Hz. ``W`` is the thermal white level. The
clocked stages only add white noise to it (the noise of the nulling loop and the folded
flicker), so the ratio over the clocked white level is lower, and this figure is an upper bound.
The flicker mode checks it on a long record of the model.

Tolerance
---------

``tolerance`` is the sum of the errors that a chop average keeps, each at its largest, and five
standard deviations of the noise in a chop average::

    tolerance = |B(inp - inn) - G_nom (inp - inn)| + G (|vos_mid| / (gm_in r_out) + max_k |v_res,k|)
              + 5 G sqrt((en_stage_white^2 + en_rest_white^2 + en_div_G^2) / (2 T_chop)
                         + en_stage_flicker^2 / 2 + N ln(2) en_rest_flicker^2)

``G_nom`` is the nominal gain of the selected tap (10 to 1000). ``B`` is the mean of the
straight and the crossed balance of a stage without error, so the first term holds the
curvature of the pairs. The stage's flicker is taken at the chop
frequency, and the unchopped flicker at the whole variance of its N flicker processes (30 by
default). ``T_chop`` is read from stage a's ``ci``
line, so with noise the tolerance reads 1e30 V until ``ci`` has toggled twice (36 us after
release). It holds once the output has settled from the last change of the input or the gain.
It is the model's own bound, and no bench judges the amplifier by it.

Parameters
----------

The model reads ``+params=PATH`` at time 0: one ``name value`` pair a line in SI units, ``#``
starts a comment. It stops with ``$fatal`` (a non-zero exit of ``vvp``) when the plusarg, the
file or any parameter it uses is missing, a line cannot be read, a name is given twice, or a
value is not finite, and it ignores names it does not use.

``model/params.py --out DIR`` writes ``DIR/params.txt`` at the corner that signoff gives
(``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``). Every parameter comes from a deck in
``model/blocks/`` that contains its own block and the bias cell, with the neighbouring blocks
replaced by sources. No deck closes the amplifier's main loop, so the gain that the model
builds from ``gm_in``, ``gm_fb`` and ``beta_G`` is not the loop's gain by construction, and the
command bench ``model`` compares the two. The block levels are taken in this order:

1. ``mid.spice`` gives vvg, the level at which the stages' cmfb holds their outputs, and the
   offset of the Miller stage at ``out`` = ref.
2. ``zeroing.spice`` without mismatch gives the output level of null_int at its balance,
   which is where the g_AZ gates sit once the nominal stage is nulled (both gates equal), and the
   level of the stage's outputs in zeroing.
3. ``stage.spice`` holds ref at 0.2 V, the virtual grounds at vvg with ``vos_mid`` between them,
   the g_AZ gates at that level and the inputs at 1 and 9 mV. It finds the stage's own balance
   for each input, the ``fb`` at which the stage current is zero, by four secant steps on ``fb``
   (a residual current above ``gm_in`` times 1 nV fails the run). The handover transient starts from
   the same point at 1 mV.

No deck solves the closed nulling loop at DC. Its loop gain is near 1e6, and ngspice fell back
to its transient operating point on it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block
     - Deck
     - Measured as
     - Value at tt
   * - gm_in
     - pp_stage
     - ``stage.spice``
     - secant of the stage current from 1 to 9 mV of input, averaged over the two balances
     - 86.681 uS
   * - gm_fb
     - pp_stage
     - ``stage.spice``
     - secant of the stage current between the balances at 1 and 9 mV, averaged over both inputs
     - 86.736 uS
   * - gm_az
     - pp_stage
     - ``stage.spice``
     - secant over the g_AZ gates 1 mV apart either way
     - 2.5815 uS
   * - r_out
     - pp_stage
     - ``stage.spice``
     - differential output resistance, virtual grounds moved 2 mV apart
     - 0.99197 GOhm
   * - quadratic_in, cubic_in
     - pp_stage
     - ``stage.spice``
     - ``q`` and ``c`` of a least-squares fit of the g_in current to ``a + b (x + q x^2 - c x^3)``
       over -10 to 10 mV in 2 mV steps, ``fb`` at ref
     - -6.3e-8 /V, 23.787 /V^2
   * - quadratic_fb, cubic_fb
     - pp_stage
     - ``stage.spice``
     - the same fit of the g_fb current over -10 to 10 mV of ``fb - ref``, input at zero
     - 1.3631e-3 /V, 23.784 /V^2
   * - q_handover
     - pp_stage
     - ``handover.spice``
     - charge into the mid_stage virtual ground at the handover from ``dm`` to ``op``, beyond the
       steady current
     - -9.66e-17 C
   * - en_stage_white
     - pp_stage
     - ``stage.spice``, .noise
     - thermal density at 10 kHz of the stage's own generators in the differential current into
       the held virtual grounds (a CCVS), referred to the input by the deck's transfer from the
       input source
     - 46.29 nV/rtHz
   * - en_stage_flicker
     - pp_stage
     - ``stage.spice``, .noise
     - flicker density at 1 Hz of the same generators
     - 3.441 uV/rtHz
   * - en_rest_white
     - bias, cmfb, mid_stage, out_stage
     - ``stage.spice`` and ``mid.spice``, .noise
     - thermal density at 10 kHz of the bias and cmfb generators of the stage deck, added in power
       to the Miller stage's noise referred to its own input (``midp``) and divided by
       ``gm_in r_out``, because that voltage drives its current through the stage's output
       resistance
     - 3.3 pV/rtHz
   * - en_rest_flicker
     - bias, cmfb, mid_stage, out_stage
     - ``stage.spice`` and ``mid.spice``, .noise
     - flicker density at 1 Hz of the same generators, referred the same way
     - 60.1 pV/rtHz
   * - beta_10 to beta_1000
     - gain_div
     - ``divider.spice``
     - ``(fb - bot) / (top - bot)`` with bot at 0.2 V and one tap line at vdd, secant over top at 0.1
       and 0.9 V above bot
     - 1/G within 4e-7 of itself at every gain
   * - en_div_10 to en_div_1000
     - gain_div
     - ``divider.spice``, .noise
     - white density at ``fb`` at 10 kHz, top and bot on sources, ``fb`` unloaded
     - 27.36, 19.91, 12.85, 9.20, 6.62, 4.38 and 3.30 nV/rtHz
   * - c_m2
     - mid_stage, out_stage
     - ``mid.spice``
     - imaginary part of the admittance from a differential current into ``midp`` and ``midn`` to
       ``out - ref`` at 1 kHz, over ``2 pi f``
     - 3.0362 pF
   * - z_mid
     - mid_stage, out_stage
     - ``mid.spice``
     - ``A_mid r_out``, where ``A_mid`` is the DC gain from ``midp - midn`` to ``out`` over
       ``out - ref`` from 0.1 to 0.9 V (1.162e5)
     - 1.1527e14 Ohm
   * - c_az
     - null_int
     - ``integrator.spice``
     - minus the imaginary part of the admittance from a differential current into the inputs to
       the differential output at 1 kHz, over ``2 pi f``, each input loaded by ``r_out``
     - 47.633 pF
   * - z_int
     - null_int
     - ``integrator.spice``
     - magnitude of the same transimpedance at 1 uHz
     - 0.92638 TOhm
   * - tau_int
     - null_int
     - ``integrator.spice``
     - ``c_az`` times the real part of the transimpedance at 1 kHz, corrected for the leak of ``z_int``
     - 1.4826 us
   * - az_limit
     - null_int
     - ``integrator.spice``
     - smaller of the two differential outputs, one either side of the balance, at which the
       incremental gain of a DC sweep of the input has fallen to a tenth of its gain at the balance
     - 0.4644 V
   * - vos_stage_a, vos_stage_b
     - pp_stage
     - ``zeroing.spice``, per sample
     - differential current of each zeroing stage into its shorted outputs (the cmfb keeps the
       common mode) with both g_AZ gates at the nominal nulled level, over ``gm_in``
     - -2.447 mV, -0.982 mV
   * - vos_int_a, vos_int_b
     - null_int
     - ``zeroing.spice``, per sample
     - differential input at which the outputs of each null_int are equal, read with 1 GOhm from
       each output back to its own input and corrected by the DC gain of ``integrator.spice``
     - 8.896 mV, 5.213 mV
   * - vos_mid
     - mid_stage, out_stage
     - ``zeroing.spice``, per sample
     - ``midp - midn`` with ``out`` at ref, held there by 1 GOhm from ``out`` to ``midn`` and 1 GOhm
       from ``midn`` to a source
     - 0.408 mV
   * - sample
     - every block above
     - ``zeroing.spice``
     - seed of the sample whose larger stage offset is the largest
     - 10

Both stages use the same cell, so one set of the stage's nominal parameters serves both. The
offsets come from one deck for each seed 1 to 12, run under a copy of the corner's header with
``.param MC_MM_SWITCH=1`` and ``.option seed=K``, as signoff writes the header of a sample. The
sample with the largest ``max(|vos_stage_a|, |vos_stage_b|)`` gives all five offsets. These
are draws of the blocks in this deck, which are not the draws that the whole circuit gets with
the same seed, because ngspice draws the mismatch instance by instance in the order of the
netlist.

The values above come from the block runs of the command bench ``model`` at tt (``signoff sim
signoff/yarrow.toml model --corner tt``), on the schematic cells and the extracted layout of
pp_stage. The model bench at tt in the sign-off run of ``.ci/run`` in a fresh clone of commit
2428ce3 wrote the same values to every digit. The nominal stage nulls itself with a g_AZ differential of under 1 nV, so the gates
are taken as equal. The model clips ``v_az`` to ``+-az_limit``. At sample 10 the stage needs
``vos_stage gm_in / gm_az`` = 82 mV of it.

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
mismatch between the two stages other than their raw offsets. The divider is its tap ratio and
its white noise at the fb tap, without switch resistance or a settling time of fb after a tap
closes. At gains 10 and 20 the gain mode's inputs reach 90 and 45 mV, where the cubic of the
pairs is used outside the span that it was fitted over. The noise is that of .noise in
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
gain, tolerance, ``az_limit``, each stage's ``v_az`` at the end and its settled ``v_az``, and an end
line. A file without them counts as a run that stopped early.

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
   * - ``+gain_code=K``
     - 3
     - code on timing_gen's gain pins from time 0 (3 is gain 100)
   * - ``+change_code=K``, ``+change_us=US``
     - none, 0
     - a new code on the gain pins at US after the release

``model/run.py MODE --params P --out DIR`` builds the bench in ``DIR``, runs it and prints its
figures as ``name = number``. It exits non-zero on any failure of the build, a run or a file.

.. list-table::
   :header-rows: 1

   * - Mode
     - Runs
     - Prints
   * - gain
     - 0.1 / G and 0.9 / G V at gain G (``--gain``, 100 by default) without noise
     - model_gain (difference of the mean ``out - vref`` over 80 us from the reading start, over
       0.8 / G V)
   * - noise
     - zero input with noise at gain 100, 0.5 s by default (``--seconds``), 20 us samples
     - model_white_nv
   * - ratio
     - no run, the parameters alone
     - noise_1hz_ratio
   * - flicker
     - zero input with noise at gain 100, 12 s by default (``--flicker-seconds``), 1 ms samples
     - fitted_white_nv, noise_1hz_ratio_fitted, noise_1hz_ratio
   * - converge
     - 200 us without noise, settled, from zero (``+az_start=1``) and displaced by 2 mV, then
       1 ms after 70 us of reset, settled and from zero
     - converge_ratio (per zeroing phase of stage a), converge_release_uv, converge_us, az_used_pct
   * - gainstep
     - 0.5 mV without noise, gains 100 to 1000, 1000 to 10 and 10 to 100, the code changed
       400 us after the release, 1 ms each
     - gainstep_100_1000_us, gainstep_1000_10_us, gainstep_10_100_us
   * - spectrum
     - two runs of 20 s at 1 ms samples and one of 1 s at 5 us samples, with noise, two at a time
     - spectrum_1hz_nv, spectrum_white_nv
   * - transfer
     - 0 to 10 mV in 0.5 mV steps without noise, 120 us each
     - transfer_gain, transfer_offset_uv, transfer_inl_ppm

The gain mode starts its reading at 40 us after the release at gains up to 100 and at
``40 G / 100`` us above, because the main loop's time constant ``c_m2 / (gm_fb beta_G)`` grows
with the gain (35 us at gain 1000). The reading is 80 us long, two chop periods.

The noise and flicker modes refer the output to the input by the model's gain and skip the first
millisecond. The noise mode gives the white level only. The unchopped generators reach the
output at the input's own gain, so their part is their parameters' white density scaled by the
transfer from the recorded ``n_rest`` to the output, fitted from the cross-density over 20 Hz
to 5 kHz. The output less that transfer times ``n_rest`` is what the chopped and nulled stages
leave, and its mean density over 20 Hz to 1 kHz, in Hann windows of 0.1 s with half overlap, is
their part. ``model_white_nv`` is the square root of the sum. The fitted 1/f corner of the
stages' part and a plain fit of the whole output go to standard error as a check.

The flicker mode fits ``a + b / f`` to the whole output over 0.5 to 10 Hz, in Hann windows of
4 s with half overlap, weighted by the fitted level. ``noise_1hz_ratio_fitted`` is
``sqrt((a + b) / a)``, and the mode prints the analytic ``noise_1hz_ratio`` beside it. On white
noise alone, records of 12 s give a fitted ratio of 1.03 with a standard deviation of 0.17 (200
draws), so one record can tell a ratio of 1.3 from 1 only roughly. ``make model-flicker`` runs
the mode at tt with the lowest flicker corner at 10 mHz, which leaves the 1/f density at 0.5 Hz
within 1% and saves three of the generators' processes.

The converge mode finds ``converge_us`` from two runs that hold reset for 70 us, the least
reset time, in which ``nl`` is closed in both stages. One starts both integrators at zero and
the other settled. The difference of their outputs, referred to the input by the model's gain
and averaged over one chop period (40 us) ending at each microsecond, is the offset that the
loops have left. ``converge_us`` is the time from the release to the end of the first such
average after which every later one stays within 1 uV, and the record must then stay within for
at least 200 us. ``az_used_pct`` is the larger settled ``|v_az|`` of the two stages in percent of
``az_limit``, so 100 means that a stage is not nulled.

The gainstep mode measures the time after a change of the code on the gain pins until the output
is valid again. Valid means that every chop average of ``out - vref`` (the mean over the 40 us
ending at each microsecond) from then on lies within 1% of the final value, which is the mean
over the last 160 us of the run. The time includes the synchroniser of timing_gen, the half-clock
break and one chop period of averaging, so it is never below 40 us. A run whose final value is
more than 5% from ``G x 0.5 mV`` fails.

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
``tau_int``. On the same values it checks the gain at the taps of 10 and 1000 against
``G T / (1 + T)``, the held feedback and the stop on two tap lines (``tap_tb.sv``), each stage's
own offsets, the clipping at ``az_limit`` with either stage the larger, the decay of the
convergence record with the nulling time constant, the settling of a gain change from 100 to
1000 with the main loop's, and the ratio formula. ``flicker.txt`` puts 3 uV/rtHz at 1 Hz of
flicker into both the stage and the unchopped generators, and a 0.5 s record must read the
unchopped part back within 10% (the stages' part would double it). Seeds 1 to 3 read 0.91, 1.04
and 0.97 of it.

Records
-------

Every figure in this section is from the model, not from transistors.

Programmable gain, raw offsets and noise at 1 Hz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The modes in the table below ran on the parameter file that ``model/params.py`` wrote at tt
(1.8 V, 27 C) in a run of the command bench ``model`` (``signoff sim signoff/yarrow.toml model
--corner tt``). Its raw offsets are those of mismatch sample 10 (``vos_stage_a`` = -2.45 mV,
``vos_stage_b`` = -0.98 mV), and its ``az_limit`` is 0.464 V. The flicker record ran again on
the parameter file of the model bench at tt in the sign-off run of ``.ci/run`` in a fresh clone
of commit 2428ce3, whose values are the same. CPU times are
those of one mode alone on a shared machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model at tt
     - Mode
     - CPU
   * - model_gain at 10, 20, 50 and 100
     - 9.9836, 19.984, 49.967, 99.937
     - gain
     - 1.1 s each
   * - model_gain at 200, 500 and 1000
     - 199.88, 499.69, 999.38
     - gain
     - 1.1 s each
   * - converge_us
     - 85 us
     - converge
     - 1.4 s
   * - az_used_pct
     - 17.7%
     - converge
     -
   * - converge_ratio
     - 0.609
     - converge
     -
   * - gainstep_100_1000_us, gainstep_1000_10_us, gainstep_10_100_us
     - 181 us, 43 us, 49 us
     - gainstep
     - 1.2 s
   * - model_white_nv
     - 54.0 nV/rtHz (51.6 and 53.2 with seeds 2 and 3)
     - noise
     - 57 s
   * - noise_1hz_ratio
     - 1.000 (``en_rest_flicker`` is 0.060 nV/rtHz at 1 Hz)
     - ratio
     - 0.6 s
   * - noise_1hz_ratio_fitted
     - 1.062, with a fitted white level of 49.7 nV/rtHz (1.061 and 49.6 on an earlier
       parameter file whose noise parameters agree within 2%)
     - flicker (``make model-flicker``, 12 s)
     - 23 min

The gains from 50 to 1000 sit 0.06% below ``1 / beta_G``, which is ``gm_in / gm_fb``. The gains
of 10 and 20 sit 0.16% and 0.08% below it, because their inputs of up to 90 and 45 mV bend the
pairs' cubic outside the span that it was fitted over.

From both integrators at zero, 70 us of reset leaves 2.4 uV in the first chop average after the
release, and the loops bring it within 1 uV of the settled run's 85 us after the release. The
sign of the chop average turns every 20 us with the chop, which gives the notches below. Note
that a residual which the two chop states share averages away, so the stages' own residuals at
the release are larger than the chop average shows. The settled ``v_az`` of stage a uses 17.7%
of ``az_limit``.

.. image:: plots/model_converge_reset.png

A gain change from 100 to 1000 settles with the main loop, whose time constant at gain 1000 is
about 35 us, and needs 181 us to come within 1% of the final value. A change to a lower gain
speeds the loop up, so the 43 and 49 us are mostly the 40 us of the chop average. The same mode
on the parameters of the model bench at ss_cold and ff_hot gives 252 and 127 us from 100 to
1000, 44 and 43 us from 1000 to 10, and 54 and 45 us from 10 to 100, so the datasheet states
the output valid 300 us after a change of code, and the logic bench reads every code from then.

In the sign-off run of ``.ci/run`` in a fresh clone of commit 2428ce3, the model bench gave
gain_match_pct 0.0093% (tt), 0.0150% (ss_cold) and 0.0075% (ff_hot), gain_match_gains_pct
0.083% at tt (worst at gain 10, the model 9.9836 against 9.9919 from the operating points),
clocked_nv 54.0, 54.6 and 50.1 nV/rtHz, converge_us 85, 126 and 40 us, and noise_1hz_ratio
1.000 at every corner.

The fitted ratio agrees with the analytic one within the fit's scatter, which has a standard
deviation of 0.17 for a 12 s record. The fitted white level of 49.6 nV/rtHz is as uncertain,
because the fit trades it against the 1/f term.

Former model
~~~~~~~~~~~~

The records from here on are from the former model, before the programmable gain, the raw
offsets and ``az_limit``, and were not made again. They were made by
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
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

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
transimpedance. The real part of the transimpedance gave it at both AC points of the former
closed-loop parameter deck (0.5167 us at 1 kHz and at 2 kHz), so ``tau_int`` is taken from
there, now from null_int alone in ``model/blocks/integrator.spice``.

.. image:: plots/model_converge.png

Transfer curve
^^^^^^^^^^^^^^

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

Two scratch variants of the former closed-loop parameter deck check this on transistors at tt. They operate the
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
^^^^^^^^^^^^^^^^^^^^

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
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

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

The folded flicker is the larger of the two clocked parts. The model takes the stage's flicker
as 1/f from its density at 1 Hz (``en_stage_flicker``). The kit's flicker falls more slowly, so
the folded part and the figures of this table and of row clocked_noise are low.
