Headroom
========

Every stacked node of each cell is listed at ss_cold and at ff_hot, both at 1.62 V, with each
device's margin V_DS - V_DSsat taken from an operating point of the cell's own testbench
(``benches/blocks``). The g_AZ gate window of the input stage, the nulling integrator's output
swing and the steering switches' V_GS - V_T are given with their cells. These figures come from
schematic simulations of the cells alone.

.. include:: headroom/pp_stage.rst
.. include:: headroom/cmfb.rst
.. include:: headroom/null_int.rst
.. include:: headroom/mid_stage.rst
.. include:: headroom/out_stage.rst
.. include:: headroom/bias.rst
