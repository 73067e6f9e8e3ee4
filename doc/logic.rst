Timing generator verification and flow
======================================

The timing generator ``rtl/timing_gen.sv`` makes the 14 phase lines of the amplifier from the
3.2 MHz clock and ``rst_n``, as the phase table of the reference manual gives them, and the seven
tap lines of the gain divider from the code on ``gain[2:0]``. It is simulated in Icarus by three
testbenches that share one reference model of the phase table and one of the tap lines, and it
is taken from RTL to a routed layout by the kit's stock OpenROAD flow on sky130hd. The sign-off
configuration ``signoff/yarrow.toml`` runs both as command benches, ``logic`` and ``flow``. Neither
depends on an analog corner, so each runs once (``no_corners``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Prints
     - Row
     - Limit
   * - logic
     - ``python3 benches/logic.py``
     - failures
     - logic_bench
     - at most 0
   * - logic
     - ``python3 benches/logic.py``
     - reset_unknowns
     - logic_reset
     - at most 0
   * - flow
     - ``python3 flow/run.py``
     - slack_ns
     - flow_slack
     - at least 0 ns
   * - flow
     - ``python3 flow/run.py``
     - violations
     - flow_violations
     - at most 0

Gain code and tap lines
-----------------------

.. list-table::
   :header-rows: 1

   * - ``gain[2:0]``
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Gain
     - 10
     - 20
     - 50
     - 100
     - 200
     - 500
     - 1000
     - 100
   * - Tap line high
     - ``tap[0]`` (g10)
     - ``tap[1]`` (g20)
     - ``tap[2]`` (g50)
     - ``tap[3]`` (g100)
     - ``tap[4]`` (g200)
     - ``tap[5]`` (g500)
     - ``tap[6]`` (g1000)
     - ``tap[3]`` (g100)

The pins are asynchronous to the clock. They pass two registers, and a code is taken only when
the two registers agree on a rising edge, so a code caught while its bits change never reaches
the taps. Reset entry raises the gain-100 line at once and holds every gain register at code 3,
so a gain of 100 is selected until the code has been taken after release. A new code moves the
lines three to four clocks after it reaches the pins (about 1.2 us). The old line falls on a
rising edge and the new one rises on the next falling edge, so the tap switches break before
they make by half a clock, as the phase lines do. Reset entry while running is the one
exception: the gain-100 line rises as the old one falls, which does no harm because both stages
then zero with their g_fb gates on ref.

Reference model of the phase table
----------------------------------

``benches/logic/phase_reference.sv`` (module ``phase_reference``) follows the clock and
``rst_n`` and predicts every line. In reset both stages are zeroing. The count starts at
n = 61 on the third rising edge after release, stage b joins the table at n = 0, and ci
toggles at n = 48 for stage a and n = 16 for stage b. A line falls on the rising edge that ends
its window and rises on the falling edge half a clock after its window starts, while ci changes
on the rising edge.

Every line is compared with this prediction a quarter clock after each clock edge, and 1 ns
after ``rst_n`` falls, so a reset entry must reach the reset state at once. On every change of
``ph`` the model also checks, 1 ps later, that no two of dm, op, on and nl of a stage are high
together and that in and zr are never high together. The module counts its checks and
mismatches and prints the first 20 mismatches with the line, the count and the half clock.

Reference model of the tap lines
--------------------------------

``benches/logic/tap_reference.sv`` (module ``tap_reference``) follows ``clk``, ``rst_n`` and
``gain``. Its decode is a table of gains, not the generator's case statement. It checks that
the gain-100 line alone is high 1 ns after reset entry and a quarter clock after every edge in
reset, that the line of the code's gain alone is high a quarter clock after every edge once the
code and ``rst_n`` have stood still for eight rising edges, that no two lines are ever high
together and no line is ever unknown (1 ps after every change), and that no line rises within
0.9 of half a clock of a line falling, outside reset entry.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Run by
     - Stimulus
     - Fails on
   * - ``tests/rtl/timing_gen_tb.sv``
     - ``make rtl-test``
     - reset from time zero with code 6 on the pins, release off the clock edges, 460 clocks,
       every code changed between edges for 20 clocks each, a change on a clock edge, a code
       held for one clock, reset entry while running, 140 clocks
     - any mismatch of either reference model
   * - ``benches/logic/reset_tb.sv``
     - ``benches/logic.py``
     - seven reset entries, listed below, and every code changed in mid-window
     - any unknown on ``ph`` or ``tap`` from the first reset entry on, any mismatch of either
       reference model
   * - ``benches/logic/logic_tb.sv``
     - ``benches/logic.py``
     - the model ``model/yarrow_cfia.sv`` driven by the timing generator at five DC inputs at
       gain 100, then every code with a change in mid-window
     - an output outside the specification's gain error and offset, any mismatch of either
       reference model

Reset test
~~~~~~~~~~

The clock is unknown for the first 2 us, as at power-up, and then runs at 3.2 MHz. The gain pins
are unknown for the first microsecond and then carry code 5. From the first reset entry on,
``ph`` and ``tap`` are sampled every quarter clock, 1 ps after every change and 1 ps after every
reset entry, and each line that is x or z counts as one unknown. After the first release every
code from 0 to 7 is applied in turn, each a few clocks into stage a's steering window and a
third of a half clock after an edge. The test prints
``reset_unknowns``, the number of samples and resets, and the mismatches of the reference model.

.. list-table::
   :header-rows: 1

   * - Entry
     - Asserted
     - Released
   * - 1
     - at time zero, with the clock unknown
     - 10 clocks after the clock starts, 40 ns after a rising edge
   * - 2
     - mid-window, ten clocks into stage a's steering window, a quarter clock after a rising edge
     - 10 ns after the third rising edge
   * - 3
     - in the break of a handover, a quarter clock after op or on of stage a has fallen and
       before dm rises
     - on the next falling edge
   * - 4
     - on the rising edge that ends stage a's dm
     - 10 ns after the fourth rising edge
   * - 5
     - on a falling edge, 70 clocks after stage b's in rose
     - 30 ns after the second rising edge
   * - 6
     - 60 ns after a rising edge, for 40 ns, with no clock edge in the pulse
     - 100 ns after the rising edge
   * - 7
     - 20 ns after the first rising edge after release, while the synchroniser is still
       releasing
     - 50 ns after the second rising edge

The run ends 128 clocks, two periods of the table, after the last release.

Bench around the model
~~~~~~~~~~~~~~~~~~~~~~

The timing generator drives the 14 phase lines and the seven tap lines of the real-number
model. Reset is held for 10 us and released off the clock edges with code 3 on the pins. The
differential input then steps through the five levels below at a gain of 100, split evenly about
0 V (``inp`` = +vd/2, ``inn`` = -vd/2), with ``ref`` at 0.2 V. Each level is read over two whole
chop periods (80 us) after 40 us.

.. list-table::
   :header-rows: 1

   * - Level
     - 1
     - 2
     - 3
     - 4
     - 5
   * - vd (mV)
     - 0
     - 1
     - 5
     - 10
     - 2

Then every code from 0 to 7 is applied in turn, each a few microseconds off the phase edges and
so in the middle of a window, together with an input that gives 0.8 V of output for the even
codes and 0.2 V for the odd ones. Each is read over two chop periods from 300 us after the
change, the time after which the datasheet states a new gain valid.

A reading fails when the average of out - ref differs from G vd by more than 2% of G vd plus
G times 20 uV, the specification's gain error and offset at the nominal gain G of the selected
code. The model's own gain and tolerance play no part, so a model or a decode with the wrong
gain fails. The model steps once per phase window and holds ``out`` at the value that ends each
window, so the average is integrated window by window from its closed-form output (its
``stepped`` event, window bounds and ``area`` function), and a 1 nV nudge of ``inp`` at the end
of each reading ends the model's last window. The model runs without noise (``+noise=0``), with
``+az_start=0`` (C_AZ starting settled), so the check is deterministic.

The logic bench
---------------

``benches/logic.py`` works in ``$SIGNOFF_DIR`` (``build/logic`` outside signoff) and runs, in
order:

1. the reset test, compiled with ``iverilog -g2012 -Wall`` and run in ``vvp``;
2. ``python3 model/params.py --out $SIGNOFF_DIR/params``, the block runs that give the model's
   parameters at the typical corner through signoff's header and netlist (``--params FILE``
   takes an existing file instead);
3. the bench around the model with that parameter file.

It prints ``failures``, the failures of the bench around the model plus the mismatches of the
reference model in the reset test, and ``reset_unknowns``. It exits non-zero when a source file
is missing, Icarus fails to compile or a run ends with a non-zero status, the parameter run
fails, a figure line is missing or repeated, fewer than 13 readings were made, or a testbench
checked nothing.

Flow
----

``flow/run.py`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
WORK_HOME=FOLDER finish drc`` with ``TMPDIR=/tmp``, because yosys-abc can hang under a long
temporary path. FOLDER is ``$SIGNOFF_DIR`` under signoff and ``build/flow`` otherwise (``--work``
names another), and the flow's logs, reports and results of an earlier run there are removed
first. The flow's own files are used where they lie.

.. list-table::
   :header-rows: 1

   * - Setting (``flow/config.mk``)
     - Value
   * - PLATFORM
     - sky130hd
   * - SYNTH_HDL_FRONTEND
     - slang (Yosys's read_verilog -sv also reads the file, slang is the full SystemVerilog
       front end)
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - DIE_AREA, CORE_AREA
     - 70 x 70 um, core 54 x 54 um, so two met4 straps of the stock grid cross the core
   * - OR_SEED
     - 1
   * - NUM_CORES
     - 1

Both Liberty files come from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. Of the slow
and fast files near the 1.62 to 1.98 V supply range, ss at -40 C and 1.60 V is slower than ss at
100 C, and ff at -40 C and 1.95 V is faster than ff at 100 C. OpenSTA on the routed netlist of
a flow run before the gain register was added gave a setup slack of 153.18 ns and 153.56 ns and a hold slack of 0.20 ns and
0.30 ns for the two ss files, and a hold slack of 0.120 ns and 0.138 ns for the two ff files.

.. list-table::
   :header-rows: 1

   * - Constraint (``flow/timing_gen.sdc``)
     - Value
   * - clock ``clk``
     - 312.5 ns (3.2 MHz)
   * - clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - inputs
     - driven by ``sky130_fd_sc_hd__buf_4``
   * - outputs
     - 10 fF load, output delay 0 ns, so every line settles before the next rising edge
   * - ``rst_n``
     - one-period maximum delay without clock latency and no hold check, because it asserts
       asynchronously and is released through the synchroniser
   * - ``gain[2:0]``
     - the same as ``rst_n``, because the pins are asynchronous and pass two registers

``flow/run.py`` reads the figures from the reports of the run. A missing report or section, or
a line that cannot be read, stops it with a non-zero status.

.. list-table::
   :header-rows: 1

   * - Part
     - Report
     - Read
   * - setup slack
     - ``reports/.../6_finish.rpt``
     - least ``slack`` line of section ``finish report_checks -path_delay max`` (worst path of
       each group over both corners)
   * - hold slack
     - ``reports/.../6_finish.rpt``
     - least ``slack`` line of section ``finish report_checks -path_delay min``
   * - routing DRC
     - ``reports/.../5_route_drc.rpt``
     - one violation per ``violation type:`` entry, which must equal the last count of
       ``logs/.../5_2_route.log``
   * - DRC
     - ``reports/.../6_drc.lyrdb``
     - items of the KLayout report of the platform's DRC deck on ``6_final.gds``
   * - antenna
     - ``logs/.../5_2_route.log``
     - net violations of the last antenna check

``slack_ns`` is the lesser of the setup and hold slack, and ``violations`` the sum of the routing
DRC, DRC and antenna counts. The setup and hold slacks and each count are also written to
standard error.

Planted fault
-------------

``tests/faults/logic_no_break.patch`` lets stage a's op line bypass the half-clock delay as ci
does, so op rises on the same rising edge on which dm falls and the handover from dm to op has
no break. The configuration's ``[[fault]]`` entry holds it to the row logic_bench.

``tests/faults/tap_decode_swapped.patch`` swaps codes 0 and 1 in the tap decode, so code 0
selects a gain of 20 and code 1 a gain of 10. Its ``[[fault]]`` entry holds it to the row
gain_error_gains, whose bench reads the tap lines that the generator raises for each code.

Results
-------

The figures come from the sign-off run of ``.ci/run`` in a fresh clone of commit 2428ce3
(``doc/cpu.rst``). The flow gave a worst slack of 0.09 ns (hold, fast corner) and no routing,
DRC or antenna violation with the gain register and decode in place. The model's parameters were
made by ``model/params.py`` from block runs at tt with the extracted ping-pong stage and the
other cells as schematics, so the readings below are figures of the model.

.. list-table::
   :header-rows: 1

   * - Reading
     - out - ref (mV)
     - Error (mV)
     - Bound (mV)
   * - gain 100, 0 mV
     - -0.0005
     - -0.0005
     - 2.0
   * - gain 100, 1 mV
     - 99.9376
     - -0.0624
     - 4.0
   * - gain 100, 5 mV
     - 499.6867
     - -0.3133
     - 12.0
   * - gain 100, 10 mV
     - 999.3646
     - -0.6354
     - 22.0
   * - gain 100, 2 mV
     - 199.8758
     - -0.1242
     - 6.0
   * - code 0, gain 10, 80 mV
     - 799.0417
     - -0.9583
     - 16.2
   * - code 1, gain 20, 10 mV
     - 199.8730
     - -0.1270
     - 4.4
   * - code 2, gain 50, 16 mV
     - 799.4812
     - -0.5188
     - 17.0
   * - code 3, gain 100, 2 mV
     - 199.8754
     - -0.1246
     - 6.0
   * - code 4, gain 200, 4 mV
     - 799.5001
     - -0.4999
     - 20.0
   * - code 5, gain 500, 0.4 mV
     - 199.8740
     - -0.1260
     - 14.0
   * - code 6, gain 1000, 0.8 mV
     - 799.4559
     - -0.5441
     - 36.0
   * - code 7, gain 100, 2 mV
     - 199.8754
     - -0.1246
     - 6.0

The reference models made 463,114 checks in the bench around the model and 37,683 in the reset
test, with no mismatch, and the reset test found no unknown in 8,061 samples over seven reset
entries and eight code changes. The bench printed ``failures = 0`` and ``reset_unknowns = 0``.

With ``tests/faults/tap_decode_swapped.patch`` applied to a copy, the logic bench read
``failures = 5132`` on the parameters of the model bench at tt (a run outside the sign-off), and
the sign-off run caught the fault by the row gain_error_gains.

With ``tests/faults/logic_no_break.patch`` applied to a copy of the project, the sign-off run
of commit 02209a4 read ``failures = 21`` and caught the fault, and the run of commit 2428ce3
caught it again. In the run of commit 02209a4 the bench around the model counted 15 mismatches
and the reset test 6, each one stage a's op line high in the first half clock of n = 0, where
dm has just fallen.
