out_stage headroom
==================

Drain-source voltage and margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes) of every transistor of the class-AB output stage, from the operating point of ``benches/blocks/miller.spice`` at 1.62 V with the output at 0.7 V. The ss_cold column uses the ss models at -40 C and the ff_hot column the ff models at 85 C.

==========  ======  ======  ============  ==============  ===========  =============
Device      Drain   Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
==========  ======  ======  ============  ==============  ===========  =============
xbias_p     ibp     vdd     1.262         +1.146          1.059        +0.911       
xbias_n     ibn     vss     0.829         +0.680          0.732        +0.532       
xout_n      out     vss     0.699         +0.556          0.699        +0.507       
xtail       tail    vss     0.195         +0.046          0.225        +0.031       
xsteer_in   vdd     tail    1.424         +1.362          1.394        +1.303       
xsteer_ref  gate_p  tail    0.670         +0.599          1.039        +0.943       
xgate_p     gate_p  vdd     0.753         +0.626          0.355        +0.156       
xout_p      out     vdd     0.919         +0.807          0.919        +0.742       
==========  ======  ======  ============  ==============  ===========  =============

The steering pair tail (``xtail``) is the tightest device, with 0.03 to 0.05 V of margin, because its drain sits one lvt gate-source voltage below the replica gate voltage. A tail in mild triode only lowers the steering current, and with it the largest pull-up current.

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
