Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan. Each finding below has its failing case, its severity, the fix now in the design, and the
test or run that covers it. A cover marked *open* is not in place yet and stands in
``signoff/pending`` or in the list of open items at the end.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Make-before-break steering shorted midp to midn for 156 ns at each handover, kicking the
       output by 10 to 16 mV (about 50 uV at the input after the output chopper), and drained
       the null_int offset through C_AZ (about 60 uV)
     - serious
     - Every phase line breaks before it makes by half a clock, so no two steering lines of a
       stage are high together
     - ``tests/rtl/timing_gen_tb.sv`` checks every half clock, reset entry and exit included;
       ``benches/blocks/cosim_smoke.spice`` measures the gap at the buffer outputs
   * - R2
     - Steering switches at a mid-supply common mode are off at ss_cold and 1.62 V
     - serious
     - Summing-node output and both virtual grounds at V_vg = 0.4 V, nMOS switches, pMOS
       inputs in mid_stage and null_int
     - ``doc/headroom.rst`` (switch V_GS - V_T at ss_cold, 1.62 V)
   * - R3
     - With g_AZ = g_in/100 the nulling range covers under 2 sigma of the raw offset at
       ss_cold and 1.62 V
     - serious
     - lvt g_AZ at g_in/50, null_int output common mode near 0.5 V, input devices of at least
       100 um2
     - ``doc/headroom.rst`` (g_AZ gate window at ss_cold); the offset row over 12 samples a
       corner
   * - R4
     - The held integrator has no DC state in the stability and noise decks, so it saturates
       and g_AZ injects up to 1 uA
     - serious
     - Those decks drive azp and azn at the values of an operating point of that stage in
       zeroing
     - ``benches/stability.spice`` and ``benches/noise.spice`` print the output's operating
       point and the held gate voltages of every configuration
   * - R5
     - Reset leaves the main loop open and 20 us after release 8 to 13 mV of recovery remain
       at ss_cold
     - serious
     - Every whole-circuit bench read from 40 us after release. Since point 16 the step,
       offset and dc benches start from the closed loop with the integrators at their nulled
       levels and read from 5 us, and the power-up run reads from 40 us after release
     - Windows in ``benches/measure.py``, checked by ``tests/test_measure.py``;
       ``make settled-run`` and ``make powerup-run``
   * - R6
     - 108 offset transients at 90 s each exceed the CPU budget
     - serious
     - At most 60 s a 120 us transient, the clock kept inside the digital simulation, faults
       on short benches, a model stepping once a phase window
     - ``doc/cpu.rst`` records the CPU time of each bench (``make cpu``) and the wall time of CI
   * - R7
     - A 100 us step run averages the settling tail into step_v
     - serious
     - 160 us run, windows [40, 80) and [120, 160) us, step near 85 us; since point 16 a
       125 us run from the settled state, windows [5, 45) and [85, 125) us, step near 50 us
     - ``benches/step.spice``; ``tests/test_measure.py`` checks step_v and settle_us on a
       known exponential
   * - R8
     - A minimum of .noise over 1 to 100 kHz reads unchopped flicker near 98 nV/rtHz
     - serious
     - white_nv is the .noise total at 10 kHz less every flicker generator, chop_nv the total
       at 25 kHz, and every device's flicker is kept below the thermal floor at 25 kHz
     - ``benches/noise.spice`` with ``benches/measure.py``; ``tests/test_measure.py`` checks the
       flicker removal on a known listing
   * - R9
     - The g_in and g_fb tails sit up to 0.3 V apart, so an uncascoded tail mismatches the
       pair currents by 2%
     - serious
     - Tails cascoded or long enough for 0.3% agreement over -0.1 to 0.3 V
     - ``benches/blocks/pp_stage.spice`` prints tail_match_pct; the gain_error row

Changes to the plan
-------------------

The design departs from the reviewed plan in these points. Points 1 to 6 came with the first
transistor-level cut and went to the second review. Points 7 to 12 came with the closing of the
corners and the drawn stage, and went to a third review.

1. Bias is distributed as currents. Every cell receives 5 uA into an nMOS diode (``ibn``) or
   has 5 uA drawn from a pMOS diode (``ibp``) and makes its own cascode and gate voltages. The
   references vvg and vcmi come from a resistor divider of the supply, now 4.5/18 and 5/18 of
   VDD (point 9), so the summing nodes and virtual grounds sit at 0.405 V at 1.62 V and 0.495 V
   at 1.98 V, and the nulling integrators' output common mode at 0.45 to 0.55 V.
2. The input pairs are pfet_01v8 with L = 0.5 um and W = 301.76 um (151 um2 a device), chosen
   from the gm/ID tables because lvt devices leave no fold node at ff_hot and 1 um devices
   leave no room for a cascoded tail at ss_cold (point 7). g_in and g_fb are near 90 uS.
3. The nMOS fold cascodes are gain-boosted, each booster compensated by 0.5 pF, because a plain
   cascode under a 0.4 V output gives only about 8 MOhm.
4. Each nulling integrator has C_AZ from each output to the input of its own side, and 1.7 pF
   from its input pair's tail node to vss, which keeps its common-mode loop stable while nl is
   open and the inputs float.
5. C_M2b runs from the non-inverting input of mid_stage to vss.
6. The offset and dc benches run one ngspice process per input condition, each with the same
   seed, because d_cosim runs once per process. The d_cosim outputs follow their clock edge by
   more than the largest time step (120 ns against 100 ns).
7. The input pairs went from L = 0.25 um to 0.5 um (S1).
8. The g_AZ degeneration went from eight res_high_po units to five, so g_AZ/g_in is near 1/35 at
   tt instead of 1/50 (S2 and F3). The nulling bandwidth rises to about 12 kHz at tt, still below
   f_AZ/2.
9. vvg went from 4/18 to 4.5/18 of the supply, the fold reference from about 0.24 V to 0.22 V
   (``xr_cn_*`` 28 um long), and the fold cascodes from 7.55 to 12.44 um wide (S3).
10. The input switches went from 1 um to 0.42 um wide, and their gate drivers are 4 um long, so
    each edge takes a few nanoseconds and spreads the switch charge that reaches ref
    (``doc/notes/ref-kick.rst``).
11. The offset bench runs at a relative tolerance of 1e-3 with a charge tolerance of 1e-13 C,
    gear integration and a 100 ns largest step, in place of the plan's relative tolerance of 1e-5
    or tighter (S4). ``make readback-run`` shows that 1 uV between the inputs reads back within
    0.2 uV at this tolerance, and ``doc/cpu.rst`` compares it with the tighter ones.
12. The ping-pong stage is drawn by ``layout/pp_stage.py``, and both stages of every amplifier
    run simulate its extraction (capacitance only) in place of the schematic's estimated wire
    loads.
13. The step and dc benches run at the offset bench's tolerance (change 11). At tt on the
    extracted stages the step bench read 0.99967 V and 13.051 us against 0.99967 V and 13.054 us
    at the former tolerance, and the dc bench a worst gain error of 0.0941% against 0.0942%, a
    transient of 0.127 mV against 0.126 mV and 332.21 uA against 332.22 uA (``signoff sim``
    of each bench at tt, against the sign-off run of commit 4100ab7). A dc run took 41 to 66 s
    of CPU against 78 to 112 s.

Changes for the slow-settling nulling loop
------------------------------------------

Points 14 to 21 make the nulling loop slow-settling, start the whole-circuit benches from the
integrators' settled state and cut the handover charge and the gain spread at their cause. They
went to a one-reader review before the design work (findings G1 onwards below).

14. C_AZ grows from 9 to about 22 units of 29 x 29 um a side, about 2.4 times, so that a
    zeroing phase (nl for 27 clocks, 8.44 us) leaves at least half of an error at every corner.
    That needs a loop time constant of at least 12.2 us at the fastest corner, against 5.3 us
    at tt today. g_AZ stays as it is, since the nulling range leaves no room to cut it. The
    exact count comes from convergence runs at the three corners (``make convergence-run``).
15. Reset stays the fast mode. Both stages hold nl in reset, so each loop integrates
    continuously, 64/27 times faster on average than in operation. No C_AZ section is switched
    out unless the power-up run at ss_cold misses a valid output within 150 us of the supply,
    because a switched section must come back at the integrator's own level. g_AZ is never
    switched. The least reset time is restated from that run.
16. The offset, dc and step benches start from the settled state. A first ngspice process of
    the same bench run solves the reset operating point with the phase lines held static and
    prints the nulled levels of both integrators (azp, azn, intp, intn). The transient then
    starts with stage a amplifying straight and stage b nulling: the timing generator starts at
    count 8 with no reset sequence, the phase lines at the operating point are those of count 8,
    and ``.ic`` holds stage a's integrator nodes at their nulled levels for the operating point
    only, so that point is the closed loop with stage a amplifying and its integrator held. The
    readings move from [40, 120) us to [5, 85) us, and the step bench reads [5, 45) and
    [85, 125) us with the step near 50 us. ``make settled-run`` (at least 1 ms, tt and ss_cold
    sample 12) compares the bench's reading with the settled one.
17. The tails of g_in and g_fb keep their W/L but take four times the area (L 8 um instead of
    4 um, W doubled), which halves their current mismatch without costing top headroom. R2
    becomes nine 5 kOhm units, three in series of three in parallel, so it has the same unit as
    R1 and can share a common centroid with it.
18. The handover charge is cut at its two factors: the capacitance at sop and son, which the
    1 pF common-mode compensation capacitors dominate, and the mid_stage offset, which the
    incoming stage meets at the Miller input. The common-mode loop is compensated where the
    differential signal does not pass, and the mid_stage input pair grows in area. The dump
    phase still shorts sop to son, and no phase line is added.
19. The offset bench prints ``handover_mv``, the largest step of out - ref at a handover over
    its runs, for a row of the project (at most 10 mV). The model bench prints ``clocked_nv``,
    the model's white input noise of the clocked amplifier, for a row of the project (at most
    60 nV/rtHz at every corner).
20. The stage bench runs under 10 s, so that its 144 runs over 12 samples fit the CPU budget.
21. The worst pair of common modes of a sign-off run is repeated at a relative tolerance of
    1e-5 and a charge tolerance of 1e-14 C (``make cmrr-run``), and the CMRR is stated as a
    bound where the two readings differ by more than the figure resolves.

Findings on the slow-loop change
--------------------------------

One reader with no part in points 14 to 21 worked them at the worst corners before the design
work, by hand from the netlists and documented figures and with cell testbench runs on scratch
copies of the schematic. It ran no whole-circuit transient and no extracted stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With only xtail_in and xtail_fb at L = 8 um and twice the width, the tails no longer
       mirror the 4 um diode xdp: stage_headroom read -345.7 mV at ss_cold and g_in fell from
       85.4 to 63.4 uS at ff_low_supply, with the summing-node common-mode loop lost
     - serious
     - Every source unit of the stage's ibp mirror (the diode xdp, the tails, the g_AZ and
       booster tails, the fixed top sources and the fold reference current) is 8 um long at
       the same W/L. The long sources fall 1.5 to 4% short of their ratio at their low V_SD, so
       the fold sinks are sized for 97.5% of the sources' sum
       (``doc/notes/tail-unit-length.rst``, ``doc/notes/source-unit-shortfall.rst``)
     - Row gain_ratio of ``signoff/pp_stage.toml`` over 12 samples: 1.08% worst against
       1.60% before; stage_headroom (31.8 mV), nulling_range and stage_tail_match at every
       crossing (``make crossings``, ``doc/crossings.rst``)
   * - G2
     - With xcc_p and xcc_n cut to 50 fF the summing-node common-mode loop kept 9.7 deg at
       4.84 MHz (ss_cold) and 6.0 deg (ff_low_supply) with dm closed, and moving the
       capacitance to cmc gave -1.2 deg; sop and son are the dominant pole, and no node there
       carries the common mode without the differential signal
     - serious
     - xcc_p and xcc_n stay at 1 pF. The handover charge is cut through the mid_stage offset
       (point 18)
     - Row handover of ``signoff/yarrow.toml`` and the offset row: handover steps of at
       most 2.62 mV and offsets of at most 3.51 uV over 12 samples a corner
   * - G3
     - ivlng gives the operating point no value, so with the reset wrapper the operating point
       of a settled deck would be the reset state with the main loop at a rail, and the
       generator can reach count 8 only through reset
     - serious
     - The wrapper built with ``SETTLED_START`` inverts the lines of count 8 (a_in, a_op, b_zr,
       b_nl) and loads the counter, synchroniser and line registers of count 8 directly; the
       default build still starts from reset, which the reset test and the power-up run use
     - ``benches/measure.py`` fails any step, offset or dc run that does not start with a_op
       high and a_on low (``tests/test_measure.py``); ``make settled-run``
   * - G4
     - 22 units of C_AZ leave 48% per phase at ff_hot (MIM 12% low, g_AZ 3.5% high), under
       the half that point 14 requires
     - minor
     - 28 units a side, from convergence runs of the 9-unit loop at the three corners
       (0.21, 0.28 and 0.14 left per phase); ff_hot needs 2.84 times the capacitance
     - ``make convergence-run``: 0.609, 0.669 and 0.535 left at tt, ss_cold and ff_hot
       (``doc/runs.rst``)
   * - G5
     - At ss_cold the reset time constant grows to about 20 us, so a reset that leaves today's
       3.8 uV at the reading needs about 110 us, and the output would be valid only at 154 us
     - serious
     - The specification asks for every chop period within 20 uV, not for today's residual. A
       70 us reset leaves about 190 uV at release, which the chop average and the running loop
       bring to 6.9 uV in the first valid chop period, so no C_AZ section is switched
     - ``make powerup-run``: valid at 113.8 us after the supply ramp starts, chop periods 6.93,
       3.44 and 1.86 uV (``doc/runs.rst``)
   * - G6
     - With the CPU that CI logged, scaled to the shorter runs, the sign-off comes to 211 to
       215 CPU-minutes against 180: offset 73, stability 61, stage 24 at the planned 10 s,
       model 23, noise 15, dc 10 to 14, step 3 to 5, and 129 more operating-point processes
     - minor
     - KLU in the step, offset and dc transients (about 40% less CPU on the extracted stages,
       the reading moved by 0.001 uV, the 1 uV read-back held); the stage, stability and noise
       benches solve fewer operating points with ``noopiter`` and ``itl2=15``, which cut a
       stage run from 37 to 8 s, a stability run from 101 to 35 s and a noise run from 33 to
       15 s with their figures unchanged. The whole ``.ci/run`` took 135.8 and 117.7 CPU-minutes
       in two runs (``doc/cpu.rst``)
     - ``doc/cpu.rst``, with the allotments and the CPU time of ``.ci/run``

Third review of the signed-off amplifier
----------------------------------------

These findings came from a review of the amplifier as signed off at commit 94aea7c. D1 to D5
are closed by points 14 to 21 and the findings G1 to G6, and V1 to V4 (the model's parameters
and its noise reading) by the model's rebuild below. L1 to L5 (the drawn stage's matching and
its script) are open, and stand in ``signoff/pending`` under a key of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The nulling loop left 21% of an error after each zeroing phase, so it was fast, and the
       model put the white noise of the clocked amplifier at 62.8 (tt), 60.6 (ss_cold) and
       60.8 (ff_hot) nV/rtHz against 54.0 from .noise of one phase
     - serious
     - C_AZ of 28 units a side (point 14, G4); reset stays the fast mode (point 15, G5); the
       whole-circuit benches start from the integrators' settled state (point 16, G3)
     - Row clocked_noise (model bench, every corner): 54.0 (tt), 54.7 (ss_cold) and
       50.2 (ff_hot) nV/rtHz; ``make convergence-run``,
       ``make powerup-run`` and ``make settled-run`` (``doc/runs.rst``)
   * - D2
     - g_in and g_fb had separate 4 um tail mirrors and R2 was one unit, so two mismatch
       samples of the extracted stage read gm ratio errors up to 1.60% at tt
     - serious
     - Every source unit of the stage's ibp mirror 8 um long at the same W/L, fold sinks
       trimmed for the shortfall of the long sources (G1); R2 as nine units of R1's size
     - Row gain_ratio of ``signoff/pp_stage.toml`` over 12 samples at every corner: 1.12%
       worst (ss_cold, 1.62 V, -40 C, sample 1)
   * - D3
     - Each incoming stage was pulled from zero to the Miller input's offset (6.1 mV at
       ss_cold sample 12) with the same sign in both chop states, which set the worst offset
       (11.6 uV) and dipped out - ref by about 2.5 mV at each handover
     - serious
     - The mid_stage input pair is 881 um2 and its fold sinks 8 um long, so its offset sigma
       fell from 1.99 to 0.66 mV (40 scratch operating points at ss_cold, schematic). The 1 pF
       summing-node capacitors stay (G2), and no dump level could be set with the existing
       phase lines (``doc/notes/mid-stage-offset.rst``)
     - Row offset over 12 samples a corner: 3.51 uV worst (ss_cold
       sample 12), so the stretch row of 5 uV is met in all 108 readings
   * - D4
     - The switching transient was read on nominal devices only, while the mismatch runs of
       the offset bench showed handover steps up to 4.3 mV
     - serious
     - The offset bench prints handover_mv for every run
     - Row handover of ``signoff/yarrow.toml`` (at most 10 mV, 12 samples a corner): 2.35 mV (tt), 2.62 mV
       (ss_cold) and 2.15 mV (ff_hot)
   * - D5
     - 137.3 dB of CMRR rested on a 0.014 uV step between two runs, finer than the tolerance
       was shown to resolve
     - serious
     - ``make cmrr-run`` repeats the sample with the lowest CMRR of a sign-off run at reltol
       1e-5 and chgtol 1e-14, and the figure is stated as a bound where the readings differ by
       more than it resolves
     - ``make cmrr-run`` (``doc/runs.rst``): 137.4 dB at the bench's
       tolerance and 151.2 dB at reltol 1e-5 on ss_cold sample 5, stated as at least 124 dB

Open findings of the third review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Id
     - Failing case
     - Status
   * - L1
     - Every g_in finger sits in the two outer wells and every g_fb finger in the middle one,
       so a parabolic gradient lands almost whole in g_in/g_fb
     - open (``signoff/pending``, review_l1_to_l5_open)
   * - L2
     - Nothing checks placement: a wrong letter in the finger pattern passes DRC, LVS and
       every row
     - open
   * - L3
     - Mates see unlike wiring (san 47.4 fF against sap 32.9 fF, son 98.4 against sop 91.4 fF)
     - open
   * - L4
     - ``layout/pp_stage.py`` is a general placer and channel router
     - open
   * - L5
     - g_AZ, the boosters, the sinks and the steering switches are not drawn matched
     - open

Model rebuilt from block runs, and the programmable gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The programmable gain follows the plan as reviewed (K5 of the review of the changed plan): the
units of every tap are listed beside the divider's devices, ref reaches the g_fb gates at R2's
own terminal, and a switch sits in series with the g_fb gates only. The figures below are from
``signoff sim signoff/yarrow.toml model`` at each corner and from the gains and stability
benches in the sign-off run of ``.ci/run`` in a fresh clone of commit 2428ce3, with the
ping-pong stages extracted and every other cell as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The model's gm, Miller and noise parameters came from one operating point of the whole
       loop, so its gain equalled the loop's by construction (99.93875 against 99.9387 at tt)
     - serious
     - ``model/params.py`` takes every parameter from a run of its own block (gain_div,
       pp_stage at its own balance, mid_stage with out_stage, null_int, and each block's
       .noise) and reads no whole-loop run (``doc/model.rst``, Parameters)
     - Row model_gain_match: 0.0093% (tt), 0.0150% (ss_cold), 0.0075% (ff_hot), model 99.9365
       against transistors 99.9458 at tt; row model_gain_match_gains at every gain: 0.083% at
       tt, worst at gain 10; ``tests/test_params.py``
   * - V2
     - The logic bench's level check followed the model's own gain, so a gain of 50 passed
     - serious
     - Every reading is judged against the nominal gain of the selected code within the
       specification's 2% and 20 uV, never against the model's gain or tolerance
     - Row logic_bench (13 readings, every code); ``tests/faults/tap_decode_swapped.patch``
       applied to a copy fails the bench with 5,132 failures
   * - V3
     - noise_1hz_ratio averaged 4 to 10 Hz of a 1.5 s record, where a 1/f density reads about
       0.16 of its 1 Hz value
     - serious
     - noise_1hz_ratio comes from the model's white and flicker parameters as its equations
       give them; ``make model-flicker`` runs a 12 s record and fits white plus 1/f over 0.5 to
       10 Hz
     - Row model_noise_stretch: 1.000 at every corner (analytic); the 12 s record of
       ``model/run.py flicker`` (the second step of ``make model-flicker``) read 1.062 on the
       parameters of the sign-off run at tt
       (``doc/model.rst``); ``tests/test_model.py`` injects a known flicker and reads it back
       within 10%
   * - V4
     - The stage offsets in the model were nanovolts, so its nulling range and convergence were
       never tried on a millivolt raw offset
     - serious
     - The model runs with the raw offsets of the worst of 12 mismatch samples of its block
       runs (stage a -2.45 mV, stage b -0.98 mV, null_int 8.9 and 5.2 mV at tt, sample 10),
       its integrators clip at az_limit, and the convergence from zero with a 70 us reset is a
       row
     - Row model_converge: 85 us (tt), 126 us (ss_cold), 40 us (ff_hot) against 200 us, with
       17.7% of az_limit used at tt
   * - Gain 10
     - At gain 10 the main loop crosses near 0.6 MHz and took 12 degrees from the Miller loop,
       which had 48.7 degrees at ff_hot, 85 C and 1.62 V
     - serious
     - A 10 kOhm zero resistor in series with C_M1 (``doc/notes/miller-margin-at-gain-10.rst``)
     - Rows phase_margin_gains (60.8 degrees worst) and loop_phase_margin_gains (63.6 degrees
       worst) at gains 10 and 1000
   * - Gain 10 spikes
     - At gain 10 a 1 V output step (90 mV in) carries spikes of about 23 mV at the phase edges
       and never settles within 2%
     - moderate
     - none yet (``doc/notes/gain-10-switching-spikes.rst``); no row of the specification binds
       at that gain
     - ``make gains-run`` (``doc/runs.rst``); listed in ``signoff/pending``
   * - E2
     - The locked row gain_ratio ran its samples at tt alone
     - moderate
     - The lock names the three corners, and the project's duplicate row gain_ratio_corners is
       gone
     - Row gain_ratio of ``signoff/pp_stage.toml``: 1.12% worst (ss_cold, 1.62 V, -40 C,
       sample 1)

Findings on the changed plan
----------------------------

The second review worked its cases on schematic cell runs, with vvg and vcmi at the divider
values. It ran no whole-circuit transient, and it did not check the mid_stage input common mode
while the output slews or the boosters with the real mid_stage as load.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tail cascodes match the pair currents, but g_in and g_fb work at different V_SD
       (0.15 V against 0.45 V at ff, 85 C and -0.1 V common mode), so g_in/g_fb - 1 is -2.35%
       there and the gain error exceeds 2%
     - serious
     - Input pairs 0.5 um long, where gm at a fixed current moves 0.3% over the V_SD range
       instead of 1.8% (``doc/notes/gain-common-mode.rst``). Drain cascodes do not fit at the
       bottom, and a fold reference that follows the input moves g_fb's V_SD by the same amount
     - Row gain_ratio of ``signoff/pp_stage.toml`` (``benches/stage.spice``, on the extracted
       stage, over the whole supply and temperature range) and the dc bench's gain_error row at
       three common modes
   * - S2
     - With vcmi = 5/18 VDD the integrator's output window at ff, 1.62 V and 85 C is 0.275 to
       0.571 V, so the nulling range is +/-6.1 mV against the 6.75 mV (4.5 sigma) of the plan,
       and the documented +/-7.7 mV used gate voltages the integrator cannot reach
     - minor
     - g_AZ degeneration in five units instead of eight; the range is read with the real
       integrator and set against the raw offset sigma of 100 mismatch samples
       (``doc/notes/nulling-range.rst``)
     - Row nulling_range of ``benches/blocks/blocks.toml`` at every corner and crossing
       (``make crossings``, ``doc/crossings.rst``), ``doc/headroom/pp_stage.rst``
   * - S3
     - The pp_stage headroom was read with vvg at 0.4 V, but the divider gives 0.36 V at 1.62 V;
       at ff, 85 C the fold-cascode margin falls to 7 mV and the stage output resistance to
       74 MOhm (budget 50 MOhm)
     - minor
     - vvg at 4.5/18 of the supply, fold reference lowered, fold cascodes widened
       (``doc/notes/fold-cascode-room.rst``)
     - Row stage_headroom of ``benches/blocks/blocks.toml`` (the bias cell's own currents and
       references) at every corner and crossing, ``doc/headroom/pp_stage.rst``
   * - S4
     - At tt the whole sign-off already costs 128 to 142 of the 150 CPU minutes of the plan,
       before the model, the logic and flow benches and the extracted stage
     - minor
     - The offset bench's tolerance (change 11); the lead stays at 40 us
     - ``doc/cpu.rst`` (``make cpu``) and the wall time of ``.ci/run``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - cmrr_db compared only the end points: offsets of 8, 2 and 8 uV at -0.1, 0 and 0.3 V give
       an unlimited figure while the pair (-0.1 V, 0 V) is at 84 dB
     - serious
     - cmrr_db is the lowest over every pair of the three common modes, from the signed offsets
       of one sample
     - ``tests/test_measure.py`` (end points that agree, unequal values in both orders, a
       missing and a garbled input); the cmrr row
   * - C2
     - No least reset time was given: with C_AZ discharged and reset released as soon as the
       bias is up, a 3 sigma stage is not nulled 40 us after release
     - serious
     - Reset must be held 40 us after the supply and bias are up; in reset both nulling loops
       run (``doc/runs.rst``)
     - ``make powerup-run``: supply from 0 V, C_AZ discharged, 4.5 mV written into a copy of
       the stage, release at the least time, offset within 20 uV in the first two chop periods

Repairs after the first landing
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Fix
     - Covered by
   * - The cell testbenches named the kit by an absolute path, and the ss_cold and ff_hot
       headroom decks were two copies of one bench
     - Every cell testbench is a signoff deck with the corner, supply and temperature as
       parameters (``benches/blocks/blocks.toml``); one headroom deck
     - ``make blocks`` at tt, ``make crossings`` at every corner and crossing
   * - ``benches/loops.spice`` repeats the wiring of the top, so a change to the top would not
       reach the stability and noise benches
     - A test compares the two after joining the nets of every loop break
     - ``tests/test_loops.py`` (with a swapped pair, a break left open and a missing instance)
   * - The input switches kick their charge into ref, which jumped by 3.6 mV at every handover,
       while transient_mv read the output alone
     - transient_mv reads out - ref; smaller input switches with slow gate drivers; the dc
       bench prints the ref pin's peak current and charge per edge
       (``doc/notes/ref-kick.rst``)
     - ``tests/test_measure.py``; the switching_transient row
   * - ``make`` needed matplotlib, which only ``.ci/run`` installed
     - The main job checks its Python packages and installs those missing
     - ``make deps``

Findings on the closing of the corners
--------------------------------------

The third review worked its cases on the changed circuit (points 7 to 12) at the worst corners,
with cell and whole-circuit runs on the schematic and on the extracted stage. It did not run the
mismatch offset bench on the extraction, the step and noise benches, or the dc bench at tt and
ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - On the extracted stage at ff_hot the switching transient is 2.51 mV and each switch edge
       moves 14.1 fC through ref, against 0.68 mV and 1.17 fC on the schematic, and the offset
       of a nominal sample is +2.0 uV against -0.09 uV. The extraction couples the input-switch
       gates to the g_fb gates unequally (6.8 fF from sc to gnf against 0.2 fF on the other side)
     - minor
     - The input switches are drawn as mirror images of their mates, and the switch-gate and
       driver tracks run in their own channel section, behind vss, away from the tracks of
       the transconductor gates and inputs. Every such coupling is now 0.022 fF or less, and
       at ff_hot the extraction reads 0.15 mV, 1.6 fC per edge and -0.12 uV
       (``doc/notes/layout-switch-coupling.rst``)
     - The switching_transient and offset rows on the extracted stages
   * - F2
     - The top headroom held at ss_cold only at the bias cell's own 3.2 uA: the cell testbench,
       with ideal 5 uA bias lines and vvg at 4/18 of the supply, read -12.5 mV on the g_in tail
       cascode at 0.31 V
     - minor
     - The headroom testbench takes its currents and references from the bias cell; the
       resistors-low crossing at ss, 1.62 V, -40 C is one of its corners
     - Row stage_headroom of ``benches/blocks/blocks.toml`` (``make crossings``)
   * - F3
     - With six degeneration units the nulling range at ff, 1.62 V, 85 C was 5.64 mV against
       4.5 sigma = 5.16 mV, a margin within the 7% standard error of a sigma from 100 samples
     - minor
     - Five units (change 8)
     - Row nulling_range of ``benches/blocks/blocks.toml``
   * - F4
     - The offset bench's CPU figures were schematic figures, while every amplifier run now
       simulates the extracted stage, at more than twice the cost of a time point
     - minor
     - The cost is measured on the extraction, alone and eight side by side
     - ``doc/cpu.rst`` (``make cpu``) and the wall time of ``.ci/run``

Findings of the real-number model
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The noise row reads .noise of one amplification phase (worst 54.0 nV/rtHz). The model,
       which samples and chops the stage noise as the phases do, puts the white input noise of
       the clocked amplifier at 60.6 nV/rtHz at tt (spectrum record; 60.5 to 62.8 nV/rtHz in
       the noise mode with seeds 1 to 3). The nulling loop leaves 21% of its input a zeroing
       phase (bandwidth near 11 kHz), so its held sample carries
       noise up to 25 kHz, which the chopping folds to DC, and the stage flicker (corner near
       5.8 kHz) folds down from 25 kHz
     - serious
     - The nulling loop is slow-settling, with C_AZ of 28 units a side (point 14 and D1), and
       the clocked noise is a row of the project
     - Row clocked_noise of ``signoff/yarrow.toml`` at every corner; the split into thermal,
       loop and folded flicker noise in ``doc/model.rst``
   * - M2
     - The first model left 24.2% of a displaced offset a zeroing phase where the transistors
       leave about 21%, so its records of convergence and folded noise were optimistic about
       the nulling loop's speed
     - minor
     - The right-half-plane zero of C_AZ in null_int is read from the block run as tau_int
       and shortens the loop's time constant while nl is closed; the model now leaves 21.2%
       (``doc/notes/model-nulling-zero.rst``)
     - The model's convergence record beside ``make convergence-run`` (``doc/model.rst``)
   * - M3
     - A linear model gives no integral nonlinearity, so its transfer record showed only
       rounding
     - minor
     - Each pair's quadratic and cubic terms come from a block sweep of -10 to 10 mV, and the
       model solves the loop's balance every window; 3.06 ppm of full scale at tt
     - The model's transfer record (``doc/model.rst``); ``tests/test_model.py``

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - A CMRR of 100 dB over (-0.1 V, 0 V) needs 1 uV agreement between runs
     - Each common mode runs in its own process with the same seed, at a tolerance that the
       read-back run shows sufficient
     - ``make readback-run`` (``doc/runs.rst``)
   * - The output floor equals ref, so a negative offset clips
     - Output linear down to 0.15 V at ss_cold and 1.62 V
     - ``doc/headroom/out_stage.rst``
   * - nl ended on the same edge as the input switches
     - nl ends one clock earlier and dm absorbs the input switching
     - ``tests/rtl/timing_gen_tb.sv``
   * - The offset bench cannot tell a settled nulling loop from a dead one
     - null_drift_mv printed; a transistor run from a 2 mV displacement shows convergence
     - ``benches/measure.py`` prints null_drift_mv; ``make convergence-run`` (``doc/runs.rst``);
       the logic bench checks every nl window against the phase table (``doc/logic.rst``)
   * - Each stage's gain window carries about 29% of the other stage
     - Gain read in the last 3 us of each window
     - ``benches/measure.py``, ``tests/test_measure.py``
   * - bias_ratio passes when the start-up branch never turns off
     - No figure while the start-up branch carries more than 1% of the reference current
     - ``benches/startup.spice``
   * - An asynchronous reset switches in and zr within a cell delay
     - Reset asserts asynchronously and releases on a clock edge; the output is valid 40 us
       after release
     - ``tests/rtl/timing_gen_tb.sv``
   * - The clocked-noise figures took the stage's flicker as 1/f from 1 Hz, though the kit's
       falls more slowly, and the gain-error column omitted its drive
     - The figures are stated as low and the column names its drive
     - ``doc/datasheet.rst``, ``doc/model.rst``
