Crossings
=========

The sign-off judges the amplifier at three corners and, for the cheap benches, at both ends of
the supply and temperature range at each of them. The crossings that these leave out are run
on the cell testbenches of ``benches/blocks/`` through ``benches/blocks/blocks.toml``, whose rows
are the cells' own design targets. ``make crossings`` runs every testbench that a row uses at
every corner below and judges it. The testbenches simulate the schematic, with the bias cell's
own currents where the testbench includes it and ideal 5 uA bias lines elsewhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low

Results
-------

The figures are the worst of each row over the eight corners, from ``make crossings``
(``signoff run benches/blocks/blocks.toml``, schematic), which ended SIGNOFF PASS with all 18 rows
met on the present cells (the 8 um source unit, C_AZ of 28 units, the larger mid_stage pair).
The nulling_range row still sets the range against the raw-offset sigma of 100 samples of the
former stage (1.199 mV), because ``pp_stage_raw_offset`` was not run again.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
   * - bias_startup_branch (start-up branch over reference current)
     - at most 1%
     - 2.1e-13%
     - ff_rc_high
   * - bias_compliance (nMOS output over its port range)
     - at most 1%
     - 0.21%
     - ss_cold
   * - cmfb_differential_rejection (sop, son to cmc)
     - at most 0.01
     - 2.2e-12
     - tt
   * - miller_main_margin
     - at least 50 deg
     - 88.8 deg
     - ff_low_supply
   * - miller_inner_margin
     - at least 50 deg
     - 51.8 deg
     - ff_low_supply
   * - output_swing_low (at 1.62 V)
     - at most 0.15 V
     - 0.004 V
     - ff_hot
   * - output_swing_high (at 1.62 V)
     - at least 1.25 V
     - 1.614 V
     - ff_hot
   * - null_int_common_mode_margin
     - at least 50 deg
     - 87.7 deg
     - ss_rc_low
   * - null_int_floating_margin (nl open)
     - at least 50 deg
     - 93.2 deg
     - ss_rc_low
   * - stage_cmfb_margin (every steering state)
     - at least 50 deg
     - 60.7 deg
     - ff_hot
   * - stage_output_resistance
     - at least 50 MOhm
     - 504 MOhm
     - ff_low_supply
   * - stage_tail_match
     - at most 0.3%
     - 0.038%
     - ss_cold
   * - stage_headroom
     - at least 0 mV
     - 31.8 mV
     - ff_low_supply
   * - bias_output_headroom (bias output mirrors and cascodes)
     - at least 0 mV
     - 25.4 mV
     - ff_low_supply
   * - switch_overdrive
     - at least 250 mV
     - 338 mV
     - ss_rc_low
   * - nulling_range
     - at least 5.4 mV
     - 6.56 mV
     - ff_low_supply
   * - booster_margin
     - at least 50 deg
     - 70.9 deg
     - ff_cold
   * - phase_gap (steering line to dm)
     - at least 100 ns
     - 156 ns
     - ff_cold

The inner Miller loop is the closest to its target, with 51.8 deg at ff, 1.62 V and 85 C. The
same loop is judged on the whole amplifier by the row loop_phase_margin of the sign-off over the
supply and temperature range at each corner.

Cases met at the crossings and mended
-------------------------------------

These were found at the crossings while the corners were closed, and each is now a row above.

.. list-table::
   :header-rows: 1

   * - Case
     - Fix
     - Row
   * - The nulling range at ff, 1.62 V, 85 C covered 4.5 sigma of the raw offset by only 9%
     - g_AZ degeneration in five units (``doc/notes/nulling-range.rst``)
     - nulling_range
   * - With vvg at 4/18 of the supply the fold cascodes left saturation at ff, 1.62 V, 85 C
     - vvg at 4.5/18, lower fold reference, wider fold cascodes
       (``doc/notes/fold-cascode-room.rst``)
     - stage_headroom, stage_output_resistance
   * - The bias cell's sink output cascodes were 31 mV short of saturation at ff, 1.62 V, 85 C
     - Shorter sink cascode shift (``doc/notes/bias-sink-cascode-room.rst``)
     - bias_output_headroom

Not run at the crossings: ``pp_stage_switching`` and ``pp_stage_raw_offset`` (no row uses them;
``make blocks`` runs every testbench at tt), and the whole-circuit benches of the sign-off.
