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
     - Every whole-circuit bench reads from 40 us after release
     - Windows in ``benches/measure.py``, checked by ``tests/test_measure.py``
   * - R6
     - 108 offset transients at 90 s each exceed the CPU budget
     - serious
     - At most 60 s a 120 us transient, the clock kept inside the digital simulation, faults
       on short benches, a model stepping once a phase window
     - ``doc/cpu.rst`` records the CPU time of each bench
   * - R7
     - A 100 us step run averages the settling tail into step_v
     - serious
     - 160 us run, windows [40, 80) and [120, 160) us, step near 85 us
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

The first transistor-level cut departs from the reviewed plan in these points, which went to a
second review:

1. Bias is distributed as currents. Every cell receives 5 uA into an nMOS diode (``ibn``) or
   has 5 uA drawn from a pMOS diode (``ibp``) and makes its own cascode and gate voltages. The
   references vvg and vcmi come from a resistor divider of the supply, 4/18 and 5/18 of VDD, so
   the summing nodes and virtual grounds sit at 0.36 V at 1.62 V and 0.44 V at 1.98 V, and the
   nulling integrators' output common mode at 0.45 to 0.55 V.
2. The input pairs are pfet_01v8 with L = 0.25 um and W = 444 um (111 um2 a device), chosen
   from the gm/ID tables because lvt devices leave no fold node at ff_hot and longer standard
   devices leave no room for a cascoded tail at ss_cold. g_in and g_fb are near 90 uS.
3. The nMOS fold cascodes are gain-boosted, each booster compensated by 0.5 pF, because a plain
   cascode under a 0.4 V output gives only about 8 MOhm.
4. Each nulling integrator has C_AZ from each output to the input of its own side, and 1.7 pF
   from its input pair's tail node to vss, which keeps its common-mode loop stable while nl is
   open and the inputs float.
5. C_M2b runs from the non-inverting input of mid_stage to vss.
6. In the whole-circuit benches the d_cosim outputs follow their clock edge by 60 ns and the
   time step is at most 50 ns. The offset and dc benches run one ngspice process per input
   condition, each with the same seed, because d_cosim runs once per process.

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
     - *open*: hold g_in/g_fb within 0.3% from -0.1 to 0.3 V (drain cascodes on the pairs or a
       fold reference that follows the input common mode)
     - The dc bench now reads the gain at -0.1, 0 and 0.3 V and shows 2.42% at ff_hot;
       gain_error stands in ``signoff/pending``
   * - S2
     - With vcmi = 5/18 VDD the integrator's output window at ff, 1.62 V and 85 C is 0.275 to
       0.571 V, so the nulling range is +/-6.1 mV against the 6.75 mV (4.5 sigma) of the plan,
       and the documented +/-7.7 mV used gate voltages the integrator cannot reach
     - minor
     - *open*: widen the range (g_AZ/g_in near 1/40, or vcmi held near 0.5 V at 1.62 V)
     - *open*: the crossing runs and the convergence run at that corner (``signoff/pending``)
   * - S3
     - The pp_stage headroom was read with vvg at 0.4 V, but the divider gives 0.36 V at 1.62 V;
       at ff, 85 C the fold-cascode margin falls to 7 mV and the stage output resistance to
       74 MOhm (budget 50 MOhm)
     - minor
     - *open*: rerun the headroom decks with the divider's vvg and vcmi, and keep vvg at 0.4 V
       or more at 1.62 V
     - *open*: the crossing runs (``signoff/pending``)
   * - S4
     - At tt the whole sign-off already costs 128 to 142 of the 150 CPU minutes of the plan,
       before the model, the logic and flow benches and the extracted stage
     - minor
     - *open*: cut the offset bench's cost before extraction lands
     - ``doc/cpu.rst``

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failing case
     - Fix
     - Covered by
   * - A CMRR of 100 dB over (-0.1 V, 0 V) needs 1 uV agreement between runs
     - cmrr_db over -0.1 and 0.3 V, offset bench at reltol 1e-5, each common mode run in its own
       process with the same seed
     - ``benches/offset.spice``; the 1 uV read-back run is *open*
   * - The output floor equals ref, so a negative offset clips
     - Output linear down to 0.15 V at ss_cold and 1.62 V
     - ``doc/headroom/out_stage.rst``
   * - nl ended on the same edge as the input switches
     - nl ends one clock earlier and dm absorbs the input switching
     - ``tests/rtl/timing_gen_tb.sv``
   * - The offset bench cannot tell a settled nulling loop from a dead one
     - null_drift_mv printed; a transistor run from a 2 mV displacement shows convergence
     - ``benches/measure.py`` prints null_drift_mv; the convergence run is *open*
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
