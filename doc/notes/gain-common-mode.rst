Gain error over the input common mode
=====================================

The closed-loop gain is 100 g_in/g_fb, so the stage alone sets the gain error. Both pairs carry
the same tail current and drain into the same fold nodes, but the g_in sources follow the input
while the g_fb sources follow ref (0.2 V). The two pairs therefore work at drain-source voltages
that differ by the input common mode less 0.2 V. With the first pairs (pfet_01v8, L = 0.25 um)
at ff, 85 C and -0.1 V common mode, g_in had 0.15 V of V_SD against 0.45 V for g_fb, and the dc
bench read a gain error of 2.42% (1.77% at tt, 0.43% at ss_cold), over the specification's 2%.

Cause
-----

At a fixed drain current the gm of a short pfet_01v8 still rises with V_SD. A sweep of one
input device at 5 uA (ff, 85 C, schematic, a scratch deck outside the project) gives the figures
below. The gm at fixed current is what matters, because the tails are cascoded and hold the two
pair currents within 0.02%.

======  ======  ===============  ===============  ======
L (um)  W (um)  gm, 0.15 V V_SD  gm, 0.45 V V_SD  Change
======  ======  ===============  ===============  ======
0.25    444     86.1 uS          87.7 uS          1.8%
0.35    444     89.2 uS          90.1 uS          0.9%
0.5     444     89.6 uS          90.0 uS          0.5%
1       444     84.9 uS          85.1 uS          0.3%
======  ======  ===============  ===============  ======

Between 0.3 and 0.6 V, where the longer pair works, the 0.5 um device changes by 0.3%.

Options
-------

Drain cascodes whose gates follow each pair's own source would make both V_SD equal, and with
them the two gm exactly. They need two saturation voltages between the g_in source and the fold
node. At ff, 85 C, 1.62 V and -0.1 V common mode the g_in source of the 0.25 um pair sits at
0.43 V and the fold node between 0.27 and 0.31 V, which leaves 0.12 to 0.16 V for two devices
that need about 0.1 V each, so the cascode has no room.

A fold reference that follows the input common mode holds the V_SD of g_in, but g_fb drains
into the same fold nodes and its V_SD then moves by the same amount, so the difference between
the two stays the input common mode less ref. The fold node also cannot rise much, since the
boosted nMOS cascode above it needs about 0.15 V below the 0.4 V summing node.

Longer pairs lower the gm change and also raise V_SG, which moves the g_in source away from the
fold node at the bottom and costs room at the top. At L = 0.5 um V_SG rises by about 0.12 V at
ss_cold, and the cascoded tail keeps its margins at ss_cold, 1.62 V and 0.3 V common mode.

Fix
---

The pairs are pfet_01v8 with L = 0.5 um and W = 301.76 um (151 um2 a device, gm/ID of 17.8 at
tt, the same gm as before). No device is added. The input capacitance grows with the area (by 36%), and
the raw offset sigma falls by about 6%.

The headroom that the change costs was read on the schematic with the bias cell, the divider's
vvg and vcmi and the real loads (``doc/headroom/pp_stage.rst``).

=================================================  =====================  ======================
Check                                              Device                 Margin beyond V_DSsat
=================================================  =====================  ======================
top, ss_cold (ss, -40 C), 1.62 V, 0.3 V input      tail source xtail_in   +0.081 V
                                                   tail cascode xtcas_in  +0.097 V
bottom, ff, 85 C, 1.62 V, -0.1 V input             g_in, V_SD 0.334 V     +0.277 V
=================================================  =====================  ======================

Results
-------

``benches/stage.spice`` closes the main loop around one stage with its cmfb, the real
mid_stage, out_stage and divider, the bias cell and the nulling integrator held at its zeroing
operating point. It reads g_in/g_fb as the swing of fb - ref over the input swing at 5 mV and
prints gm_ratio_pct, the largest magnitude of g_in/g_fb - 1 over the common modes -0.1, 0 and
0.3 V and both chop states. The table comes from ``signoff run signoff/pp_stage.toml --only
spec`` on the schematic.

=========  ==============  =============  ==============  =============
Corner     1.62 V, -40 C   1.62 V, 85 C   1.98 V, -40 C   1.98 V, 85 C
=========  ==============  =============  ==============  =============
tt         0.075%          0.225%         0.072%          0.228%
ss_cold    0.064%          0.222%         0.060%          0.224%
ff_hot     0.090%          0.226%         0.087%          0.228%
=========  ==============  =============  ==============  =============

On the first pairs the same bench reads 2.42% at ff_hot (1.98 V, 85 C) and 1.78% at tt, the figures the dc bench had shown. The whole-circuit dc bench
(``signoff sim signoff/yarrow.toml dc --corner CORNER``, schematic) reads a worst gain error of
0.095% at tt, 0.070% at ss_cold and 0.225% at ff_hot.
