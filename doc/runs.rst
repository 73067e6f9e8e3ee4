Recorded runs
=============

These whole-circuit runs sit outside the sign-off and are recorded here with their results,
failures included. Each is a make target that runs one command bench of
``benches/runs/runs.toml`` through ``signoff sim``, so the kit, corner and models come from
signoff, and prints its figures to ``build/runs/NAME.log``. The rows of ``runs.toml`` are the
project's own. Every run is a schematic simulation of the cells in ``ip/``, at the offset
bench's own tolerance (relative tolerance 1e-3, charge tolerance 1e-13 C, gear, largest time
step 100 ns), which ``benches/runs/runs.py`` copies from ``benches/offset.spice``. Nominal
devices are used except where a mismatch sample is named.

The figures below come from ``make runs`` on the cells of commit 1a3fc06 (C_AZ of 28 units a
side, the 8 um source unit, the larger mid_stage pair). The runs must be made again whenever
the input stage or the nulling integrator changes. The divider's switched taps and the zero
resistor of C_M1 came later and change neither, and these runs were not made again on them,
except ``make gains-run``, which was made on them.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Corner
     - Result
   * - ``make readback-run``
     - readback
     - tt
     - 1 uV read back as 1.0288 uV, met
   * - ``make convergence-run``
     - converge
     - tt, ss_cold, ff_hot
     - 0.609, 0.671 and 0.533 of an error left per zeroing phase, met (at least 0.5)
   * - ``make powerup-run``
     - powerup
     - ss_cold
     - output valid 117.1 us after the supply ramp starts, worst chop period 6.80 uV, met
   * - ``make cmrr-run``
     - cmrr (``benches/runs/cmrr.toml``, extracted stages)
     - ss_cold sample 5
     - 137.4 dB at the bench's tolerance, 151.2 dB at reltol 1e-5; stated as at least 124 dB
   * - ``make settled-run``
     - settled, settled12
     - tt, ss_cold sample 12
     - the bench's reading within 0.0076 uV (tt) and 0.033 uV (ss_cold sample 12) of the
       settled one, met (at most 0.5 uV)
   * - ``make gains-run``
     - stability, noise, steps (``benches/runs/gains.toml``, extracted stages)
     - tt, every gain
     - margins of at least 66.5 deg, white noise 46.4 to 53.7 nV/rtHz, settling of a 1 V step
       from 2.6 us (gain 20) to 134 us (gain 1000), not settled at gain 10

Read-back of 1 uV
-----------------

The offset bench's deck runs twice at 0 V common mode from its settled start, with 0 and with
1 uV between the inputs, and each run is read as the offset bench reads it (out - ref over
[5, 85) us, divided by 100). The difference must be 1 uV within 0.2 uV (row ``readback``). It
read 1.0288 uV, an error of 0.029 uV. The offset that both runs carry (0.052 uV) cancels in the
difference, so this run shows what the tolerance resolves, not how close the offset is to a
tighter tolerance. The comparison with tighter tolerances is in ``doc/cpu.rst``. Small figures
such as this error are listed in the benches' ``as_printed``, because signoff otherwise takes a
figure far below its limit for one printed without its unit prefix.

Convergence of the nulling loop
-------------------------------

Two reset operating points, one with 1 mV written in series with a g_in gate of a copy of
pp_stage, give the nulling gain (the integrator output per input-referred offset). The run then
starts settled, as the offset bench starts, but with stage a's held integrator outputs moved
apart by 2 mV times that gain, so that C_AZ is displaced by 2 mV referred to the input. Each
time stage a starts to amplify, its integrator holds what its last zeroing phase left. The
fraction left per phase is the geometric mean of the ratios of consecutive residuals while the
residual is above 0.2 mV. Row ``null_fraction`` requires between 0.5 and 0.9 at every corner,
so that the loop is slow-settling and still alive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nulling gain
     - Fraction left per phase
     - Loop time constant
     - Residual after the 1st, 2nd, 5th and 10th zeroing phase
   * - tt
     - 33.7
     - 0.609
     - 17.0 us
     - 1217, 741, 167 and 14.0 uV
   * - ss_cold
     - 29.0
     - 0.671
     - 21.1 us
     - 1341, 899, 271 and 36.8 uV
   * - ff_hot
     - 40.4
     - 0.533
     - 13.4 us
     - 1066, 569, 86.3 and 3.7 uV

With the former 9 units of C_AZ the same run from reset left 0.21 (tt), 0.28 (ss_cold) and
0.14 (ff_hot) per phase. The fraction goes as the 1/C_AZ power of those figures, and ff_hot
needed 2.84 times the capacitance for 0.5, so C_AZ has 28 units a side.

Least reset time
----------------

In reset both stages zero with nl closed throughout, so each nulling loop settles continuously
from the moment the supply and bias are up. Reset must be held for at least 70 us after the
supply has reached its final value and the bias has started. The output is then valid 40 us
after release, so within 118 us of the start of a supply ramp of 1 us.

The power-up run shows this at ss_cold, where C_AZ and the resistors that degenerate g_AZ are
both high and the nulling loop is slowest. Both supplies ramp from 0 V in 1 us, so every node
and C_AZ start discharged, and rst_n is held low. A copy of pp_stage carries 4.5 mV in series
with a g_in gate, in both stages, which covers the largest raw stage offset of the twelve
mismatch samples (2.9 mV at ss_cold) by half again. A first 30 us run finds the bias up when the
supply current stays within 1% of its value in reset (7.05 us). Reset is released 70 us later,
at 77.1 us, and the output is valid from 117.1 us. Row ``powerup_valid`` requires that time to
be at most 150 us, and row ``powerup_offset`` requires each of the three chop periods from then
on to read within the specification's 20 uV.

.. list-table::
   :header-rows: 1

   * - Chop period from
     - Offset
   * - 117.1 us
     - 6.80 uV
   * - 157.1 us
     - 3.31 uV
   * - 197.1 us
     - 1.70 uV

At release the integrator of stage a stood at -126.3 mV against -131.8 mV at the end of the
run, a residual near 190 uV referred to the input. The same circuit from its settled start
reads 0.29 uV. The bias of the 8 um source unit takes 7.05 us to come up against 3.8 us
before, which the least reset time counts from. No section of C_AZ is switched for a faster reset, since nl held in reset already
brings the output within the limit well before 150 us.

Settled start of the benches
----------------------------

The step, offset and dc benches start from the operating point with stage a amplifying, its
integrator held at the level of the reset operating point, and stage b nulling. The reset level
differs from the level that the loop settles to in operation by the charge of the switches and
the dump phases. ``make settled-run`` runs the offset deck from that start for 1 ms at 0 V
common mode and compares the bench's own reading over [5, 85) us with the mean of the last two
chop periods, [920, 1000) us. Row ``settled`` (tt, nominal devices) and row
``settled_sample`` (ss_cold, mismatch sample 12, the worst offset of the former sign-off)
require the two within 0.5 uV. The sample is drawn as the sign-off draws it, with seed 12 and
the mismatch switch on in a copy of the run's header.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench reading
     - Settled reading
     - Difference
   * - tt, nominal
     - 0.0525 uV
     - 0.0600 uV
     - 0.0076 uV
   * - ss_cold, sample 12
     - -0.909 uV
     - -0.876 uV
     - 0.033 uV

On sample 12 the first chop periods read -0.98, -0.84, -0.85 and -0.84 uV, and the rest stay
between -0.98 and -0.84 uV to the end of the run. On the cells before the 8 um source unit and
the larger mid_stage pair the same run read -4.68 against -4.90 uV.

CMRR at two tolerances
----------------------

``make cmrr-run`` takes the sample with the lowest CMRR of the sign-off run that ``make test``
left in ``build/signoff/yarrow`` and runs its three common modes again from the settled start,
once with the offset bench's own options (relative tolerance 1e-3, charge tolerance 1e-13 C,
gear, KLU) and once at a relative tolerance of 1e-5 and a charge tolerance of 1e-14 C, with
both stages extracted as in the sign-off. The mismatch sample is drawn as in the sign-off.
On the run of commit 1a3fc06 that sample is ss_cold sample 5.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Offset, bench's tolerance
     - Offset, reltol 1e-5
   * - -0.1 V
     - -1.1743 uV
     - -1.1621 uV
   * - 0 V
     - -1.1879 uV
     - -1.1648 uV
   * - 0.3 V
     - -1.1967 uV
     - -1.1730 uV
   * - lowest CMRR
     - 137.35 dB, between -0.1 and 0 V
     - 151.2 dB, between 0 and 0.3 V

The two readings of one common mode differ by up to 0.024 uV, more than the changes between
common modes that set the figure (0.014 uV at the bench's tolerance, 0.008 uV at the tight
one). The CMRR is therefore resolution-limited and is stated as a bound. A change of 0.0136 uV
plus twice the 0.024 uV that a reading may be off gives at most 0.061 uV over 0.1 V, so the
CMRR is at least 124 dB. Each transient at the tight tolerance took 269 to 319 s of analysis
time against 30 to 45 s at the bench's own, with other runs beside it.

Every gain
----------

``make gains-run`` runs, at tt (1.8 V, 27 C) and on every tap from gain 10 to 1000, the
stability and noise decks of ``signoff/yarrow.toml`` with their ``gain`` parameter set by
``--at gain=...``, and the ``steps`` bench of ``benches/runs/gains.toml``. The steps bench
(``python3 benches/gains.py steps``) takes the tap line of each code from the timing generator
in Icarus, builds the settled-start generator with that tap on, and runs the step deck with an
input step of 1/G V, so that the output steps by 1 V. The transient runs 250 us past the step,
and the final level is the mean of the last 40 us. Settling is to 2% of the measured step,
spikes included. Both stages are the extraction of the drawn stage, every other cell its
schematic. The figures come from ``make gains-run`` on the divider with its seven switched
taps and the 10 kOhm zero resistor in series with C_M1.

.. list-table::
   :header-rows: 1

   * - Gain
     - Main loop PM
     - Internal loops PM (worst)
     - White noise
     - Output step
     - Settling to 2%
     - Largest spike, last 40 us
   * - 10
     - 66.5 deg
     - 72.0 deg
     - 53.7 nV/rtHz
     - 1.0010 V
     - not settled (247 us, end of run)
     - 23.1 mV
   * - 20
     - 78.7 deg
     - 76.2 deg
     - 50.3 nV/rtHz
     - 1.0002 V
     - 2.6 us
     - 8.5 mV
   * - 50
     - 85.6 deg
     - 79.0 deg
     - 48.0 nV/rtHz
     - 0.9998 V
     - 6.5 us
     - 1.12 mV
   * - 100
     - 87.8 deg
     - 79.9 deg
     - 47.1 nV/rtHz
     - 0.9997 V
     - 13.3 us
     - 0.21 mV
   * - 200
     - 88.9 deg
     - 80.4 deg
     - 46.7 nV/rtHz
     - 0.9996 V
     - 27.0 us
     - 0.09 mV
   * - 500
     - 89.6 deg
     - 80.7 deg
     - 46.4 nV/rtHz
     - 0.9996 V
     - 68.0 us
     - 0.09 mV
   * - 1000
     - 89.8 deg
     - 80.8 deg
     - 46.4 nV/rtHz
     - 0.9981 V
     - 134.0 us
     - 0.98 mV

Settling above gain 100 grows with the gain, because the main loop's crossing falls with the
feedback factor (near 6 kHz at gain 1000). At gain 10 the output carries spikes of 23 mV at the
phase edges and never stays inside the 2% band, as ``doc/notes/gain-10-switching-spikes.rst``
describes. The white noise rises at low gain with the divider's own noise at fb (45 kOhm of
source resistance at gain 10 against 4.95 kOhm at gain 100). The spikes were read from the
same run's waveforms, with the function that ``benches/gains.py`` now prints as
``spike_mv_G``. The steps bench took 657 s of CPU.
