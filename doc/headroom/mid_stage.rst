mid_stage headroom
==================

Drain-source voltage and margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes) of every transistor of the Miller intermediate stage, from the headroom run (``doc/headroom.rst``) at 1.62 V in amplification, with the inputs at the stage's output common mode (0.41 V at ss_cold, 0.43 V at ff_low_supply) and the output at 0.7 V. Each entry is the worst of the stage's input common modes -0.1 and 0.31 V and of both chop states. The table is printed by ``doc/headroom/table.py``.

===========  ======  ======  ============  ==============  ==================  ====================
Device       Drain   Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
===========  ======  ======  ============  ==============  ==================  ====================
xbias_p      ibp     vdd     1.238         +1.138          1.091               +0.921
xtail        tail    vdd     0.562         +0.464          0.898               +0.730
xin_p        foldp   tail    0.884         +0.835          0.454               +0.355
xin_n        foldn   tail    0.886         +0.837          0.455               +0.357
xbias_n      ibn     vss     0.689         +0.604          0.648               +0.479
xfold_p      foldp   vss     0.173         +0.088          0.267               +0.098
xfold_n      foldn   vss     0.171         +0.086          0.266               +0.097
xcasc_p      out2    foldp   0.608         +0.566          0.494               +0.422
xcasc_n      mirror  foldn   0.245         +0.203          0.317               +0.244
xvcas_feed   vcas    vdd     0.795         +0.676          0.773               +0.578
xvcas_diode  vcas    vss     0.825         +0.644          0.847               +0.518
xmirror_d    mirror  vdd     1.204         +1.124          1.037               +0.902
xmirror_o    out2    vdd     0.839         +0.759          0.858               +0.723
===========  ======  ======  ============  ==============  ==================  ====================

The fold sinks keep 0.086 to 0.098 V of margin at both corners. The mirror diode (node ``mirror``) sits at 0.42 V at ss_cold, which leaves the n-side cascode 0.20 V of margin, and the input pair keeps 0.36 V at ff_low_supply, where the lvt threshold is lowest and the tail node is closest to the fold nodes.

The output ``out2`` follows the gate of the nMOS output device of out_stage, between 0.76 V (ff_low_supply) and 0.78 V (ss_cold) with the output at 0.7 V.
