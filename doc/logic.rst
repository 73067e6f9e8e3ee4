Timing generator verification and flow
======================================

The timing generator ``rtl/timing_gen.sv`` makes the 14 phase lines of the amplifier from the
3.2 MHz clock and ``rst_n``, as the phase table of the reference manual gives them. It is
simulated in Icarus by three testbenches that share one reference model of the phase table, and
it is taken from RTL to a routed layout by the kit's stock OpenROAD flow on sky130hd. The sign-off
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
     - reset from time zero, release off the clock edges, 460 clocks, reset entry while running,
       140 clocks
     - any mismatch of the reference model
   * - ``benches/logic/reset_tb.sv``
     - ``benches/logic.py``
     - seven reset entries, listed below
     - any unknown on ``ph`` from the first reset entry on, any mismatch of the reference model
   * - ``benches/logic/logic_tb.sv``
     - ``benches/logic.py``
     - the model ``model/yarrow_cfia.sv`` driven by the timing generator at five DC inputs
     - an output outside the model's tolerance, any mismatch of the reference model

Reset test
~~~~~~~~~~

The clock is unknown for the first 2 us, as at power-up, and then runs at 3.2 MHz. From the
first reset entry on, ``ph`` is sampled every quarter clock, 1 ps after every change and 1 ps
after every reset entry, and each line that is x or z counts as one unknown. The test prints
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

The timing generator drives the 14 phase lines of the real-number model. Reset is held for
10 us and released off the clock edges. The differential input then steps through the levels
below, split evenly about 0 V (``inp`` = +vd/2, ``inn`` = -vd/2), with ``ref`` at 0.2 V. Each level
lasts 120 us. The output is averaged over the last 80 us of it, two whole chop periods, so the
first reading starts 40 us after release.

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

A level fails when the average of out - ref differs from 100 vd by more than the model's own
``tolerance``, read just before the next level is applied, or when that tolerance is not a
positive value below 1 V. The model steps once per phase window and holds ``out`` at the value
that ends each window. The average is therefore integrated window by window from the model's
closed-form output (its ``stepped`` event, window bounds and ``area`` function), and the next
level's input step ends the last window of a reading. The model runs with its noise on,
``+seed=1`` and ``+az_start=0`` (C_AZ starting settled).

The model's tolerance includes its own gain's departure from 100, so this check does not judge
the amplifier's gain. It judges that the phase lines drive the amplifier as intended. A scratch
run of the bench that compared the output with a gain of 98 instead of 100 failed three of the
five levels, so an error of 2% at the output is seen; no run with a broken phase sequence has
been made for the level check alone. The gain is judged by the rows gain_error and function on
transistors, and the model's gain by model_gain_match.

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
fails, a figure line is missing or repeated, fewer than five levels were read, or a testbench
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
the flow run below gave a setup slack of 153.18 ns and 153.56 ns and a hold slack of 0.20 ns and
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

Results
-------

The flow figures come from ``signoff sim signoff/yarrow.toml flow --corner tt``, which ran
``flow/run.py`` once in ``build/signoff/yarrow.sim.flow/spec/flow/tt``. The routed layout holds
142 standard cells besides taps and fill (35 registers and 16 hold buffers among them) at 56%
utilisation. The run took 1 min 54 s of wall time and 117 s of CPU on one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - setup slack
     - 153.18 ns
     - recovery of a falling-edge register from the synchroniser, slow corner
   * - hold slack
     - 0.11 ns
     - removal of a register from the synchroniser, fast corner
   * - slack_ns
     - 0.11 ns
     -
   * - routing DRC, DRC, antenna
     - 0, 0, 0
     -
   * - violations
     - 0
     -

The logic figures come from the sign-off run of ``.ci/run`` in a fresh clone of commit 02209a4
(``doc/cpu.rst``). The model's parameters were made by ``model/params.py`` from block runs at tt
with the extracted ping-pong stage and the other cells as schematics, so the levels below are
figures of the model. The bench took 59 s of wall time, nearly all of it in the block runs.

.. list-table::
   :header-rows: 1

   * - Level vd (mV)
     - out - ref (mV)
     - Error (mV)
     - Tolerance (mV)
   * - 0
     - 0.2543
     - 0.2543
     - 2.8786
   * - 1
     - 99.4572
     - -0.5428
     - 2.9383
   * - 5
     - 500.2453
     - 0.2453
     - 3.1803
   * - 10
     - 999.0904
     - -0.9096
     - 3.4910
   * - 2
     - 199.6565
     - -0.3435
     - 2.9983

The reference model made 72,436 checks in the bench around the model and 16,920 in the reset
test, with no mismatch, and the reset test found no unknown in 3,806 samples over seven reset
entries. The bench printed ``failures = 0`` and ``reset_unknowns = 0``. The flow's figures in
the same run were the same as above (setup 153.18 ns, hold 0.11 ns, no violation), in 96 s of
wall time.

With ``tests/faults/logic_no_break.patch`` applied to a copy of the project, the same sign-off
run read ``failures = 21`` and caught the fault. The bench around the model counted
15 mismatches and the reset test 6, each one stage a's op line high in the first half clock of
n = 0, where dm has just fallen.
