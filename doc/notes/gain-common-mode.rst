Gain error over the input common mode
=====================================

With the gain read at -0.1 V common mode as well as 0 and 0.3 V, the gain error reaches 2.42%
at ff_hot (1.77% at tt, 0.43% at ss_cold), over the specification's 2%. The gain is
100 g_in/g_fb, and the two pairs have equal tail currents but not equal drain-source voltages.
Both drain into the same fold nodes (about 0.26 V), while the g_in sources follow the input and
the g_fb sources follow ref (0.2 V), so at -0.1 V and ff_hot the g_in devices work at about
0.15 V of V_SD against 0.45 V for g_fb. The short pfet_01v8 (L = 0.25 um) loses about 2.4% of
its gm over that difference. The fix is open: the g_in/g_fb ratio itself must be held within a
few tenths of a percent from -0.1 to 0.3 V, for example with a drain cascode on each pair or a
fold reference that follows the input common mode, checked against the top headroom at ss_cold.
The dc bench now reads the gain at all three common modes.
