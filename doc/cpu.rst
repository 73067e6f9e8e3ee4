Run times
=========

The figures below are a benchmark, not a timed test. Each is the CPU time of one ngspice run
on one thread at the typical corner, read from ngspice's own ``Total analysis time`` or from
``/usr/bin/time`` around the run, on the 8-core machine that also runs CI. They come from
schematic simulations with ``signoff sim signoff/yarrow.toml BENCH --corner tt``.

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
     - three 120 us transients at reltol 1e-5, about 14,000 time points each
     - 62 to 70 s each, 200 s a sample
     - 36 (108 transients)
   * - dc
     - six 120 us transients (1 and 9 mV at three common modes), about 4,800 time points each
     - 22 s each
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

The plan allows 60 s for a 120 us whole-circuit transient at the offset bench's tolerance. The
offset transients take 62 to 70 s, which misses that by up to 17%. At reltol 1e-5 they need
about three times the time points of the same run at the default tolerance (the dc bench), at
about 5 ms a point. How that time divides between the devices was not measured.

Summed over a whole sign-off with these typical-corner times, the runs come to about 139 CPU
minutes, close to the plan's 150; the runs at ss_cold and ff_hot were not timed one by one.
``.ci/run`` in a fresh clone with an empty HOME took 28.5 minutes of wall time on 8 cores, of
which ``signoff run signoff/yarrow.toml -j 8`` spent 28.1 minutes on the specification rows.
The plan's CI target is 25 minutes on 8 cores, so that run misses it by about 14%.
