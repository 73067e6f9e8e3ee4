mid_stage headroom
==================

Drain-source voltage and margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes) of every transistor of the Miller intermediate stage, from the headroom run (``doc/headroom.rst``) at 1.62 V in amplification, with the inputs at the stage's output common mode (0.39 V at ss_cold, 0.46 V at ff_low_supply) and the output at 0.7 V. Each entry is the worst of the stage's input common modes -0.1 and 0.31 V and of both chop states. The table is printed by ``doc/headroom/table.py``.

===========  ======  ======  ============  ==============  ==================  ====================
Device       Drain   Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
===========  ======  ======  ============  ==============  ==================  ====================
xbias_p      ibp     vdd     1.238         +1.138          1.091               +0.921
xtail        tail    vdd     0.575         +0.476          0.858               +0.689
xin_p        foldp   tail    0.872         +0.823          0.496               +0.398
xin_n        foldn   tail    0.875         +0.825          0.497               +0.400
xbias_n      ibn     vss     0.677         +0.593          0.636               +0.469
xfold_p      foldp   vss     0.173         +0.089          0.266               +0.099
xfold_n      foldn   vss     0.170         +0.087          0.264               +0.097
xcasc_p      out2    foldp   0.608         +0.567          0.495               +0.423
xcasc_n      mirror  foldn   0.190         +0.148          0.231               +0.158
xvcas_feed   vcas    vdd     0.795         +0.676          0.773               +0.578
xvcas_diode  vcas    vss     0.825         +0.644          0.847               +0.518
xmirror_d    mirror  vdd     1.260         +1.151          1.125               +0.939
xmirror_o    out2    vdd     0.839         +0.730          0.858               +0.672
===========  ======  ======  ============  ==============  ==================  ====================

The fold sinks keep 0.087 to 0.099 V of margin at both corners. The mirror diode (node ``mirror``) sits at 0.36 V at ss_cold, which leaves the n-side cascode 0.15 V of margin, and the input pair keeps 0.40 V at ff_low_supply, where the lvt threshold is lowest and the tail node is closest to the fold nodes.

The output ``out2`` follows the gate of the nMOS output device of out_stage, between 0.76 V (ff_low_supply) and 0.78 V (ss_cold) with the output at 0.7 V.
