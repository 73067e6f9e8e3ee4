null_int headroom
=================

Every transistor of the nulling integrator is listed with its drain-source voltage and its margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes), from the headroom run (``doc/headroom.rst``) at 1.62 V in zeroing, with the nulling loop closed through the stage. The inputs then sit at the stage's output common mode (0.41 V at ss_cold, 0.43 V at ff_low_supply), the outputs at the held g_AZ gate voltages near 0.44 V, and vcmi at 5/18 of the supply (0.45 V). Each entry is the worst of the input common modes -0.1 and 0.31 V of the stage. The tables of this section are printed by ``doc/headroom/table.py``.

============  =====  ======  ============  ==============  ==================  ====================
Device        Drain  Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
============  =====  ======  ============  ==============  ==================  ====================
xbias_p       ibp    vdd     1.238         +1.138          1.091               +0.921
xtail         tail   vdd     0.543         +0.443          0.888               +0.717
xtop_p        outp   vdd     1.182         +1.073          1.177               +0.996
xtop_n        outn   vdd     1.182         +1.073          1.177               +0.996
xin_p         foldp  tail    0.913         +0.860          0.474               +0.371
xin_n         foldn  tail    0.913         +0.860          0.474               +0.371
xbias_n       ibn    vss     0.689         +0.604          0.648               +0.479
xfold_p       foldp  vss     0.164         +0.084          0.258               +0.094
xfold_n       foldn  vss     0.164         +0.084          0.258               +0.094
xsteer_p      foldp  vss     0.164         +0.062          0.258               +0.067
xsteer_n      foldn  vss     0.164         +0.062          0.258               +0.067
xcasc_p       outp   foldp   0.274         +0.230          0.185               +0.109
xcasc_n       outn   foldn   0.274         +0.230          0.185               +0.109
xvcas_feed    vcas   vdd     0.795         +0.676          0.773               +0.578
xvcas_diode   vcas   vss     0.825         +0.644          0.847               +0.518
xcm_tail_a    cmsa   vdd     0.396         +0.276          0.672               +0.478
xcm_tail_b    cmsb   vdd     0.396         +0.276          0.672               +0.478
xcm_sense_op  cmx    cmsa    0.493         +0.358          0.263               +0.006
xcm_sense_ra  cmc    cmsa    0.502         +0.377          0.267               +0.016
xcm_sense_on  cmx    cmsb    0.493         +0.358          0.263               +0.006
xcm_sense_rb  cmc    cmsb    0.502         +0.377          0.267               +0.016
xcm_load_c    cmc    vss     0.721         +0.621          0.680               +0.491
xcm_load_x    cmx    vss     0.731         +0.624          0.684               +0.492
============  =====  ======  ============  ==============  ==================  ====================

The tightest devices are the fold sinks (``xfold_*``, ``xsteer_*``), whose drains sit at the fold nodes near 0.2 V, and at ff_low_supply the cmfb sense pairs, whose sources follow the 0.45 V reference down as the lvt threshold falls. With the bias cell's 6.6 uA at ff_low_supply they keep only 6 mV.

Output window
-------------

The window is read as the nulling loop uses it, in the nulling-range search of the headroom run (``doc/headroom/pp_stage.rst``). It is the pair of g_AZ gate voltages at which the incremental differential gain of the integrator, from its inputs to its outputs, falls to 40 dB, at 1.62 V (1.8 V at tt, 1.98 V at ff_hot) and with vcmi from the divider.

=============  =======  ========
Corner         Low (V)  High (V)
=============  =======  ========
tt             0.246    0.706
ss_cold        0.199    0.616
ff_hot         0.303    0.754
ff_low_supply  0.301    0.565
ss_hot         0.273    0.593
=============  =======  ========

At ff_low_supply the window narrows because the fold cascodes approach the edge of saturation with the output low, and the cmfb sense pairs lose gain with the output high. Its centre (0.43 V) lies below vcmi, so moving vcmi toward 0.5 V at 1.62 V would narrow the usable range there. The nulling range is widened in the stage instead, with a larger g_AZ.

Common-mode loop
----------------

The cmfb loop is compensated by the output load. With nl closed the stage holds the input common mode, so each output sees C_AZ. With nl open the inputs float, and the load comes from the tail capacitor ``xcap_tail``, which the input pair reflects to the outputs. The figures are the return ratio at ``cmc`` from ``benches/blocks/null_int_hold.spice`` (``signoff sim benches/blocks/blocks.toml null_int_hold --corner CORNER``), run for ss_cold and ff_hot with the ss and ff model sections at 1.62 V and 1.98 V. The hold ripple is the peak-to-peak output common mode with nl open.

========  ===============  ==============  ==============  =============  ===========
Corner    nl closed UGF    nl closed PM    nl open UGF     nl open PM     Hold ripple
========  ===============  ==============  ==============  =============  ===========
ss_cold   0.165 MHz        106.6 deg       3.12 MHz        95.7 deg       < 1 uV
tt        0.126 MHz        102.9 deg       2.41 MHz        96.2 deg       < 1 uV
ff_hot    0.097 MHz        100.1 deg       1.92 MHz        95.6 deg       < 1 uV
========  ===============  ==============  ==============  =============  ===========

At ff_hot and 1.62 V the open-state margin is the same (95.6 deg at 1.91 MHz). Without ``xcap_tail`` the open-state margin is -25, -23 and -15 deg at ss_cold, tt and ff_hot.
