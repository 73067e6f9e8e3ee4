Run times
=========

CI must finish within 30 minutes on 8 cores and within 180 CPU-minutes (user and system time of
``.ci/run``), because a later machine may have 2 cores and CI stops at 120 minutes. Each part of
the run has an allotment below, and the allotments sum to 172 CPU-minutes.

The run of ``.ci/run`` in a fresh clone of commit 2428ce3 with an empty HOME took 25.2 minutes
of wall time on 8 cores, 146.2 minutes of user and 5.5 minutes of system time (151.7
CPU-minutes, rc 0), measured with ``/usr/bin/time``. On 2 cores 152 CPU-minutes need about
76 minutes. Against the run of commit 972172e (117.7 CPU-minutes) it adds the gains bench, the
stability runs at gains 10 and 1000, the model bench's block runs and operating points at every
gain, the planted decode fault, and the stage's samples at every corner. signoff does not
record the CPU time of each bench, so the estimates below take the analysis times that the
offset, dc and step runs logged, the model bench's own log of its CPU, the gains bench's
measured CPU a corner, and for the stability, noise and startup decks the CPU time of one run
with eight side by side (table below) times the runs.

The run of ``.ci/run`` in a fresh clone of commit ca9a957, whose circuit, benches and figures
are those of 2428ce3, took 30.2 minutes of wall time on 8 cores, 171.5 minutes of user and
5.9 minutes of system time (177.3 CPU-minutes, rc 0), measured with ``/usr/bin/time``. That is
over the 30 minutes and within 3 CPU-minutes of the 180, so it stands in ``signoff/pending``
as ``ci_run_time``. The offset, dc and step runs logged 20, 23 and 35% more analysis time a
run than in the run of 2428ce3 for the same decks, and the whole run took 17% more CPU, which
points to a slower machine rather than more work. The offset bench and the planted faults went
over their allotments. The last column gives what this run's logs hold, and a dash where a
bench logs nothing.

.. list-table::
   :header-rows: 1

   * - Part
     - Runs in the CI run
     - CPU a run
     - Estimate
     - Allotment
     - Logged in the run of ca9a957
   * - offset
     - 108 transients of 85 us, each after a reset operating point
     - 28 s analysis, logged
     - 51 min, and about 2 min of operating points
     - 58 min
     - 60.6 min analysis in 108 runs (33.7 s a run), operating points not logged
   * - stability
     - 36 (12 at gain 100, 24 at gains 10 and 1000)
     - 38.2 s, eight side by side
     - 23 min
     - 26 min
     - -
   * - stage (``signoff/pp_stage.toml``)
     - 144 (12 samples at four supply and temperature points, at each corner)
     - about 6 s
     - 16 min, with DRC, LVS and extraction
     - 18 min
     - -
   * - model
     - 3 corners
     - block runs 76 to 94 s, transistor runs 60 to 61 s, operating points at every gain 18 to
       25 s, model noise 58 s, model gains and convergence 2 s, logged
     - 11 min
     - 14 min
     - 13.1 min (block runs 4.4, transistor runs 4.0, operating points 1.2, model noise 3.4,
       model gains and convergence 0.1)
   * - dc
     - 18 transients of 85 us
     - 26 s analysis, logged
     - 8 min
     - 10 min
     - 9.6 min analysis in 18 runs
   * - gains
     - 3 corners: 14 operating points and 4 clocked transients each
     - 147 to 158 s a corner, measured alone
     - 8 min
     - 10 min
     - 8.2 min (143 to 181 s a corner)
   * - noise
     - 12
     - 11.8 s, eight side by side
     - 2.4 min
     - 4 min
     - -
   * - step
     - 3 transients of 125 us
     - 39.5 s analysis, logged
     - 2 min
     - 4 min
     - 2.7 min analysis in 3 runs
   * - startup
     - 12
     - 2.1 s
     - 0.4 min
     - 1 min
     - -
   * - logic and flow
     - one command each
     - 
     - about 3 min
     - 6 min
     - -
   * - planted faults
     - 5, of which the decode fault reruns the gains bench at three corners
     - 
     - about 10 min
     - 12 min
     - at least 12.3 min (decode fault 9.9, divider fault 1.0, logic fault 1.4, start-up fault
       not logged)
   * - build, unit and Icarus tests, DRC, LVS and extraction
     - 
     - 
     - about 5 min
     - 9 min
     - -

Measurements of single runs
---------------------------

The table below is from ``make cpu`` on the decks of the run of commit 972172e. The stability
deck's figure holds for its runs at every gain, which solve the same circuit with another tap.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic alone
     - Schematic, eight side by side
     - Extracted alone
     - Extracted, eight side by side
   * - step
     - 16.8 s
     - 18.4 s
     - 39.8 s
     - 53.5 s
   * - offset
     - 11.2 s
     - 13.2 s
     - 32.1 s
     - 39.4 s
   * - dc
     - 10.7 s
     - 12.5 s
     - 26.7 s
     - 32.9 s
   * - stability
     - 17.0 s
     - 17.9 s
     - 33.0 s
     - 38.2 s
   * - noise
     - 3.4 s
     - 3.6 s
     - 10.7 s
     - 11.8 s
   * - startup
     - 1.8 s
     - 2.0 s
     - 1.9 s
     - 2.1 s

``make cpu`` ran while ``make cmrr-run`` used one more core, and it now runs every copy on one
thread as the sign-off does. The offset, dc and step figures are the transient alone, without
the reset operating point that comes before it (about 3 s). Against the run of commit 02209a4
the cost fell because the benches start from the settled state (85 us in place of 120 us, 125
in place of 160 us), the transients use KLU, and the stage, stability and noise benches solve
fewer operating points (``noopiter``, ``itl2=15``, the one-point AC read without a separate
operating point). The stage bench fell from 37 s to 8 s a run, the stability bench from 101 s to
35 s and the noise bench from 33 s to 15 s alone, each with its figures unchanged on the same
netlist (to 1.6e-6 percentage points, to the printed digits of every margin, and to 4e-10 of the
noise densities). KLU took 36 to 41% off an offset transient on the extracted stages and moved
its reading by 0.001 uV, and a 1 uV read-back with it read 1.006 uV.

Earlier measurements
--------------------

The figures below are a benchmark, not a timed test. Each is the CPU time (user and system) of
one ngspice run on one thread at the typical corner, on the 8-core machine that also runs CI,
measured by ``make cpu`` (``benches/cpu.py``) on the decks of the sign-off run that ``.ci/run``
made in a fresh clone of commit 4100ab7. Each deck was run as the sign-off ran it, with both
ping-pong stages extracted, and again with the stage's schematic put back in place of the
extraction. Each was run once alone and once as eight copies started together on an otherwise
idle machine. The stability, noise and startup decks are those at 1.62 V and -40 C, the offset
deck is sample 1 at -0.1 V and the dc deck is 1 mV at 0 V common mode.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Schematic alone
     - Schematic, eight side by side
     - Extracted alone
     - Extracted, eight side by side
     - Runs in a whole sign-off
   * - step
     - 160 us transient
     - 53 s
     - 137 s
     - 127 s
     - 216 s
     - 3
   * - offset
     - 120 us transient, tolerance of ``benches/offset.spice``
     - 15 s
     - 15 s
     - 36 s
     - 48 s
     - 108 (36 commands of three)
   * - dc
     - 120 us transient
     - 32 s
     - 38 s
     - 105 s
     - 107 s
     - 18 (3 commands of six)
   * - stability
     - 8 operating points and 20 AC sweeps
     - 62 s
     - 97 s
     - 139 s
     - 307 s
     - 12
   * - noise
     - 4 operating points and 4 single-frequency .noise runs
     - 18 s
     - 37 s
     - 41 s
     - 77 s
     - 12
   * - startup
     - two supply-ramp transients and an operating point, bias cell only
     - 4 s
     - 17 s
     - 4 s
     - 11 s
     - 12

The schematic of the stage carries no wire load estimate any more, so its column is somewhat
cheaper than the schematic runs of earlier commits. The extraction costs 2.2 to 3.3 times the
schematic's CPU time alone. It holds 243 transistors a stage against 76 in the schematic,
because every finger is a device of its own, and 573 capacitors, about a quarter of the
extracted cost (a scratch offset run on an earlier drawing of the stage took 33 s without them
against 44 s). The startup bench simulates no stage, so its two columns differ only by the
spread between runs.

Summed with the extracted figures alone, a whole sign-off of ``signoff/yarrow.toml`` comes to
about 139 CPU minutes, of which the offset bench takes 65, dc 31 and stability 28. With the
figures of eight side by side it comes to 208 CPU minutes, which overstates what CI sees,
because there the decks that run together differ. The run of ``.ci/run`` in a fresh clone of
commit 4100ab7 with an empty HOME took 21.2 minutes of wall time on 8 cores (rc 0). Of that,
``signoff run signoff/pp_stage.toml -j 8`` took about 1.5 minutes (DRC, LVS, extraction, the
12 stage runs and the planted layout fault) and the specification rows of
``signoff run signoff/yarrow.toml -j 8`` 19.6 minutes. On a machine with 2 cores the same
CPU time needs about 70 to 105 minutes, inside CI's limit of 120 minutes but with little room.

Sign-off with the model, the logic and the planted faults
---------------------------------------------------------

The run of ``.ci/run`` in a fresh clone of commit 02209a4 with an empty HOME took 27.0 minutes
of wall time on 8 cores (rc 0), read from the run's own log and file times. The build, the
tests and ``signoff run signoff/pp_stage.toml -j 8`` took the first 1.6 minutes. The
specification rows of ``signoff/yarrow.toml`` took 24.2 minutes and its three planted faults,
which run side by side after them, 68 s. At that commit the step and dc decks run at the offset
bench's tolerance (change 13 of ``doc/design_review.rst``).

signoff starts the benches in the order of the rows, so the model bench starts last. Its three
corners ran from 20 to 26 minutes into the sign-off of the amplifier, beside the logic and flow
benches, and they set the end of the run. The CPU times below are those that the benches logged
in that run, with up to eight runs side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run, as logged
   * - offset
     - 108 transients of 120 us
     - 57 s mean (ngspice analysis time)
   * - dc
     - 18 transients of 120 us
     - 46 s mean
   * - step
     - 3 transients of 160 us
     - 78 s at tt
   * - model
     - 3 corners
     - block runs 57 to 83 s, two transistor runs 77 to 107 s, model gain 0.4 s, model noise
       (1.5 s of operation) 159 to 162 s
   * - logic
     - one command
     - 59 s of wall time, most of it in the block runs for the model's parameters
   * - flow
     - one command
     - 96 s of wall time on one core

Offset bench
------------

The offset bench was over nine tenths of the sign-off's CPU time. It still simulates the same
108 transients (12 samples, three common modes, two chop periods read from 40 us after
release) in the same harness. The relative tolerance went from 1e-5 to 1e-3, the charge
tolerance from 1e-14 C to 1e-13 C, the integration from the trapezoidal rule to gear, and the
largest time step from 50 ns to 100 ns, with the d_cosim output delay raised from 60 ns to
120 ns to stay above it. A 120 us transient now takes about 2,200 time points instead of
14,100.

.. list-table::
   :header-rows: 1

   * - Offset deck
     - CPU alone
     - CPU, eight side by side
     - Wall time, eight side by side
   * - 1e-5, trapezoidal, 50 ns (before)
     - 67 s (58 to 70 s, four runs)
     - 67 s (64 to 69 s)
     - 84 s (77 to 90 s)
   * - 1e-3, 1e-13 C, gear, 100 ns (after)
     - 9.9 s (three runs)
     - 11.4 s (10.9 to 12.7 s)
     - 12.8 s (12.2 to 14.7 s)

Each figure is one transient of the offset deck at tt, mismatch sample 1, 0 V common mode, on
the cells of commit e79f4cc, assembled with the sign-off header as ``benches/variants.py``
assembles it. Eight side by side means eight copies of that run started at once. Other work
kept the load average between 2 and 5 throughout, so the machine was oversubscribed and the wall
times include waiting. The cost fell by a factor of 6.8 alone, and of 5.9 in CPU time and 6.6
in wall time with eight side by side.

The input stage with the gain fix (g_in and g_fb 0.5 um long, input-switch drivers 4 um long)
costs more, because the slower edges of its switch drivers take more time steps. On it the
former deck takes 84 to 93 s alone (four runs at tt sample 1, ff_hot sample 3 and ss_cold
sample 8) and the new one 16.5 to 19.4 s (five runs), about 3,100 time points. Without the charge
tolerance it took 32 s and 5,952 points. Through the sign-off command,
``signoff sim signoff/yarrow.toml offset --corner tt --samples 2 -j 1`` on that stage ran its 6
transients in 101 s of user time, 17 s each.

What a tolerance resolves
~~~~~~~~~~~~~~~~~~~~~~~~~

The lowest CMRR pair of the landed CI run is ff_hot sample 3 between -0.1 and 0 V, where the
offset moves 0.39 uV (108.2 dB), so the bench must resolve a few tenths of a microvolt between
two runs. Every setting below was run on the same decks, samples and cells of commit e79f4cc.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Offset, tt sample 1, 0 V
     - 1 uV read back
     - Change from -0.1 to 0 V, ff_hot sample 3
   * - 1e-5, trapezoidal, 50 ns (before)
     - 14,089
     - -0.5671 uV
     -
     - 0.388 uV (108.2 dB)
   * - 1e-5, gear, 50 ns
     - 18,196
     - -0.5672 uV
     -
     -
   * - 1e-4, trapezoidal, 50 ns
     - 8,038
     - -0.5673 uV
     - 0.998 uV
     -
   * - 1e-3, trapezoidal, 50 ns
     - 4,765
     - -0.5413 uV
     - 1.004 uV
     -
   * - 1e-3, trapezoidal, 100 ns
     - 3,645
     - -0.5346 uV
     - 0.985 uV
     - 0.383 uV (108.3 dB)
   * - 1e-3, trapezoidal, 200 ns
     - 3,086
     - -0.5178 uV
     -
     -
   * - 1e-3, gear, 50 ns
     - 5,028
     - -0.5561 uV
     -
     -
   * - 1e-3, gear, 100 ns
     - 3,555
     - -0.5418 uV
     - 1.002 uV
     - 0.381 uV (108.4 dB)
   * - 1e-3, 1e-13 C, gear, 100 ns (chosen)
     - 2,158
     - -0.5297 uV
     - 0.997 uV
     - 0.392 uV (108.1 dB)

The same comparison on the input stage with the gain fix:

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Offset, tt sample 1, 0 V
     - 1 uV read back
     - Change from -0.1 to 0 V, ff_hot sample 3
     - Offset, ss_cold sample 8, 0.3 V
   * - 1e-5, trapezoidal, 50 ns (before)
     - 18,678
     - 3.2766 uV
     -
     - 0.0075 uV
     - 2.9650 uV
   * - 1e-3, trapezoidal, 100 ns
     - 4,876
     - 3.2830 uV
     -
     -
     -
   * - 1e-3, gear, 100 ns
     - 5,952
     - 3.2856 uV
     -
     -
     -
   * - 1e-3, 1e-13 C, gear, 100 ns (chosen)
     - 3,094
     - 3.2841 uV
     - 1.002 uV
     - 0.0085 uV
     - 3.0081 uV
   * - 1e-3, 1e-12 C, gear, 100 ns
     - 1,892
     - 3.4381 uV
     -
     -
     -

At the chosen setting every offset reads up to 0.06 uV high, and nearly all of that is common
to the runs of one sample. The change between two common modes therefore holds within 0.004 uV
of the 1e-5 runs, and the 1 uV read-back within 0.003 uV. On the cells of commit e79f4cc ss_cold
sample 8 at 0.3 V, the sample with the largest offset, reads 12.94 uV against 12.90 uV at 1e-5.
A charge tolerance of 1e-12 C moves the offset by 0.16 uV, so the chosen 1e-13 C sits one decade
inside the point where that tolerance starts to show. Gear was chosen over the trapezoidal rule
at the same cost because the trapezoidal rule rings from point to point on ref after every
switch kick, which shows as microamperes of ref current that are not there. The read-back run
in ``doc/runs.rst`` repeats the 1 uV check at the chosen setting.

Lead before the first reading
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reading still starts 40 us after release. In reset the main loop is open and the output
rests at a rail (1.797 V at tt sample 1), so after release it slews back and settles with a
time constant of about 3.3 us at tt. A run that starts closer to its running state would need
initial conditions on internal nodes that the chip never has after reset, and the nulling loops
also move from their reset state to their running state during the first phases. Both decay
too slowly to shorten the lead.

.. list-table::
   :header-rows: 1

   * - Reading starts at
     - tt sample 1, 0 V
     - ff_hot sample 3, 0 V
     - ss_cold sample 8, 0.3 V
   * - 34 us
     - -0.5443 uV
     - 2.8723 uV
     - 13.856 uV
   * - 36 us
     - -0.5606 uV
     - 2.8726 uV
     - 13.415 uV
   * - 38 us
     - -0.5666 uV
     - 2.8750 uV
     - 13.110 uV
   * - 40 us
     - -0.5671 uV
     - 2.8782 uV
     - 12.896 uV

These are readings over two chop periods from the given start, taken from the 1e-5 runs. At
ss_cold the first and second chop periods from 40 us still differ by 0.8 uV (13.31 and 12.48 uV),
so the reading carries some of the settling even at 40 us, and the lead cannot be shortened.

Where the time goes
~~~~~~~~~~~~~~~~~~~

Of the 58 s of the former offset run, the device equations took 37 s and the matrix
factorisation 11 s, over 59,900 Newton iterations at 14,089 accepted and 4,170 rejected time
points. 11,074 of those points were shorter than 5 ns, around the phase-line edges where the kit
buffers switch the input and steering switches, and 2,000 sat at the 50 ns limit. The chosen
setting cuts the points at the edges to 442, and the longer step limit halves those at the
limit, to 987. Each run saves only the six vectors that the measurement reads.
