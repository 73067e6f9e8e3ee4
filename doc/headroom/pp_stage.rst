pp_stage headroom
=================

The stage stacks at most three devices between the rails in every branch. The pair tails are a pMOS source and a pMOS cascode above the input pair, and the fold branch is an nMOS sink and a boosted nMOS cascode below the output, whose common mode is held at vvg (4.5/18 of the supply, 0.405 V at 1.62 V). The figures below come from the headroom run of ``doc/headroom.rst``, with the bias cell's own currents (3.1 uA a pair device at ss_cold and 6.5 uA at ff_low_supply) and the divider's vvg and vcmi. Each entry is the worst of the input common modes -0.1 and 0.31 V and of both chop states in amplification.

Input pair flavour
------------------

The input pair sets both ends of the headroom. At the top (ss_cold, 0.31 V input) the tail stack gets 1.62 V - 0.31 V - V_SG, and it must hold two saturation voltages near 0.1 V each. At the bottom (ff_hot, -0.1 V input) the fold node must stay below -0.1 V + V_SG - V_SDsat, taken here with V_SDsat = 0.1 V for a device in weak inversion. The table gives V_SG from the gm/ID tables of ``design/gmid.py`` (``make tables``) at 5 uA and the width that reaches a gm/ID near 17.8 at tt, with at least 100 um2 of gate.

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

Only the p-side copy of each symmetric pair is listed. The n side is read too and gives the same figures. The table is printed by ``doc/headroom/table.py``.

========  =====  ======  ============  ==============  ==================  ====================
Device    Drain  Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
========  =====  ======  ============  ==============  ==================  ====================
xtail_in  tim    vdd     0.171         +0.086          0.319               +0.173
xtcas_in  ti     tim     0.161         +0.088          0.287               +0.162
xgin_p    fn     ti      0.719         +0.682          0.331               +0.274
xtail_fb  tfm    vdd     0.172         +0.087          0.319               +0.174
xtcas_fb  tf     tfm     0.267         +0.195          0.393               +0.269
xgfb_p    fp     tf      1.019         +0.983          0.631               +0.574
xtaz_p    sap    vdd     0.522         +0.438          0.867               +0.722
xaz_p     fn     sap     0.936         +0.882          0.476               +0.361
xsink_p   fp     vss     0.162         +0.063          0.276               +0.078
xncas_p   sop    fp      0.224         +0.174          0.181               +0.088
xtop_p    tpp    vdd     0.174         +0.089          0.329               +0.183
xtcm_p    tpp    vdd     0.174         +0.083          0.329               +0.193
xpcas_p   sop    tpp     1.060         +0.987          0.833               +0.713
xbt_p     btp    vdd     0.463         +0.378          0.620               +0.475
xbin_p    vgp    btp     0.435         +0.398          0.230               +0.172
xbrf_p    bdp    btp     0.357         +0.320          0.189               +0.130
xbl_mp    vgp    vss     0.722         +0.560          0.770               +0.468
xbl_dp    bdp    vss     0.800         +0.638          0.811               +0.510
xbcp_s    vcp    vss     0.235         +0.140          0.230               +0.032
xbcp_d    vcp    cps     1.204         +1.134          1.061               +0.939
xbcn_s    vfr    vdd     1.459         +1.374          1.344               +1.199
========  =====  ======  ============  ==============  ==================  ====================

At ss_cold with a 0.31 V input the tail node sits at 1.288 V, so V_SG = 0.98 V and the tail stack has 0.33 V, split as 0.171 V over the tail source and 0.161 V over its cascode. At ff_low_supply with a -0.1 V input the tail node sits at 0.607 V and the fold node at 0.276 V, which leaves the input device 0.331 V. The fold node is held at the reference vfr (I R of ``xr_cn_*``) by the cascode boosters. vfr follows the bias current, from 0.16 V at ss_cold to 0.27 V at ff_low_supply, and the fold sink keeps at least 0.063 V and the nMOS cascode 0.088 V of margin.

With vvg at 4/18 of the supply (0.36 V at 1.62 V) the fold cascode had 0.054 V across it at ff, 85 C and 1.62 V, below its saturation voltage, and the output resistance of the stage fell to 1.7 MOhm. vvg is now 4.5/18 of the supply, the fold reference resistors are 28 um long instead of 32 um, and the cascodes are 12.44 um wide instead of 7.55 um (``doc/notes/fold-cascode-room.rst``).

The tightest device is ``xbcp_s`` at ff_low_supply (+0.032 V), which sets the stage_headroom figure there. Its drain is the pMOS cascode gate vcp, which sits near 0.23 V. At the other four corners the fold sinks set it.

Windows
-------

==================================  ==============  ==============
Quantity                            ss_cold         ff_low_supply
==================================  ==============  ==============
output common mode (V)              0.386           0.457
fold node (V)                       0.162           0.276
g_in tail node (V)                  0.881 to 1.288  0.607 to 1.014
current of one input device (uA)    3.07            6.48
output resistance, one side (MOhm)  907             442
stage supply current (uA)           25.6            52.1
==================================  ==============  ==============

The cmfb loop leaves the output common mode 19 mV below vvg at ss_cold and 52 mV above it at ff_low_supply. The 8 um pMOS sources fall short of their unit ratio by 1.5 to 4% at the low V_SD that they get, and the fold sinks are sized 2.5% under the sources' sum to center the cmc part of the top sources (``doc/notes/source-unit-shortfall.rst``).

The output resistance is read with every steering switch open and the main loop kept at its operating point through 1e14 H, at 10 Hz, and is half the differential figure. The stage supply current is read on the stage's own supply line in amplification, at the bias cell's own current.

The booster and cmfb loops were read with the block testbenches at ideal 5 uA bias (``signoff sim benches/blocks/blocks.toml pp_stage_boost --corner CORNER`` and ``pp_stage``, schematic, ss_cold and ff_low_supply). The booster loops cross at 1.95 to 2.30 MHz with at least 72.6 deg of margin, below the fold node pole (at least 13.1 MHz), and the cmfb loop keeps at least 61.1 deg.

Nulling range
-------------

The nulling loop must cancel 4.5 sigma of the raw offset of the stage at every corner. The raw offset is read by ``benches/blocks/pp_stage_raw_offset.spice`` in the same circuit, in amplification at 5 mV and 0 V common mode with both g_AZ gates at vcmi, from 100 mismatch samples (seeds 1 to 100). Each sample's offset is referred to the input with its own g_in/g_fb, read by an AC analysis at 1 mHz.

The range is read by the headroom run in zeroing, with the nulling loop closed through the real null_int and a differential current between sop and son standing for an input offset. It is the largest current at which the incremental gain of the integrator, from its inputs to the g_AZ gates, is still 40 dB. The gain is read by an AC analysis at 1 mHz, stepping the current out from zero by 100 nA up to 1.2 uA and then bisecting the step where the gain falls below 40 dB. The current is referred to the input by the offset that it gives in amplification. The search starts from zero because at ss_hot the gain rises above 40 dB again near 0.6 uA, close to the rails. Both signs and both common modes are read, and the figure is the smallest.

=============  =========  =====================  ==============  ==================  ======
Corner         g_AZ/g_in  Raw offset sigma (mV)  4.5 sigma (mV)  Nulling range (mV)  Margin
=============  =========  =====================  ==============  ==================  ======
tt             1/34.5     1.140                  5.13            12.05               2.35x
ss_cold        1/30.0     1.199                  5.40            11.44               2.12x
ff_hot         1/41.1     1.071                  4.82            10.50               2.18x
ff_low_supply  1/40.3     1.077                  4.85            6.46                1.33x
ss_hot         1/36.4     1.115                  5.02            8.52                1.70x
=============  =========  =====================  ==============  ==================  ======

ff_low_supply (ff, 85 C, 1.62 V) is the binding case, because g_in is largest there (6.6 uA a device) and the integrator's window is narrowest (``doc/headroom/null_int.rst``). The degeneration of g_AZ is five units, which gives g_AZ/g_in = 1/34.5 at tt (``doc/notes/nulling-range.rst``). The nulling_range row of ``benches/blocks/blocks.toml`` asks for 4.5 times the largest sigma of the five corners, 4.5 x 1.199 mV = 5.40 mV, which ff_low_supply meets by a factor of 1.20. The raw offset includes the mismatch of g_AZ itself, so it grows with g_AZ.

Switches
--------

Every nMOS switch that conducts at vvg (0.405 V at 1.62 V) or below must keep V_GS - V_T above 0.25 V. Each switch is read in the phase where it is closed, at the worse of the two common modes. Dump is read after zeroing, with the inputs still tied.

=========  =================  ==================  ========================
Switch     Phase              ss_cold V_GS - V_T  ff_low_supply V_GS - V_T
=========  =================  ==================  ========================
xsi_inp_p  straight           0.360               0.560
xsi_fb_p   straight           0.487               0.686
xsi_inn_n  straight, zeroing  0.363               0.563
xsi_ref_n  straight, zeroing  0.493               0.692
xsi_inp_n  crossed            0.360               0.560
xsi_fb_n   crossed            0.487               0.686
xsi_inn_p  crossed, zeroing   0.363               0.563
xsi_ref_p  crossed, zeroing   0.493               0.692
xso_op_p   straight           0.345               0.426
xso_op_n   straight           0.345               0.426
xso_on_p   crossed            0.345               0.426
xso_on_n   crossed            0.345               0.426
xso_nl_p   zeroing            0.345               0.426
xso_nl_n   zeroing            0.345               0.426
xso_dm     dump               0.345               0.426
=========  =================  ==================  ========================

The input switches are minimum nMOS (0.42 um by 0.15 um) and their gate drivers are 4 um long, so each edge takes a few nanoseconds (``doc/notes/ref-kick.rst``).
