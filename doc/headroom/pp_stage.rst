pp_stage headroom
=================

The stage stacks at most three devices between the rails in every branch. The pair tails are a pMOS source and a pMOS cascode above the input pair, and the fold branch is an nMOS sink and a boosted nMOS cascode below the output, whose common mode is held at vvg (4.5/18 of the supply, 0.405 V at 1.62 V). The figures below come from the headroom run described in ``doc/headroom.rst``, with the bias cell's own currents (3.2 uA a pair device at ss_cold and 6.6 uA at ff_hot, both at 1.62 V) and the divider's vvg and vcmi. Each entry is the worst of the input common modes -0.1 and 0.3 V in amplification. Margins are V_DS - V_DSsat in magnitude, with V_DSsat as the model reports it.

Input pair flavour
------------------

The input pair sets both ends of the headroom. At the top (ss_cold, 0.31 V input) the tail stack gets 1.62 V - 0.31 V - V_SG, and it must hold two saturation voltages near 0.1 V each. At the bottom (ff_hot, -0.1 V input) the fold node must stay below -0.1 V + V_SG - V_SDsat, taken here with V_SDsat = 0.1 V for a device in weak inversion. The table gives V_SG from the gm/ID tables at 5 uA and the width that reaches a gm/ID near 17.8 at tt, with at least 100 um2 of gate.

==============  ======  ======  ==========  =========  ========  ==============
Device          L (um)  W (um)  ss_cold     ff_hot     Top room  Fold limit
                                V_SG (V)    V_SG (V)   (V)       at ff_hot (V)
==============  ======  ======  ==========  =========  ========  ==============
pfet_01v8       0.25    444     0.874       0.490      0.436     0.290
pfet_01v8       0.5     302     0.990       0.673      0.320     0.473
pfet_01v8       1       400     1.030       0.747      0.280     0.547
pfet_01v8_lvt   0.5     200     0.525       0.059      0.785     -0.141
pfet_01v8_lvt   1       146     0.618       0.191      0.692     -0.009
pfet_01v8_hvt   0.25    400     0.966       0.605      0.344     0.405
==============  ======  ======  ==========  =========  ========  ==============

The lvt devices leave no fold node at all at ff_hot, and the 1 um device leaves too little room for a cascoded tail at ss_cold. At L = 0.25 um the gm of pfet_01v8 changes by 1.8% between the drain-source voltages of g_in and g_fb at -0.1 V common mode, which set a gain error of 2.4% (``doc/notes/gain-common-mode.rst``), and the short hvt device shares that. pfet_01v8 at L = 0.5 um is therefore used (W = 301.76 um, 151 um2). At 5 uA it leaves the tail stack 0.32 V at ss_cold, and its fold limit (0.47 V) is far above the fold node.

Stacked devices
---------------

Only the p-side copy of each symmetric pair is listed. The n side is identical.

========  =====  ======  ============  ==============  ===========  =============
Device    Drain  Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
========  =====  ======  ============  ==============  ===========  =============
xtail_in  tim    vdd     0.169         +0.081          0.318        +0.168
xtcas_in  ti     tim     0.170         +0.097          0.297        +0.172
xgin_p    fn     ti      0.722         +0.686          0.334        +0.277
xtail_fb  tfm    vdd     0.170         +0.081          0.318        +0.169
xtcas_fb  tf     tfm     0.267         +0.193          0.393        +0.268
xgfb_p    fp     tf      1.023         +0.987          0.633        +0.577
xtaz_p    sap    vdd     0.521         +0.433          0.867        +0.717
xaz_p     fn     sap     0.939         +0.884          0.478        +0.362
xsink_p   fp     vss     0.160         +0.062          0.275        +0.076
xncas_p   sop    fp      0.248         +0.199          0.150        +0.055
xtop_p    tpp    vdd     0.175         +0.087          0.325        +0.176
xtcm_p    tpp    vdd     0.175         +0.089          0.325        +0.181
xpcas_p   sop    tpp     1.036         +0.965          0.870        +0.747
xbt_p     btp    vdd     0.463         +0.375          0.621        +0.472
xbin_p    vgp    btp     0.439         +0.401          0.227        +0.168
xbrf_p    bdp    btp     0.354         +0.317          0.186        +0.127
xbl_mp    vgp    vss     0.718         +0.554          0.772        +0.469
xbl_dp    bdp    vss     0.803         +0.639          0.813        +0.510
xbcp_s    vcp    vss     0.235         +0.140          0.230        +0.032
xbcp_d    vcp    cps     1.204         +1.134          1.061        +0.939
xbcn_s    vfr    vdd     1.460         +1.372          1.346        +1.197
========  =====  ======  ============  ==============  ===========  =============

At ss_cold with a 0.3 V input the tail node sits at 1.280 V, so V_SG = 0.98 V and the tail stack has 0.34 V, split as 0.169 V over the tail source and 0.170 V over its cascode. At ff_hot with a -0.1 V input the tail node sits at 0.608 V and the fold node at 0.275 V, which leaves the input device 0.334 V. The fold node is held at the reference vfr (I R of ``xr_cn_*``) by the cascode boosters. vfr follows the bias current, from 0.16 V at ss_cold to 0.27 V at ff_hot, and the fold sink keeps at least 0.062 V and the nMOS cascode 0.055 V of margin.

With vvg at 4/18 of the supply (0.36 V at 1.62 V) the fold cascode had 0.054 V across it at ff_hot, below its saturation voltage, and the output resistance of the stage fell to 1.7 MOhm. vvg is now 4.5/18 of the supply, the fold reference resistors are 28 um long instead of 32 um, and the cascodes are 12.44 um wide instead of 7.55 um (``doc/notes/fold-cascode-room.rst``).

The tightest bias device is ``xbcp_s`` at ff_hot (+0.032 V). Its drain is the pMOS cascode gate vcp, which sits near 0.23 V.

Windows
-------

=====================================  ========  ========
Quantity                               ss_cold   ff_hot
=====================================  ========  ========
output common mode (V)                 0.409     0.425
fold node (V)                          0.160     0.275
output resistance (MOhm)               969       271
stage supply current (uA)              26.1      53.0
=====================================  ========  ========

The output resistance is read in the headroom run with every steering switch open and the main loop closed through 1e14 H, at 10 Hz. The stage supply current is the sum of every device that draws from vdd, at the bias cell's own current.

The booster and cmfb loops were read with the block testbenches at ideal 5 uA bias (``signoff sim benches/blocks/blocks.toml pp_stage_boost --corner CORNER`` and ``pp_stage``, schematic, ss_cold and ff_low_supply, the latter ff, 85 C at 1.62 V). The booster loops cross at 2.03 to 2.21 MHz with at least 71.6 deg of margin, below the fold node pole (at least 12.0 MHz), and the cmfb loop keeps at least 62.8 deg.

Nulling range
-------------

The nulling loop must cancel 4.5 sigma of the raw offset of the stage at every corner. The raw offset is read from 100 mismatch samples of the headroom circuit in amplification with the g_AZ gates equal (seeds 1 to 100, schematic). The range is read with the nulling loop closed through the real null_int and a differential current at the summing node standing for an input offset. It is the largest offset at which the incremental gain of the integrator from its inputs to the g_AZ gates is still 40 dB, that is, the output window of ``doc/headroom/null_int.rst`` as the loop uses it. Over that range the offset left after nulling stays below 1 uV.

=========================  =========  ============  ===========  ===========  =========
Corner                     g_AZ/g_in  Raw offset    4.5 sigma    Nulling      Margin
                                      sigma (mV)    (mV)         range (mV)
=========================  =========  ============  ===========  ===========  =========
tt, 1.8 V, 27 C            1/39.6     1.206         5.43         11.0         2.0x
ss_cold, 1.62 V, -40 C     1/34.4     1.264         5.69         10.7         1.9x
ff_hot, 1.98 V, 85 C       1/47.2     1.145         5.15         9.4          1.8x
ff, 1.62 V, 85 C           1/46.3     1.147         5.16         5.64         1.09x
ss, 1.62 V, 85 C           1/41.8     1.181         5.31         7.6          1.4x
=========================  =========  ============  ===========  ===========  =========

ff at 1.62 V and 85 C is the binding case, because g_in is largest there (6.6 uA a device) and the integrator's window is narrowest (``doc/headroom/null_int.rst``). With eight degeneration units (g_AZ/g_in = 1/58 there) the range was 4.6 mV, short of 4.5 sigma. The degeneration is now six units, which gives g_AZ/g_in = 1/40 at tt (``doc/notes/nulling-range.rst``). The nulling bandwidth d g_AZ/(2 pi C_AZ) rises to about 10 kHz at tt, still below f_AZ/2.

Switches
--------

Every nMOS switch that conducts at vvg (0.405 V at 1.62 V) or below keeps V_GS - V_T above 0.25 V. Each switch is read in the phase where it is closed, at the worse of the two common modes.

=========  ==============  ==================  =================
Switch     Phase           ss_cold V_GS - V_T  ff_hot V_GS - V_T
=========  ==============  ==================  =================
xsi_inp_p  in, ci low      0.372               0.572
xsi_inn_n  in, ci low; zr  0.375               0.575
xsi_fb_p   in, ci low      0.487               0.686
xsi_ref_n  in, ci low; zr  0.493               0.692
xsi_inn_p  zr              0.375               0.575
xsi_ref_p  zr              0.493               0.692
xso_op_p   op              0.320               0.463
xso_op_n   op              0.319               0.463
xso_nl_p   nl              0.320               0.463
xso_nl_n   nl              0.320               0.463
xso_dm     dm              0.319               0.463
=========  ==============  ==================  =================

The input switches are minimum nMOS (0.42 um by 0.15 um) and their gate drivers are 4 um long, so each edge takes a few nanoseconds (``doc/notes/ref-kick.rst``).
