yarrow-sense datasheet
======================

yarrow-sense is a current-feedback instrumentation amplifier for the low-side battery
current-sense channel of a power-management chip, on the SKY130 1.8 V devices. It amplifies a
differential input of 0 to 10 mV by 100 around a 0.2 V reference, at an input common mode from
-0.1 to 0.3 V that includes ground. The gain can be set to 10, 20, 50, 100, 200, 500 or 1000,
and every figure of the specification is stated at a gain of 100, which reset selects. Two identical input stages are auto-zeroed in ping-pong by
slow active nulling loops, and each is chopped at 25 kHz, half the 50 kHz auto-zeroing
frequency. Dump phases between the zeroing and amplification phases keep the switching
transients away from the output, so an unsynchronised ADC sees a clean output. The input offset
is at most 20 uV in every mismatch sample with no trim. The scheme follows Pertijs and Kindt,
"A 140 dB-CMRR Current-Feedback Instrumentation Amplifier Employing Ping-Pong Auto-Zeroing and
Chopping", Sections IV-B and V.

The IP is the analog top ``yarrow_cfia`` (``ip/yarrow_cfia.spice``) and the timing generator
``timing_gen`` (``rtl/timing_gen.sv``), which makes its 14 phase lines from a 3.2 MHz clock and
its seven tap lines from the gain code.
A real-number model of the amplifier (``model/yarrow_cfia.sv``) serves for system simulation.

Block diagram
-------------

::

   inp,inn ─┬─► pp_stage a ──op/on──┐                         ┌──────── 20 pF
   fb,ref  ─┤      │  ▲ nl  ▲ cmc   ├─► mid_stage ─► out_stage ─► out ─┤
            └─► pp_stage b ──op/on──┘   (C_M2)        (C_M1)           │
                   │  ▲           ▲                                    │
          null_int a|b (C_AZ)   cmfb a|b          ref ◄─ gain_div ◄───┘ (fb tap)
   bias ─► every block             timing_gen (clk 3.2 MHz, rst_n) ─► 14 phase lines

Each ping-pong stage (pp_stage) holds the input chopper, the g_in and g_fb pMOS pairs, the
nulling transconductor g_AZ and a gain-boosted folded cascode. While one stage amplifies into
the Miller integrator (mid_stage and out_stage), the other is zeroed by its nulling integrator
(null_int), which drives g_AZ. The divider gain_div returns 1/G of the output to g_fb through
the switch of the selected tap.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Direction
     - Function
   * - vdd, vss
     - yarrow_cfia
     - supply
     - 1.62 to 1.98 V analog supply and ground
   * - inp, inn
     - yarrow_cfia
     - analog input
     - sense inputs, 0 to 10 mV differential, common mode -0.1 to 0.3 V
   * - ref
     - yarrow_cfia
     - analog input
     - 0.2 V reference; the output and the divider return to it
   * - out
     - yarrow_cfia
     - analog output
     - ref + G (inp - inn), into 20 pF
   * - a_in a_zr a_ci a_dm a_op a_on a_nl, b_in ... b_nl
     - yarrow_cfia
     - digital input
     - the 14 phase lines, from timing_gen through buffers on the digital supply
   * - g10 g20 g50 g100 g200 g500 g1000
     - yarrow_cfia
     - digital input
     - the tap lines, one high at a time, from timing_gen through buffers
   * - clk
     - timing_gen
     - digital input
     - 3.2 MHz clock
   * - rst_n
     - timing_gen
     - digital input
     - asynchronous reset, active low, released on a clock edge
   * - gain[2:0]
     - timing_gen
     - digital input
     - gain code: 0 to 6 give 10, 20, 50, 100, 200, 500 and 1000, 7 gives 100; asynchronous,
       registered after two agreeing samples
   * - ph[13:0]
     - timing_gen
     - digital output
     - the phase lines, bit i the i-th line above (a_in is bit 0, b_nl bit 13)
   * - tap[6:0]
     - timing_gen
     - digital output
     - the tap lines g10 (bit 0) to g1000 (bit 6)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Differential input
     - 0 to 10 mV, through a source of 1 kOhm a side
   * - Input common mode
     - -0.1 to 0.3 V
   * - Reference
     - 0.2 V
   * - Load
     - 20 pF
   * - Clock
     - 3.2 MHz, so the auto-zeroing frequency is 50 kHz and the chop frequency 25 kHz

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The stability,
start-up and noise rows also run at 1.62 and 1.98 V, each at -40 and 85 C, at every corner.

Timing
------

``timing_gen`` counts n = 0 to 63 on the clock. A line active for [s, e) falls on the rising
edge that starts count e and rises on the falling edge half a clock later than count s starts,
so every handover breaks before it makes by 156 ns.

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

In reset both stages are zeroing and the main loop is open. Reset is the fast mode of the
nulling loops, because nl is held and each loop integrates continuously. Reset must be held
for at least 70 us after the supply and the bias are up, so both nulling loops settle from a
discharged C_AZ, and the output is valid 40 us after release. Both times come from the power-up
run at ss_cold (``make powerup-run``, ``doc/runs.rst``, schematic), which starts from 0 V with
every C_AZ discharged and 4.5 mV written into both stages, and reads at most 6.80 uV in each of
the three chop periods from 117.1 us after the supply ramp starts.

In operation the nulling loops are slow-settling. A zeroing phase leaves 0.61 (tt), 0.67
(ss_cold) and 0.53 (ff_hot) of an error, so a change of the raw offset, for example with
temperature, is followed within a few auto-zeroing periods while the loops' noise stays
below f_AZ/2 (``make convergence-run``, schematic).

Programmable gain
-----------------

A new code reaches the tap lines three to four clocks after it reaches the pins, and the old
tap's switch opens half a clock before the new one closes. The output is valid again 300 us after
a change of code. The model's gain-change runs settle within 1% in at most 252 us (100 to 1000
at ss_cold, ``model/run.py gainstep``), and the logic bench reads every code from 300 us after
the change. The main loop's time constant scales with the gain, so the 1 V step settles in
13.3 us at 100 and 134 us at 1000.

.. list-table::
   :header-rows: 1

   * - Gain
     - Input for 1 V of output
     - Gain error, worst of three corners, inn at 0 V and inp driven, 0.1 to 0.9 V of output
     - Settling of a 1 V step to 2%, tt
     - Phase margin, main and internal loops, tt
     - White input noise, tt
   * - 10
     - 100 mV
     - 0.137%
     - not settled (spikes of 23 mV at the phase edges)
     - 66.5 and 72.0 deg
     - 53.7 nV/rtHz
   * - 20
     - 50 mV
     - 0.134%
     - 2.6 us
     - 78.7 and 76.2 deg
     - 50.3 nV/rtHz
   * - 50
     - 20 mV
     - 0.135%
     - 6.5 us
     - 85.6 and 79.0 deg
     - 48.0 nV/rtHz
   * - 100
     - 10 mV
     - 0.135%
     - 13.3 us
     - 87.8 and 79.9 deg
     - 47.1 nV/rtHz
   * - 200
     - 5 mV
     - 0.136%
     - 27.0 us
     - 88.9 and 80.4 deg
     - 46.7 nV/rtHz
   * - 500
     - 2 mV
     - 0.136%
     - 68.0 us
     - 89.6 and 80.7 deg
     - 46.4 nV/rtHz
   * - 1000
     - 1 mV
     - 0.136%
     - 134 us
     - 89.8 and 80.8 deg
     - 46.4 nV/rtHz

The gain error comes from the gains bench of the sign-off run named under Figures, from
operating points of the closed loop with stage a amplifying on the tap that the timing generator
raises for each code, worst at ff_hot for every gain. Clocked runs at gains 10 and 1000 agree
with those operating points within 0.25% (row static_gain_check). Settling, phase margin and
noise come from ``make gains-run`` at tt (``doc/runs.rst``), and the noise is the .noise
estimate of one amplification phase. Over 1.62 to 1.98 V and -40 to 85 C at the three corners
the main loop keeps at least 60.8 deg and every internal loop 63.6 deg at gains 10 and 1000
(rows phase_margin_gains and loop_phase_margin_gains, ff_hot, gain 10). The input and both
stages are extracted as above, every other cell is its schematic.

At gain 10 the divider's 45 kOhm tap adds noise, and the output carries spikes at the phase
edges that grow with the input, 2.7 mV at 10 mV of input and 23 mV at 90 mV
(``doc/notes/gain-10-switching-spikes.rst``), so a 1 V step never stays inside a 2% band. The
chop-averaged gain is unaffected. At gain 1000 the input range for 1 V of output is 1 mV, and
the 20 uV offset is 2% of it.

Figures
-------

Every row of the specification is listed below with its limit, its worst figure, and the
corner, supply, temperature and mismatch sample where that figure was read. The amplifier rows
run on transistors with both ping-pong stages simulated as the extraction of the drawn stage
(capacitance only) and every other cell as its schematic. The sign-off labels the rows of its
amplifier configuration "on the schematic" because the other cells have no layout, so the table
gives the source of each figure in its own column. The noise row is an estimate from .noise of
the amplification phase, because ngspice has no periodic noise analysis and its devices are
silent in a transient.

.. include:: datasheet/figures.rst

Beside the rows, the same runs give these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - DRC and LVS of the drawn stage
     - 0 DRC errors (KLayout deck and Magic's full rules); LVS match
     - ``signoff/pp_stage.toml``, same run
   * - Area of the drawn stage
     - 52,958 um2
     - ``signoff/pp_stage.toml``, same run
   * - C_AZ
     - 48 pF a side, 28 units of 29 x 29 um of cap_mim_m3_1, about 23,500 um2 a side and
       94,000 um2 for the two integrators
     - ``ip/null_int.spice``
   * - Current pulse into ref at each input-switch edge
     - at most 1.35 uA peak and 1.68 fC per edge (ff_hot); 0.96 uA and 1.32 fC at tt
     - dc bench, same run, input stages extracted
   * - Least reset time after supply and bias are up; time from release to a valid output
     - 70 us; 40 us
     - ``make powerup-run`` at ss_cold (``doc/runs.rst``), schematic, made before the gain
       taps and the zero resistor of C_M1
   * - Share of an error left by a zeroing phase
     - 0.609 (tt), 0.671 (ss_cold), 0.533 (ff_hot)
     - ``make convergence-run`` (``doc/runs.rst``), schematic, made before the gain taps and
       the zero resistor of C_M1
   * - Time from the release of a 70 us reset with both integrators at zero to an offset
       within 1 uV of the settled one, on the raw offsets of the worst of 12 mismatch samples
     - 85 us (tt), 126 us (ss_cold), 40 us (ff_hot)
     - model bench, same run (row model_converge)
   * - White input noise of the clocked amplifier in the model, and its parts at tt, both low
       as the text below the table explains
     - 54.0 (tt), 54.6 (ss_cold) and 50.1 (ff_hot) nV/rtHz; at tt 47.1 thermal, 16.1 from the
       nulling loop and 20.9 of flicker folded from the chop frequency, in power
     - model bench, same run; the split from two noise runs of the model at tt on the former
       parameters (``doc/model.rst``)
   * - Largest step of out - ref at a handover, 12 samples a corner
     - 1.78 (tt), 1.99 (ss_cold) and 1.60 (ff_hot) mV
     - offset bench, same run, input stages extracted
   * - CMRR of the sample with the lowest figure, at a tight tolerance
     - 151.2 dB at reltol 1e-5 against 137.4 dB at the bench's tolerance (ss_cold sample 5 of
       the circuit before the gain taps, whose lowest figure was then 137.4 dB against 140.5 dB
       now); the figure is resolution-limited and stated as at least 124 dB
     - ``make cmrr-run`` (``doc/runs.rst``), input stages extracted, not made again
   * - Closed-loop gain of the model and the transistors at tt
     - 99.9365 (model) and 99.9458 (transistors) at gain 100; the model within 0.083% of the
       transistors' operating points at every gain
     - model bench, same run
   * - Integral nonlinearity over 0 to 10 mV at tt
     - 3.06 ppm of full scale
     - model (``make model-records``, ``doc/model.rst``), on the former 9-unit C_AZ

The noise row holds the .noise estimate of one amplification phase, which is met at every
corner. The model, which samples and chops the stages' noise as the phases do, gives the white
input noise of the clocked amplifier (row clocked_noise), at most 54.6 nV/rtHz. The slow
nulling loop keeps its sampled noise below f_AZ/2, and the larger part of the excess over the
thermal floor is the stage's flicker folded from the chop frequency. The model takes the
stage's flicker as 1/f from its density at 1 Hz. The kit's flicker falls more slowly, so the
folded part and the model's figures are low. The model's spectrum and transfer records were
made on the former, fast nulling loop and are not repeated here (``doc/model.rst``).

Plots
-----

.. list-table::
   :header-rows: 1

   * - Plot
     - Drawn by
     - From
   * - ``plots/step.png``
     - ``doc/plots/plot_step.py``
     - the step bench at tt of the run above
   * - ``plots/offset.png``
     - ``doc/plots/plot_offset.py``
     - ``spec/values.csv`` of the run above
   * - ``plots/model_noise.png``, ``plots/model_transfer.png``
     - ``doc/plots/plot_model.py``
     - ``make model-records`` (``doc/model.rst``) on the former 9-unit C_AZ
   * - ``plots/pp_stage_layout.png``
     - ``doc/plots/plot_layout.py``
     - ``build/layout/pp_stage.gds``

.. image:: plots/step.png

.. image:: plots/offset.png

.. image:: plots/model_noise.png

.. image:: plots/model_transfer.png

.. image:: plots/pp_stage_layout.png
