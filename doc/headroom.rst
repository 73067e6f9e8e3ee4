Headroom
========

Every stacked node of each cell is listed at ss_cold and at ff_hot, both at 1.62 V, with each
device's margin V_DS - V_DSsat. Here ss_cold is the ss models at -40 C with resistors and
capacitors high, and ff_hot the ff models at 85 C with resistors and capacitors low. The nulling
range of the input stage, the nulling integrator's output window and the steering switches'
V_GS - V_T are given with their cells.

The tables of pp_stage, cmfb, null_int, mid_stage and out_stage come from one headroom run on
the schematic. It is a copy of ``benches/stage.spice``, which closes the main loop around one
stage with its cmfb, the nulling integrator, mid_stage, out_stage, the divider and the bias
cell, so every cell works at the bias cell's own currents and at the divider's vvg (0.405 V)
and vcmi (0.45 V). Its control block takes operating points in zeroing with the nulling loop
closed, in amplification at 5 mV (output near 0.7 V) and with sop shorted to son, each at stage
input common modes of -0.1 and 0.3 V, and lists V_DS, V_DSsat and V_GS - V_T of every device.
The copy is kept outside the project, because a device listing cannot run on the extracted
stage that ``benches/stage.spice`` serves. The bias tables come from ``benches/blocks/bias.spice``.

.. include:: headroom/pp_stage.rst
.. include:: headroom/cmfb.rst
.. include:: headroom/null_int.rst
.. include:: headroom/mid_stage.rst
.. include:: headroom/out_stage.rst
.. include:: headroom/bias.rst
