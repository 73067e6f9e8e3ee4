Nulling range at ff, 85 C and 1.62 V
====================================

The nulling range is widest where g_AZ/g_in is largest. g_AZ is set mostly by its degeneration
resistors and g_in by the bias current, which the beta multiplier raises with temperature, so
the ratio falls at 85 C. At ff, 85 C and 1.62 V the integrator's output window is also at its
narrowest (0.30 to 0.57 V where its gain is still 40 dB). With eight degeneration units
(g_AZ/g_in = 1/58 there) the loop nulled 4.6 mV, short of 4.5 sigma of the raw offset
(5.16 mV in a first scratch estimate from 100 mismatch samples). Raising vcmi toward 0.5 V would
not help, because the window's centre at that corner is 0.43 V, below vcmi.

Six units gave 5.64 mV there, a margin of 9% that lay within the standard error of a sigma
estimated from 100 samples, so the degeneration is now five units. That gives g_AZ/g_in = 1/34.5
at tt, 1/30 at ss_cold and 1/40 at ff, 85 C and 1.62 V, and a range of 6.46 mV there against
4.5 times the largest raw-offset sigma of the corners (1.199 mV at ss_cold, 5.40 mV), from
``signoff sim benches/blocks/blocks.toml pp_stage_headroom`` and ``pp_stage_raw_offset`` on the
schematic (``doc/headroom/pp_stage.rst``). The nulling bandwidth rises to about 12 kHz at tt,
and the residual offset that comes from charge injected onto C_AZ scales with g_AZ/g_in.
