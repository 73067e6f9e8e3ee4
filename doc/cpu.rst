Run times
=========

The figures below are a benchmark, not a timed test. Each is the CPU time of one ngspice run
on one thread at the typical corner, on the 8-core machine that also runs CI. They come from
schematic simulations with ``signoff sim signoff/yarrow.toml BENCH --corner tt``, read from
``time`` around that command, or from the process accounting of scratch runs of a bench's own
deck, as named, all on the cells of commit e79f4cc. ngspice's own ``Total analysis time`` is
wall time, so it grows with the load of the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU time of one run
     - Runs in a whole sign-off
   * - step
     - 160 us transient, 6,390 time points
     - 31 s
     - 3
   * - offset
     - three 120 us transients at a relative tolerance of 1e-3 and a charge tolerance of
       1e-13 C with gear, about 2,200 time points each
     - 10 s each, 30 s a sample
     - 36 (108 transients)
   * - dc
     - six 120 us transients (1 and 9 mV at three common modes) with gear, about 5,200 time
       points each
     - 23 s each
     - 3 (18 transients)
   * - stability
     - 8 operating points and 20 AC sweeps
     - 42 s
     - 12
   * - noise
     - 4 operating points and 4 single-frequency .noise runs
     - 11 s
     - 12
   * - startup
     - two supply-ramp transients and an operating point
     - 9 s
     - 12

The offset figure is the scratch run described under the offset bench below, and the dc figure
comes from ``signoff sim signoff/yarrow.toml dc --corner tt -j 1`` (6 transients in 139 s of
user time). On the changed input stage described below the same dc command took 213 s, 35 s a
transient. The other rows were measured before the offset bench changed and were not run
again.

Summed over a whole sign-off with these typical-corner times, the runs come to about 39 CPU
minutes, against about 139 before the offset bench changed. The runs at ss_cold and ff_hot were
not timed one by one. ``.ci/run`` in a fresh clone with an empty HOME took 28.5 minutes of wall
time on 8 cores with the former offset bench, of which ``signoff run signoff/yarrow.toml -j 8``
spent 28.1 minutes on the specification rows. CI has not been run since the change.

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
