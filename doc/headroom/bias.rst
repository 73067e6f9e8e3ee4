Bias headroom
=============

Every stacked node of ``bias`` at ss_cold (ss, -40 C) and ff_hot (ff, 85 C), both at 1.62 V.
The source outputs are held at 1.0 V and the sink outputs at 0.7 V, the ends of their load
ranges that leave the output stacks the least room. The margin is V_DS - V_DSsat from the
kit model, magnitudes for pMOS. ``xpo_sa``, ``xpoc_sa``, ``xno_sa`` and ``xnoc_sa`` stand
for every output of their kind.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - ss_cold V_DS
     - ss_cold margin
     - ff_hot V_DS
     - ff_hot margin
   * - xp1
     - core mirror
     - 0.93
     - 0.82
     - 1.00
     - 0.81
   * - xp2
     - core mirror diode
     - 0.79
     - 0.68
     - 0.47
     - 0.27
   * - xn1
     - core diode
     - 0.69
     - 0.60
     - 0.62
     - 0.47
   * - xn2_1
     - core, four copies
     - 0.78
     - 0.73
     - 1.08
     - 0.99
   * - xpcd
     - source cascode bias replica
     - 0.79
     - 0.68
     - 0.47
     - 0.27
   * - xpcs
     - source cascode bias sink
     - 0.59
     - 0.51
     - 0.77
     - 0.63
   * - xncs
     - sink cascode bias source
     - 0.60
     - 0.48
     - 0.49
     - 0.30
   * - xncd
     - sink cascode bias replica
     - 0.73
     - 0.62
     - 0.67
     - 0.48
   * - xpr
     - sink reference, mirror
     - 0.23
     - 0.12
     - 0.37
     - 0.17
   * - xprc
     - sink reference, cascode
     - 0.67
     - 0.58
     - 0.58
     - 0.43
   * - xnrc
     - sink reference, cascode
     - 0.52
     - 0.41
     - 0.32
     - 0.14
   * - xnr
     - sink reference, mirror
     - 0.21
     - 0.10
     - 0.35
     - 0.16
   * - xpo_sa
     - source output mirror
     - 0.23
     - 0.11
     - 0.36
     - 0.17
   * - xpoc_sa
     - source output cascode
     - 0.39
     - 0.30
     - 0.26
     - 0.10
   * - xno_sa
     - sink output mirror
     - 0.21
     - 0.10
     - 0.35
     - 0.16
   * - xnoc_sa
     - sink output cascode
     - 0.49
     - 0.38
     - 0.35
     - 0.17
   * - xsu_sense
     - start-up sense
     - 0.01
     - triode
     - 0.01
     - triode
   * - xsu_inject
     - start-up injection
     - 0.14
     - off
     - 0.54
     - off

``xsu_sense`` is a switch that holds the start-up node near ground once the core runs, so
it sits in triode by design. ``xsu_inject`` has V_GS near -0.6 V in operation.

Windows
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Required
     - ss_cold, 1.62 V
     - ff_hot, 1.62 V
   * - source output port voltage, all devices saturated
     - 0.4 to 1.0 V
     - up to 1.30 V
     - up to 1.10 V
   * - sink output port voltage, all devices saturated
     - 0.7 to 1.4 V
     - down to 0.32 V
     - down to 0.53 V
   * - output current
     - 5 uA nominal
     - 4.05 uA
     - 5.66 uA
   * - vvg
     - 0.4 to 0.5 V
     - 0.405 V
     - 0.405 V
   * - vcmi
     - 0.5 V within 50 mV
     - 0.45 V
     - 0.45 V

The output current follows the beta multiplier, which holds gm rather than current constant,
so it rises with temperature (4.05 uA at -40 C, 5.82 uA at 85 C and 1.98 V). vvg and vcmi are
4.5/18 and 5/18 of vdd, taken from 18 res_high_po units of 100 kOhm, the fifth of them split
in two halves with vvg between them. They carry no process or temperature error and move only
with the supply, which gives 0.405 to 0.495 V and 0.45 to 0.55 V over 1.62 to 1.98 V. vvg was
4/18 of vdd (0.36 V at 1.62 V), which left the fold cascodes of the stage out of saturation at
ff, 85 C (``doc/notes/fold-cascode-room.rst``). The vvg and vcmi figures come from the headroom
run (``doc/headroom.rst``), and the rest of this page from ``benches/blocks/bias.spice``.
