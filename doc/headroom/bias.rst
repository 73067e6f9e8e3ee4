Bias headroom
=============

Every stacked node of ``bias`` at ss_cold (ss, -40 C) and ff_low_supply (ff, 85 C), both at 1.62 V, from the headroom run of ``doc/headroom.rst`` in amplification. Each output works into its own load in that circuit: ``xpoc_sa`` and ``xnoc_sa`` feed the diodes of pp_stage, ``xnoc_ca`` that of cmfb, and ``xnoc_ia``, ``xnoc_m`` and ``xnoc_o`` those of null_int, mid_stage and out_stage. The unused outputs are held at 0.7 V. The margin is V_DS - V_DSsat from the kit model, magnitudes for pMOS, and the table is printed by ``doc/headroom/table.py``.

==========  ======  ======  ============  ==============  ==================  ====================
Device      Drain   Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
==========  ======  ======  ============  ==============  ==================  ====================
xp1         ng      vdd     0.939         +0.834          0.987               +0.775
xp2         pg      vdd     0.776         +0.672          0.491               +0.279
xn1         ng      vss     0.681         +0.601          0.632               +0.476
xn2_1       pg      rs      0.794         +0.744          1.050               +0.958
xpcd        pr      vdd     0.776         +0.672          0.494               +0.280
xpcs        pc      vss     0.609         +0.529          0.731               +0.575
xncs        nc      vdd     0.656         +0.552          0.519               +0.307
xncd        nr      vss     0.716         +0.614          0.688               +0.487
xpr         pra     vdd     0.222         +0.118          0.386               +0.174
xprc        nm      pra     0.681         +0.599          0.545               +0.378
xnrc        nm      nra     0.549         +0.445          0.381               +0.185
xnr         nra     vss     0.167         +0.065          0.308               +0.106
xpo_sa      po_sa   vdd     0.222         +0.118          0.386               +0.174
xpoc_sa     ibn_sa  po_sa   0.697         +0.615          0.558               +0.393
xno_sa      no_sa   vss     0.164         +0.062          0.304               +0.102
xnoc_sa     ibp_sa  no_sa   0.240         +0.134          0.256               +0.057
xnoc_ca     ibp_ca  no_ca   0.240         +0.134          0.256               +0.057
xnoc_ia     ibp_ia  no_ia   0.218         +0.111          0.226               +0.025
xnoc_m      ibp_m   no_m    0.218         +0.111          0.226               +0.025
xnoc_o      ibp_o   no_o    0.218         +0.111          0.226               +0.025
xsu_sense   su      vss     0.016         -0.045          0.012               -0.114
xsu_inject  pg      ng      0.163         +0.127          0.496               +0.441
==========  ======  ======  ============  ==============  ==================  ====================

``xsu_sense`` is a switch that holds the start-up node near ground once the core runs, so it sits in triode by design. ``xsu_inject`` has V_GS near -0.6 V in operation.

The sink outputs are the tightest. Their ports sit one pMOS diode voltage below the supply, and the long pMOS diodes of the loads (L = 4 um) need 1.06 to 1.09 V at ff_low_supply, so the ports of null_int, mid_stage and out_stage sit at 0.53 V. Their cascodes (``xnoc_ia``, ``xnoc_m``, ``xnoc_o``) keep 25 mV there, and those of pp_stage and cmfb (0.56 V) 57 mV, because the sink cascode shift ``xr_nc`` moves 0.3 V at 5 uA (``doc/notes/bias-sink-cascode-room.rst``). The mirrors below them keep 102 mV. At ss_cold every output keeps at least 62 mV.

Windows
-------

=======================  =======  =============
Quantity                 ss_cold  ff_low_supply
=======================  =======  =============
output current (uA)      3.45     6.95
ibn_s, pp_stage (V)      0.700    0.675
ibp_s, pp_stage (V)      0.405    0.560
ibp_c, cmfb (V)          0.405    0.560
ibp_i, ibp_m, ibp_o (V)  0.382    0.529
vvg (V)                  0.405    0.405
vcmi (V)                 0.451    0.451
=======================  =======  =============

The output current follows the beta multiplier, which holds gm rather than current constant, so it rises with temperature. ``benches/blocks/bias.spice`` (``signoff sim benches/blocks/blocks.toml bias --corner ss_cold,ff_low_supply``), with nMOS and pMOS diode loads, reads 3.45 uA at ss_cold and 6.95 uA at ff_low_supply, and an output current that moves by at most 0.21% over port voltages of 0.4 to 1.0 V (sources) and 0.4 to 1.1 V (sinks). vvg and vcmi are 4.5/18 and 5/18 of vdd, taken from 18 res_high_po units of 100 kOhm, the fifth of them split in two halves with vvg between them. They carry no process or temperature error and move only with the supply, which gives 0.405 to 0.495 V and 0.45 to 0.55 V over 1.62 to 1.98 V. vvg was 4/18 of vdd (0.36 V at 1.62 V), which left the fold cascodes of the stage out of saturation at ff, 85 C (``doc/notes/fold-cascode-room.rst``).
