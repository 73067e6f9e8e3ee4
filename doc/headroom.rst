Headroom
========

Every stacked node of each cell is listed at ss_cold and at ff_low_supply, both at 1.62 V, with
each device's margin V_DS - V_DSsat (magnitudes for pMOS, V_DSsat as the kit model reports it).
ss_cold is the ss models at -40 C with resistors and capacitors high, and ff_low_supply the ff
models at 85 C with resistors and capacitors low, that is ff_hot at the low end of the supply.
The nulling range of the input stage, the nulling integrator's output window and the steering
switches' V_GS - V_T are given with their cells.

Testbench
---------

``benches/blocks/pp_stage_headroom.spice`` closes the main loop of ``benches/stage.spice`` around
one pp_stage with its cmfb, the nulling integrator, mid_stage, out_stage, the divider, 20 pF and
the bias cell, so every cell works at the bias cell's own currents and at the divider's vvg
(4.5/18 of the supply) and vcmi (5/18). At stage input common modes of -0.1 and 0.31 V it takes
operating points in zeroing with the nulling loop closed, in dump after zeroing, and in
amplification at 5 mV (output near 0.7 V) in both chop states with the integrator held at its
zeroing output. Each lists V_DS, V_DSsat, V_GS - V_T and the drain current of every transistor
of these cells. The testbench prints four figures, which the rows of
``benches/blocks/blocks.toml`` judge:

====================  =====================  ================================================
Row                   Figure                 Reading
====================  =====================  ================================================
stage_headroom        headroom_mv            smallest margin of every stacked device of
                                             pp_stage and cmfb in amplification
bias_output_headroom  bias_headroom_mv       smallest margin of the bias cell's output
                                             mirrors and cascodes in amplification
switch_overdrive      switch_overdrive_mv    smallest V_GS - V_T of an input or steering
                                             switch in the phase where it is closed
nulling_range         null_range_mv          smallest nulling range over both signs and both
                                             common modes (``doc/headroom/pp_stage.rst``)
====================  =====================  ================================================

The raw offset that sets the nulling range comes from a second testbench,
``benches/blocks/pp_stage_raw_offset.spice``, one mismatch sample a run. Every figure on these
pages is from the schematic and comes from these two runs, unless a table names another
testbench::

    signoff sim benches/blocks/blocks.toml pp_stage_headroom --corner tt,ss_cold,ff_hot,ff_low_supply,ss_hot -j 2
    signoff sim benches/blocks/blocks.toml pp_stage_raw_offset --corner tt,ss_cold,ff_hot,ff_low_supply,ss_hot --samples 100 -j 2
    python3 doc/headroom/table.py

The device, switch, window and nulling tables are printed by ``doc/headroom/table.py`` from the
logs of the two runs under ``build/signoff/``. The headroom run takes about 22 s of CPU time a
corner, and the raw offset about 1 s a sample.

Results
-------

===================  =======  =====  =======  ======  =============  ======
Figure               Limit    tt     ss_cold  ff_hot  ff_low_supply  ss_hot
===================  =======  =====  =======  ======  =============  ======
headroom_mv          >= 0     72.0   61.4     81.9    31.8           68.3
bias_headroom_mv     >= 0     90.0   61.8     120.0   25.4           82.6
switch_overdrive_mv  >= 250   517.5  320.3    709.7   462.5          418.4
null_range_mv        >= 5.40  12.05  11.44    10.50   6.46           8.52
===================  =======  =====  =======  ======  =============  ======

Every row is met at the five corners. The headroom figure is set by the fold sinks
(``xsink_*``) at every corner but ff_low_supply, where the pMOS cascode gate sink ``xbcp_s``
keeps 31.8 mV. The switch figure is set by the output steering switches at ss_cold. The nulling
range is narrowest at ff_low_supply, where it covers 4.5 times the largest raw-offset sigma
(5.40 mV) by a factor of 1.20.

The bias cell's output mirrors and cascodes are judged by the row bias_output_headroom of the
same testbench. Its tightest devices are the sink output cascodes at ff_low_supply, which keep
25.4 mV (``doc/headroom/bias.rst``). They were 31 mV short of saturation
before their gate shift was cut (``doc/notes/bias-sink-cascode-room.rst``).

.. include:: headroom/pp_stage.rst
.. include:: headroom/cmfb.rst
.. include:: headroom/null_int.rst
.. include:: headroom/mid_stage.rst
.. include:: headroom/out_stage.rst
.. include:: headroom/bias.rst
