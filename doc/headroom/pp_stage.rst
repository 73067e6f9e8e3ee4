pp_stage headroom
=================

The stage stacks at most three devices between the rails in every branch. The pair tails are a pMOS source and a pMOS cascode above the input pair, and the fold branch is an nMOS sink and a boosted nMOS cascode below the output, whose common mode is held at 0.4 V. The figures below come from the operating points of ``benches/blocks/pp_stage_ss_cold.spice`` and ``benches/blocks/pp_stage_ff_hot.spice`` at 1.62 V, taken at input common modes of -0.1 and 0.31 V, with ideal 5 uA bias currents. Each entry is the worst of the two common modes. Margins are V_DS - V_DSsat in magnitude, with V_DSsat as the model reports it.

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

The lvt devices leave no fold node at all at ff_hot. The longer standard and hvt devices leave too little room for a cascoded tail at ss_cold. The fold node itself cannot usefully rise above about 0.28 V, because the boosted cascode above it needs about 0.1 V below the 0.4 V output. Standard pfet_01v8 at L = 0.25 um is therefore used (W = 444 um, 111 um2). It gives the tail stack 0.44 V, and at the bottom its limit (0.29 V) sits just above the fold node.

Stacked devices
---------------

Only the p-side copy of each symmetric pair is listed. The n side is identical.

========  =====  ======  ============  ==============  ===========  =============
Device    Drain  Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
========  =====  ======  ============  ==============  ===========  =============
xtail_in  tim    vdd     0.216         +0.114          0.274        +0.143
xtcas_in  ti     tim     0.228         +0.144          0.541        +0.430
xgin_p    fn     ti      0.545         +0.509          0.149        +0.094
xtail_fb  tfm    vdd     0.217         +0.114          0.274        +0.144
xtcas_fb  tf     tfm     0.335         +0.251          0.646        +0.536
xgfb_p    fp     tf      0.837         +0.801          0.435        +0.380
xtaz_p    sap    vdd     0.438         +0.336          0.836        +0.705
xaz_p     fn     sap     0.951         +0.888          0.521        +0.418
xsink_p   fp     vss     0.231         +0.116          0.263        +0.091
xncas_p   sop    fp      0.158         +0.090          0.150        +0.049
xtop_p    tpp    vdd     0.220         +0.118          0.280        +0.149
xtcm_p    tpp    vdd     0.220         +0.117          0.280        +0.152
xpcas_p   sop    tpp     1.010         +0.927          0.927        +0.818
xbt_p     btp    vdd     0.374         +0.272          0.652        +0.521
xbin_p    vgp    btp     0.403         +0.365          0.198        +0.142
xbrf_p    bdp    btp     0.403         +0.364          0.207        +0.151
xbl_mp    vgp    vss     0.842         +0.648          0.770        +0.510
xbl_dp    bdp    vss     0.843         +0.648          0.761        +0.501
xbcp_s    vcp    vss     0.158         +0.046          0.311        +0.139
xbcp_d    vcp    cps     1.233         +1.153          1.026        +0.917
xbcn_s    vfr    vdd     1.389         +1.286          1.356        +1.225
========  =====  ======  ============  ==============  ===========  =============

At ss_cold with a 0.31 V input the tail node sits at 1.175 V, so V_SG = 0.865 V and the tail stack has 0.445 V, split as 0.216 V over the tail source and 0.228 V over its cascode. At ff_hot with a -0.1 V input the tail node sits at 0.413 V (V_SG = 0.513 V) and the fold node at 0.263 V, which leaves the input device 0.149 V. That is 0.094 V beyond the model's V_DSsat, and 0.03 V beyond a weak-inversion saturation of 0.12 V at 85 C. The fold node is held at the 0.23 to 0.26 V reference (vfr, I R of xr_cn_*) by the cascode boosters. The fold sink keeps at least 0.09 V and the nMOS cascode 0.049 V of margin. The cascode may come closer to its edge than the others, because its booster restores the output resistance.

The tightest bias device is xbcp_s at ss_cold (+0.046 V). Its drain is the pMOS cascode gate vcp, which is only 0.16 V above ground at 1.62 V and -40 C.

Windows
-------

=====================================  ========  ========
Quantity                               ss_cold   ff_hot
=====================================  ========  ========
output common mode (V)                 0.389     0.413
fold node (V)                          0.231     0.263
g_AZ range at the input (mV)           +/-8.2    +/-7.7
cmfb loop phase margin (deg)           66.3      67.7
booster loop crossing (MHz)            2.6-2.7   2.0
booster loop phase margin (deg)        71.3      73.9
stage supply current (uA)              43.1      43.3
=====================================  ========  ========

The g_AZ range is read with the g_AZ gates at 0.72 and 0.3 V, and the cmfb phase margin is the worst of the four loads in ``doc/headroom/cmfb.rst``. The booster loop figures come from ``benches/blocks/pp_stage_boost.spice``, which breaks each booster loop at its cascode gate with the stage steered into the real mid_stage, into the real null_int, and with sop shorted to son. Each entry is the worst of the three. The booster crossing must stay above the cmfb crossing (at most 1.02 MHz) and below the fold node pole (at least 16.7 MHz). The g_AZ range must cover 4.5 sigma of the raw offset, 6.75 mV for a 1.5 mV sigma. It is reached when the null_int outputs swing from 0.3 to 0.72 V.

Every nMOS switch that conducts at 0.4 V or below keeps V_GS - V_T above 0.25 V. Each switch is read in the phase where it is closed.

=========  ==============  ==================  =================
Switch     Phase           ss_cold V_GS - V_T  ff_hot V_GS - V_T
=========  ==============  ==================  =================
xsi_inp_p  in, ci low      0.407               0.556
xsi_inn_n  in, ci low; zr  0.407               0.556
xsi_fb_p   in, ci low      0.535               0.683
xsi_ref_n  in, ci low; zr  0.535               0.683
xsi_inn_p  zr              0.896               0.556
xsi_ref_p  zr              0.535               0.683
xso_op_p   op              0.342               0.476
xso_op_n   op              0.342               0.476
xso_nl_p   nl              0.342               0.476
xso_nl_n   nl              0.342               0.476
xso_dm     dm              0.342               0.476
=========  ==============  ==================  =================
