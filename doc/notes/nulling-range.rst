Nulling range at ff, 85 C and 1.62 V
====================================

The nulling range is widest where g_AZ/g_in is largest. g_AZ is set mostly by its degeneration
resistors and g_in by the bias current, which the beta multiplier raises with temperature, so
the ratio falls at 85 C. At ff, 85 C and 1.62 V the integrator's output window is also at its
narrowest (0.30 to 0.56 V where its gain is still 40 dB). With eight degeneration units
(g_AZ/g_in = 1/58 there) the loop nulled 4.6 mV, short of 4.5 sigma of the raw offset
(5.16 mV from 100 mismatch samples). Raising vcmi toward 0.5 V would not help, because the
window's centre at that corner is 0.43 V, below vcmi.

The degeneration is now six units, which gives g_AZ/g_in = 1/40 at tt, 1/34 at ss_cold and
1/46 at ff, 85 C and 1.62 V. The range there is 5.64 mV, and 9.4 to 11.0 mV at the three
corners (``doc/headroom/pp_stage.rst``). The nulling bandwidth rises by a quarter, to about
10 kHz at tt. The residual offset that comes from charge injected onto C_AZ scales with
g_AZ/g_in and rises by the same quarter.
