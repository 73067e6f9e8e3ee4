out_stage headroom
==================

Drain-source voltage and margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes) of every transistor of the class-AB output stage, from the headroom run (``doc/headroom.rst``) at 1.62 V in amplification with the output at 0.7 V, worst of the stage's input common modes and chop states. The table is printed by ``doc/headroom/table.py``.

==========  ======  ======  ============  ==============  ==================  ====================
Device      Drain   Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
==========  ======  ======  ============  ==============  ==================  ====================
xbias_p     ibp     vdd     1.238         +1.138          1.091               +0.921
xbias_n     ibn     vss     0.799         +0.671          0.771               +0.542
xout_n      out     vss     0.700         +0.576          0.698               +0.477
xtail       tail    vss     0.184         +0.055          0.240               +0.017
xsteer_in   vdd     tail    1.435         +1.380          1.379               +1.277
xsteer_ref  gate_p  tail    0.709         +0.647          0.984               +0.877
xgate_p     gate_p  vdd     0.725         +0.616          0.393               +0.165
xout_p      out     vdd     0.919         +0.825          0.919               +0.714
==========  ======  ======  ============  ==============  ==================  ====================

The steering pair tail (``xtail``) is the tightest device, with 0.017 V (ff_low_supply) to 0.055 V (ss_cold) of margin, because its drain sits one lvt gate-source voltage below the replica gate voltage. A tail in mild triode only lowers the steering current, and with it the largest pull-up current.

Output window
-------------

The output range is taken where the closed-loop gain of the Miller bench stays within 0.1% of 100, at 1.62 V into 20 pF and the 500 kOhm divider.

======== ========= =========
Corner   Low (V)   High (V)
======== ========= =========
ss_cold  0.004     1.616
tt       0.004     1.614
ff_hot   0.004     1.614
======== ========= =========

The specification's range is 0.15 to 1.25 V at ss_cold. The loop gain of the testbench is large (the stage stand-in has 50 MOhm a side), so the closed-loop gain holds almost to the rails, and the window shows loop gain rather than device saturation.
