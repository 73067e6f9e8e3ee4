Recorded runs
=============

These whole-circuit runs sit outside the sign-off and are recorded here with their results,
failures included. Each is a make target that runs one command bench of
``benches/runs/runs.toml`` through ``signoff sim``, so the kit, corner and models come from
signoff, and prints its figures to ``build/runs/NAME.log``. The rows of ``runs.toml`` are the
project's own. Every run is a schematic simulation of the cells in ``ip/`` with nominal devices
(no mismatch sample), at the offset bench's own tolerance, which ``benches/runs/runs.py`` copies
from ``benches/offset.spice`` (relative tolerance 1e-3, charge tolerance 1e-13 C, gear, largest
time step 100 ns).

The figures below come from the cells with the changed input stage (g_in and g_fb 0.5 um long,
g_AZ near g_in/40, input-switch drivers 4 um long) and vvg at 4.5/18 of the supply. The cells
of commit e79f4cc, at the former tolerance without the charge tolerance, gave the same verdicts
(read-back 0.994 uV, convergence 0.27 uV, power-up 1.65 uV). The runs must be made again
whenever the input stage or the nulling integrator changes.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Corner
     - Result
   * - ``make readback-run``
     - readback
     - tt
     - 1 uV read back as 0.990 uV, met
   * - ``make convergence-run``
     - converge
     - tt
     - 2 mV displacement pulled back to 0.003 uV in ten zeroing phases, met
   * - ``make powerup-run``
     - powerup
     - ss_cold
     - 0.77 uV offset after a 40 us reset from 0 V, met

Read-back of 1 uV
-----------------

The offset bench's deck runs twice at 0 V common mode, with 0 and with 1 uV between the inputs,
and each run is read as the offset bench reads it (out - ref over [40, 120) us, divided by 100).
The difference must be 1 uV within 0.2 uV (row ``readback``). It read 0.990 uV, an error of
0.010 uV. The offset that both runs carry (0.078 uV) cancels in the difference, so this run
shows what the tolerance resolves, not how close the offset is to a tighter tolerance. The
comparison with tighter tolerances is in ``doc/cpu.rst``. An earlier read-back on the changed
stage, before the charge tolerance, read an error of 0.0002 uV, and signoff left the row
unmeasured because it took so small a figure for one printed without its unit prefix. The
benches therefore list their small figures in ``as_printed``.

Convergence of the nulling loop
-------------------------------

Two short runs of the reset operating point, one with 1 mV written in series with a g_in gate of
a copy of pp_stage, give the nulling gain (the integrator output per input-referred offset) as
39.5 at tt. The run then starts from the reset operating point with the outputs of stage a's
integrator moved apart by 2 mV times that gain (79 mV) and its inputs held at their own
operating point through ``.ic``, so C_AZ is displaced by 2 mV referred to the input. Reset is
released at t = 0 and the run lasts 200 us. A run from the undisplaced state gives the settled
integrator output and offset. Row ``convergence`` requires the offset over [120, 200) us to lie
within 0.5 uV of the undisplaced run's.

.. list-table::
   :header-rows: 1

   * - End of stage a's zeroing phase
     - Displacement left, referred to the input
   * - reset, released at t = 0
     - 1859 uV
   * - 1st
     - 477 uV
   * - 2nd
     - 125 uV
   * - 3rd
     - 33 uV
   * - 4th
     - 8.7 uV
   * - 5th
     - 2.2 uV
   * - 6th
     - 0.59 uV
   * - 7th
     - 0.16 uV
   * - 8th
     - 0.041 uV
   * - 9th
     - 0.011 uV
   * - 10th
     - 0.003 uV

Each zeroing phase leaves 26% of the displacement, which a loop time constant of 6.2 us gives
over the 8.4 us of nl. The offset over the chop periods from 40 us is -19.2, -1.24, -0.02 and
+0.05 uV. Over [120, 200) us it lies 0.07 uV from the undisplaced run's 0.08 uV, so the row is
met.

Least reset time
----------------

In reset both stages zero with nl closed throughout, so each nulling loop settles continuously
from the moment the supply and bias are up. Reset must be held for at least 40 us after the
supply has reached its final value and the bias has started. The output is then valid 40 us
after release, as for a reset of any length.

The power-up run shows this at ss_cold, where C_AZ and the resistors that degenerate g_AZ are
both high, so the nulling loop is expected to be slowest there. Both supplies ramp from 0 V in 1
us, so every node and C_AZ start discharged, and rst_n is held low. A copy of pp_stage carries
4.5 mV in series with a g_in gate, in both stages. The largest raw stage offset of the twelve
mismatch samples, read from the reset operating point of each sample (scratch runs of
``benches/runs/hold.spice``) through the nulling gain, is 2.9 mV at ss_cold and 2.7 mV at tt
(sample 4, stage a), so 4.5 mV covers it by half again. A first 30 us run finds the bias up when
the supply current stays within 1% of its value in reset (3.8 us). Reset is released 40 us
later, at 43.9 us, and the run continues for 120 us. Row ``powerup_offset`` requires the offset
over [83.9, 163.9) us, the first two chop periods from 40 us after release, to stay within the
specification's 20 uV.

.. list-table::
   :header-rows: 1

   * - Reset held after bias up
     - Integrator output at release (settled -156.2 mV)
     - Offset over the first chop period
     - Second chop period
     - Both
   * - 5 us
     - -67.9 mV
     - 43.9 uV
     - 5.8 uV
     - 24.9 uV
   * - 10 us
     - -109.4 mV
     - 23.7 uV
     - 3.3 uV
     - 13.5 uV
   * - 20 us
     - -142.9 mV
     - 7.1 uV
     - 1.3 uV
     - 4.2 uV
   * - 40 us
     - -155.1 mV
     - 1.0 uV
     - 0.5 uV
     - 0.77 uV

The 40 us row is ``make powerup-run``. The 5, 10 and 20 us rows are scratch runs of the deck
that the target wrote, with only the release moved. The same circuit started from its settled
reset operating point, as the offset bench starts, reads 0.72 uV, so the 40 us reset adds
0.06 uV. In reset the residual decays with a time constant of about 8 us at ss_cold. A 20 us
reset adds 3.5 uV, and a stage at the 4.5 sigma of the nulling range (6.75 mV) would add half as
much again, which is too much of the 20 uV when the settled offset of a sample alone reaches
12.9 uV at ss_cold (sample 8 on the cells of commit e79f4cc). At 40 us the same stage leaves
well under 1 uV, so the least time is 40 us. On the cells of commit e79f4cc the nulling loop
was slower (10 us in reset), and the 40 us reset added 0.8 uV, 20 us 8.5 uV and 10 us 23.6 uV.
