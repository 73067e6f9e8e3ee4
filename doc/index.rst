yarrow-sense reference manual
=============================

yarrow-sense is a current-feedback instrumentation amplifier for the low-side battery
current-sense channel, built on the SKY130 1.8 V devices. It amplifies 0 to 10 mV by 100 around
a 0.2 V reference, with an input common mode from -0.1 to 0.3 V. Two identical input stages
take turns in the signal path. While one amplifies, the other is auto-zeroed by an active
nulling integrator that drives a small transconductor g_AZ, and each stage is inserted with
alternating polarity, so it is chopped at 25 kHz, half the 50 kHz auto-zeroing frequency.
Dump phases keep the switching transients of each stage away from the output. The scheme
follows Pertijs and Kindt, "A 140 dB-CMRR Current-Feedback Instrumentation Amplifier Employing
Ping-Pong Auto-Zeroing and Chopping", Sections IV-B and V.

Cells
-----

Every cell is one hand-written SPICE subcircuit in ``ip/``. The sizes come from
``design/size.py``, which reads the gm/ID tables that ``design/gmid.spice`` makes at tt,
ss_cold and ff_hot, and ``tests/test_sizes.py`` checks that the netlists carry exactly those
sizes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Ports
     - Contents
   * - pp_stage
     - 2
     - vdd vss inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn ibp
     - nMOS input switches and chopper, pfet_01v8 g_in and g_fb pairs with cascoded tails, lvt
       g_AZ pair with resistor degeneration, folded cascode with gain-boosted nMOS cascodes,
       nMOS steering switches, switch drivers
   * - cmfb
     - 2
     - vdd vss sop son cmc ibp vvg
     - differential-difference sensing of the summing-node common mode against vvg
   * - null_int
     - 2
     - vdd vss inp inn outp outn ibn ibp vcmi
     - fully differential folded-cascode integrator, C_AZ of 48 pF a side (28 units of 29 x 29 um) on cap_mim_m3_1, own
       output common-mode feedback against vcmi
   * - mid_stage
     - 1
     - vdd vss inp inn out2 cm2 ibn ibp
     - lvt pMOS input stage g2, global Miller capacitors C_M2
   * - out_stage
     - 1
     - vdd vss in out ibn ibp
     - class-AB output stage g3 with local Miller capacitor C_M1 and a 10 kOhm zero resistor
       in series with it
   * - bias
     - 1
     - vdd vss ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb ibn_m ibp_m
       ibn_o ibp_o vvg vcmi
     - beta multiplier on res_high_po with start-up, 14 cascoded 5 uA outputs, vvg and vcmi
   * - gain_div
     - 1
     - vss top fb bot g10 g20 g50 g100 g200 g500 g1000
     - 136 res_high_po units of 5 kOhm, 500 kOhm from top to bot, a tap for each gain
       (units in parallel for the taps of 200 to 1000) and an nMOS switch from each tap to fb

The top ``ip/yarrow_cfia.spice`` only wires the cells. Its ports are
``vdd vss inp inn ref out`` followed by the 14 phase lines
``a_in a_zr a_ci a_dm a_op a_on a_nl b_in b_zr b_ci b_dm b_op b_on b_nl`` and the seven tap
lines ``g10 g20 g50 g100 g200 g500 g1000``.

Bias currents are distributed as currents. A port named ``ibn`` receives 5 uA from a pMOS
cascode mirror of the bias cell into an nMOS diode of the cell, and a port named ``ibp`` has
5 uA drawn from a pMOS diode of the cell by an nMOS cascode mirror. Each cell makes its own
cascode and gate voltages from these. ``vvg`` (0.45 V at 1.8 V, the common mode of the summing
nodes and both virtual grounds) and ``vcmi`` (0.5 V, the output common mode of the nulling
integrators) are 4.5/18 and 5/18 of the supply and drive gates only.

Polarity
--------

With ``in`` and ``op`` asserted and ``ci`` low, a positive ``inp - inn`` drives differential
current out of the stage into ``midp``, and a positive ``fb - ref`` does the opposite. With
``ci`` and ``on`` asserted the input chopper and the output steering both cross, so the sign at
``midp``/``midn`` is the same. Raising ``azp - azn`` pushes current out of ``sop``, and current
into ``null_int.inp`` makes ``outp - outn`` fall, so the nulling loop is negative feedback. The
output rises when ``midp`` rises above ``midn``.

Phases
------

``rtl/timing_gen.sv`` counts n = 0 to 63 on the 3.2 MHz clock. A line active for [s, e) falls on
the rising edge that starts count e and rises on the falling edge half a clock after count s
starts, so every change breaks before it makes by 156 ns.

.. list-table::
   :header-rows: 1

   * - Line
     - Stage a active for n in
     - Stage b active for n in
   * - op (ci low) or on (ci high)
     - [0, 32)
     - [32, 64)
   * - in
     - [62, 64) and [0, 32)
     - [30, 64)
   * - zr
     - [32, 62)
     - [0, 30)
   * - dm
     - [61, 64) and [32, 34)
     - [29, 32) and [0, 2)
   * - nl
     - [34, 61)
     - [2, 29)
   * - ci
     - toggles at n = 48
     - toggles at n = 16

``rst_n`` asserts asynchronously and is released through a two-flop synchroniser. In reset both
stages are zeroing (zr and nl high, every other line low). After release the count starts at
n = 61, stage a follows the table and stage b stays zeroing until n = 0. The output is valid
40 us after release.

Programmable gain
-----------------

The gain is 10, 20, 50, 100, 200, 500 or 1000, chosen by the code on ``gain[2:0]`` of
``timing_gen`` (0 to 6 in that order, 7 gives 100). The generator registers the code and raises
one tap line, which closes the switch between that tap of gain_div and fb. fb drives only the
g_fb gates through the input switches, so no divider current flows through a tap switch, and
ref reaches the g_fb gates at R2's own terminal. Reset selects a gain of 100, and every row of
the specification is read there. A change of code while running moves the tap lines three to
four clocks later, breaking before it makes by half a clock, and the output is valid again
300 us after the change (``doc/logic.rst``, ``doc/model.rst``). At gain 1000 the main loop is ten
times slower than at gain 100, and at gain 10 ten times faster, which the zero resistor of C_M1
makes stable (``doc/notes/miller-margin-at-gain-10.rst``).

Above the gain-100 tap the units are in series. Below it they form groups in parallel: 2 units
down to the gain-200 tap, 10 and then 5 down to the gain-500 tap, 10 down to the gain-1000 tap
and 10 down to ref.

.. list-table::
   :header-rows: 1

   * - Gain
     - Tap (kOhm above ref)
     - Units between the tap and ref
   * - 10
     - 50
     - xr_91 to xr_136
   * - 20
     - 25
     - xr_96 to xr_136
   * - 50
     - 10
     - xr_99 to xr_136
   * - 100
     - 5
     - xr_100 to xr_136
   * - 200
     - 2.5
     - xr_102 to xr_136
   * - 500
     - 1
     - xr_117 to xr_136
   * - 1000
     - 0.5
     - xr_127 to xr_136

Nulling loop
------------

The nulling loop is slow-settling. Each zeroing phase holds nl for 27 clocks (8.44 us) and
leaves 0.61 of an error at tt, 0.67 at ss_cold and 0.53 at ff_hot, a loop time constant of 17,
21 and 13 us (``make convergence-run``, ``doc/runs.rst``). Its noise is therefore sampled over
a bandwidth well below f_AZ/2 and the chop at 25 kHz moves it away from DC. Reset is the fast
mode of the loop, because nl is held in reset and each loop integrates continuously, 64/27
times faster on average than in operation. Reset must be held 70 us after the supply and bias
are up, and the output is valid 40 us after release.

Testbenches
-----------

Whole-circuit decks include ``benches/harness.spice``. It drives the phase lines through
``sky130_fd_sc_hd__buf_2`` cells on their own supply, feeds the inputs through 1 kOhm and loads
the output with 20 pF. The timing generator runs through d_cosim on Icarus
(``benches/cosim/timing_cosim.sv`` keeps the clock inside the digital simulation), included
either from reset (``benches/cosim/reset.spice``) or from the settled start
(``benches/cosim/settled.spice``).

The step, offset and dc benches start from the settled state of the nulling integrators. For
each input condition ``benches/variants.py`` first runs ``benches/hold.spice``, whose operating
point is the reset state with both loops nulling at that condition's common mode, and reads
both integrators' nulled levels. The bench's own deck then holds stage a's integrator nodes
(azpa, azna, intpa, intna) at those levels with ``.ic``, which ngspice applies to the operating
point only. With the timing generator built with ``SETTLED_START``, the phase lines at the
operating point are those of count 8 (stage a amplifying straight, stage b nulling), so the
operating point is the closed loop with stage a's integrator held, and the generator starts at
count 8 with no reset sequence. The measurement checks that each run starts with a_op high and
a_on low. The readings begin after a lead of 5 us. The step, offset and dc decks integrate with gear
at a relative tolerance of 1e-3, a charge tolerance of 1e-13 C and a largest time step of
100 ns. The d_cosim outputs are given a delay of 120 ns, longer than the largest time step,
because Icarus cannot go back in time when ngspice rejects a step that it has already simulated
past.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Prints
   * - step (``benches/variants.py step``)
     - 125 us, 10 mV step at 0 V common mode at 50.08 us
     - step_v (mean over [85, 125) us less mean over [5, 45) us), settle_us (from the step
       until the output last leaves 20 mV around its final value)
   * - offset (``benches/variants.py offset``)
     - 85 us at common modes -0.1, 0 and 0.3 V, gear at reltol 1e-3 and chgtol 1e-13, one
       ngspice process each with the same seed
     - offset_uv (one a common mode, mean over [5, 85) us referred to the input by 100),
       handover_mv (one a common mode, the largest deviation of out - ref within 5 us after a
       handover from its mean over the 1 us before), cmrr_db (the lowest over the three pairs
       of common modes of their spacing over the change of the signed offset between them),
       null_drift_mv
   * - dc (``benches/variants.py dc``)
     - 85 us at 1 mV and at 9 mV, at common modes 0, -0.1 and 0.3 V
     - gain_error_pct (one a stage and common mode, last 3 us of every window in which the
       stage drives mid_stage), transient_mv (peak deviation of out - ref from its mean at
       1 mV and 0 V), supply_ua, and ref_peak_ua and ref_charge_fc (the ref pin's current at
       the phase edges, judged by no row)
   * - stability (``benches/stability.spice``)
     - AC of each stage in each chop state with the other stage nulling, loops broken by 0 V
       sources at leaf ports (``benches/loops.spice``), the amplifying stage's integrator held at
       its zeroing operating point
     - pm_main_deg (main loop at gain_div.top), pm_loop_deg (Miller loop at mid_stage.cm2, both
       summing-node CMFB loops at cmfb.cmc, the nulling loop at null_int.outp/outn)
   * - startup (``benches/startup.spice``)
     - bias with its loads, supply ramps of 1 us and 1 ms
     - bias_ratio
   * - noise (``benches/noise.spice``)
     - .noise at 10 kHz and 25 kHz of the amplification phase of each stage
     - white_nv (input-referred .noise total less every flicker generator), chop_nv (total at
       25 kHz)
   * - gains (``benches/gains.py``)
     - the tap lines that the timing generator raises for each code (Icarus), operating points
       of the closed loop with stage a amplifying and its integrator held at 0.1/G and 0.9/G V
       at every gain G, and clocked runs of the dc deck at gains 10 and 1000
     - gain_error_pct (one a gain), static_clocked_pct (the operating points against the
       clocked runs)
   * - model (``benches/model.py``)
     - block runs of the cells for the model's parameters, the model in Icarus, the offset
       deck at 1 mV and 9 mV, and the operating points of the gains bench
     - gain_match_pct (the model's closed-loop gain against the transistors' at gain 100),
       gain_match_gains_pct (against the operating points at every gain), noise_1hz_ratio
       (the model's input noise at 1 Hz over its white level, from its parameters),
       clocked_nv (the model's white input noise of the clocked amplifier, row
       clocked_noise), converge_us (row model_converge) (``doc/model.rst``)
   * - logic (``benches/logic.py``)
     - the timing generator around the model, and its reset test, in Icarus
     - failures, reset_unknowns (``doc/logic.rst``)
   * - flow (``flow/run.py``)
     - the stock OpenROAD flow on the timing generator for sky130hd, slow and fast corners
     - slack_ns, violations (``doc/logic.rst``)

d_cosim starts its Verilog simulation once per ngspice process, so a deck can run one analysis
only. The step, offset and dc benches therefore run one process per input condition, each with
the same header and so the same mismatch sample. The noise of the clocked circuit is an estimate
from .noise, because ngspice has no periodic noise analysis and its devices are silent in a
transient.

Sign-off
--------

``signoff/yarrow.toml`` is the project's configuration for the sign-off command ``signoff``. It
includes the limits ``signoff/yarrow.limits.toml`` unchanged, lists the seven leaf cells, and
names every bench. Beside the specification's rows it holds rows of the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - clocked_noise
     - the model's white input noise of the clocked amplifier, every corner
     - at most 60 nV/rtHz
   * - handover
     - the largest step of out - ref at a handover, every mismatch sample of the offset bench
     - at most 10 mV
   * - gain_error_gains
     - gain error at every gain from operating points, every corner
     - at most 2%
   * - static_gain_check
     - operating-point gain against clocked runs at gains 10 and 1000, every corner
     - at most 0.5%
   * - phase_margin_gains, loop_phase_margin_gains
     - phase margins at gains 10 and 1000 over 1.62 to 1.98 V and -40 to 85 C, every corner
     - at least 50 deg
   * - model_gain_match_gains
     - the model against the operating points at every gain, tt
     - at most 0.3%
   * - model_converge
     - the model from both integrators at zero and a 70 us reset, on the raw offsets of the
       worst mismatch sample, until its offset stays within 1 uV of its settled value
     - at most 200 us
 The ping-pong stage is drawn (``layout/pp_stage.py``), and both stages of
every amplifier run simulate its extraction (capacitance only). The other cells are simulated
as schematics with estimated wire loads.

``signoff/pp_stage.toml`` signs off the drawn stage alone. It includes
``signoff/pp_stage.limits.toml`` unchanged, runs the kit's DRC in KLayout and Magic's full
rules, matches the layout against ``ip/pp_stage.spice`` in netgen, and holds the extraction to
the row gain_ratio with ``benches/stage.spice`` over 12 mismatch samples at every corner.
``signoff/pending`` lists what is not met or
not built yet, with the reason.

Each configuration plants faults that a designer could make, as patches under ``tests/faults/``
that signoff applies to a copy of the project. Each must turn its row from met to missed.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``divider_tap_off_by_one.patch``
     - the gain-100 switch wired to the tap of gain 50, so the gain is 50. The model's gain
       follows, because its divider ratios come from a run of gain_div alone
     - row function_tt (step bench, tt)
   * - ``startup_sense_wrong_gate.patch``
     - the start-up sense device on the pMOS diode instead of the core diode, so the injection
       stays off
     - row startup (the bias stays off at -40 C)
   * - ``logic_no_break.patch``
     - stage a's op line rises on the edge where dm falls, a handover with no break
     - row logic_bench
   * - ``tap_decode_swapped.patch``
     - codes 0 and 1 swapped in the tap decode, so code 0 gives a gain of 20
     - row gain_error_gains (gains bench)
   * - ``layout_finger_wrong_pair.patch`` (``signoff/pp_stage.toml``)
     - one finger of the common-centroid array drains into the other pair's fold node
     - LVS

The cell testbenches of ``benches/blocks/`` run through ``benches/blocks/blocks.toml``, which
holds the cells' own design targets as rows and the crossings that the three corners leave out
(``make blocks`` at tt, ``make crossings`` at every corner, ``doc/crossings.rst``). They
simulate the schematic, which since the stage is drawn carries no wire load estimate for it.

Further documents: ``doc/datasheet.rst`` (the datasheet), ``doc/model.rst`` (the
real-number model and its records), ``doc/logic.rst`` (the timing generator's benches and
flow), ``doc/design_review.rst`` (review findings and what covers them),
``doc/headroom.rst`` (stacked nodes at ss_cold and ff_hot), ``doc/cpu.rst`` (run times),
``doc/runs.rst`` (recorded runs outside the sign-off), ``doc/crossings.rst`` (the cell
testbenches at the crossings), and the notes of design failures in
``doc/notes/``.
