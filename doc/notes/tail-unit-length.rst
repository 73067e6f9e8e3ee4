Tail match of g_in and g_fb
===========================

The closed-loop gain is 100 g_in/g_fb, and g_in and g_fb draw their currents from separate
16-unit tails. With 4 um units (315 um2 a tail) the current mismatch of the two tails had a sigma
near 0.56%, and the stage bench (``signoff sim signoff/pp_stage.toml stage --samples 12 --at
vdd=1.62 --at temp=-40``, extracted stage) read gm_ratio_pct up to 1.60% at tt and 1.63% at
ss_cold, against the specification's 2%.

Cause
-----

Making only the two tails 8 um long (W doubled, the same W/L) broke the stage. Every pMOS source
of the stage mirrors the 4 um diode ``xdp``, and the threshold of pfet_01v8 depends on its length,
so the tail current no longer followed its unit ratio. At ss_cold stage_headroom read -345.7 mV,
and at ff_low_supply g_in fell from 85.4 to 63.4 uS and the summing-node common-mode loop lost
its range.

Fix
---

The pMOS source unit is 8 um long for ``xdp`` and for every source that it feeds (tails, g_AZ
tails, booster tails, the fixed top sources and the fold reference current), at the same gm/ID
of 13, so W = 10.09 um a finger and the saturation voltage stays at 0.12 V. Each unit has four
times the area, which halves the mismatch of the tails. The cmc-steered top sources ``xtcm_*``
keep the 4 um unit, because they mirror the 4 um cmc diode of the cmfb cell. Swapping the tails in
step with the chopper was not used, because gain_ratio is read in each chop state and a swap
leaves each state's error as it is.

Results
-------

The stage bench on the extracted stage at 1.62 V and -40 C, 12 mismatch samples, with the fold
sinks trimmed as ``doc/notes/source-unit-shortfall.rst`` describes. The standard deviation is
that of the 12 readings, each the worst over the common modes and chop states.

=======  ===========  ===========  ===================  ===================
Corner   Worst, 4 um  Worst, 8 um  Std. dev., 4 um      Std. dev., 8 um
=======  ===========  ===========  ===================  ===================
tt       1.60%        1.08%        0.42%                0.25%
ss_cold  1.63%        1.12%        0.43%                0.26%
=======  ===========  ===========  ===================  ===================

The drawn stage passes DRC and LVS with the longer units, and the layout script's floorplan
grows it from 29,167 to 52,958 um2.
