Oscillation of the cascode boosters
===================================

The boosters had no compensation. Their unity-gain frequency was set by the 0.13 pF of parasitic capacitance at vgp and vgn, and it came out at 12 to 15 MHz. That is the frequency of the fold node pole (the cascode acting as a source follower into fp and fn) and of the booster mirror pole. The loop break at the cascode gates in ``benches/blocks/pp_stage_boost.spice`` showed 2 to 13 degrees of phase margin at tt and ff_hot and a negative margin at ss_cold, with every load state. In the amplifier the boosters oscillated near 13 MHz. The block benches did not show it because they run only operating points, single-frequency AC and noise.

A 0.5 pF MIM capacitor from each booster output to vss (xcb_p, xcb_n) is now the dominant pole of each booster loop. The loop crosses at 2.0 to 2.7 MHz. That is above the cmfb loop (at most 1.02 MHz) and the main loop (near 50 kHz), and below the fold node pole (at least 16.7 MHz). The margin is at least 71 degrees in every load state and corner, and the ripple on fp and vgp after a phase edge is under 4 uV. The DC operating point, rout, g_in, g_fb, noise and supply current are unchanged.
