mid_stage headroom
==================

Drain-source voltage and margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes) of every transistor of the Miller intermediate stage, from the operating point of ``benches/blocks/miller.spice`` at 1.62 V with the inputs at 0.4 V and the output at 0.7 V. The ss_cold column uses the ss models at -40 C and the ff_hot column the ff models at 85 C.

===========  ======  ======  ============  ==============  ===========  =============
Device       Drain   Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
===========  ======  ======  ============  ==============  ===========  =============
xbias_p      ibp     vdd     1.262         +1.146          1.059        +0.911       
xtail        tail    vdd     0.550         +0.435          0.946        +0.799       
xin_p        foldp   tail    0.875         +0.821          0.435        +0.346       
xin_n        foldn   tail    0.878         +0.823          0.436        +0.347       
xbias_n      ibn     vss     0.710         +0.611          0.620        +0.473       
xfold_p      foldp   vss     0.194         +0.095          0.238        +0.091       
xfold_n      foldn   vss     0.191         +0.092          0.238        +0.090       
xcasc_p      out2    foldp   0.617         +0.572          0.486        +0.419       
xcasc_n      mirror  foldn   0.203         +0.158          0.373        +0.306       
xvcas_feed   vcas    vdd     0.756         +0.619          0.825        +0.654       
xvcas_diode  vcas    vss     0.864         +0.653          0.794        +0.508       
xmirror_d    mirror  vdd     1.225         +1.133          1.009        +0.891       
xmirror_o    out2    vdd     0.809         +0.717          0.896        +0.777       
===========  ======  ======  ============  ==============  ===========  =============

The fold sinks keep about 0.09 V of margin at both corners. The mirror diode (node ``mirror``) sits at 0.39 V at ss_cold, which leaves the n-side cascode 0.16 V of margin, and the input pair keeps 0.35 V at ff_hot, where the lvt threshold is lowest and the tail node is closest to the fold nodes.

The output ``out2`` follows the gate of the nMOS output device of out_stage, between 0.73 V (ff_hot) and 0.81 V (ss_cold) with the output at 0.7 V.
