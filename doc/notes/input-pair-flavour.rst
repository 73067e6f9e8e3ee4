Input pair flavour at the two headroom extremes
===============================================

With pfet_01v8_lvt inputs V_SG falls to about 0.2 V at ff_hot, so with a -0.1 V input the fold node would have to sit at or below ground. Standard devices of L = 1 um need about 1.03 V of V_SG at ss_cold, which leaves too little of 1.62 V for a cascoded tail above a 0.31 V input. The pairs of pp_stage are pfet_01v8 at L = 0.25 um, which leaves 0.44 V for the tail at ss_cold and a fold limit of 0.29 V at ff_hot.
