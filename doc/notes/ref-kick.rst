Switch kick on the ref pin
==========================

In the step run at tt the ref pin jumped by up to 3.6 mV at every handover. The input switches
take their channel charge from ref when they close and give it back when they open, and the
testbench drives ref through 100 Ohm. The gate drivers were minimum-length inverters and NOR
gates whose edges took about 50 ps, so each charge of about 2 fC passed through the pin as a
pulse of about 40 uA.

The switches are now minimum nMOS (0.42 um instead of 1 um wide), and the gates that drive
them (``xlp_sa*``, ``xln_sa*``, ``xlp_sb*``, ``xln_sb*``, ``xlp_sc``, ``xln_sc``, ``xlp_sd``,
``xln_sd``) are 4 um long, which stretches their edges to 0.7 to 2.6 ns at tt, far inside the
156 ns between phase edges. Half-size dummy switches driven from the inverted gate lines were
tried first. They change state one gate delay before or after the switch they pair with, so the
two charges reach ref as two pulses, and the peak grew. A CMOS switch does not fit, because its
pMOS half is off at a 0.2 V ref.

The figures of one stage with its real loads, a zeroing cycle and both chop states (tt, a
scratch copy of ``benches/stage.spice`` with the phase lines driven through the kit's
``buf_2``, schematic) show what each part does.

====================================  ==================  =====================
Switches and drivers                  ref peak (mV)       Largest charge of one
                                                          edge (fC)
====================================  ==================  =====================
1 um switches, fast drivers (before)  +3.64 / -4.61       2.7
half-size dummies                     +2.95 / -5.38       1.9
0.42 um switches                      +2.29 / -2.78       0.7
4 um drivers                          +0.96 / -0.99       4.8
0.42 um switches and 4 um drivers     +0.38 / -0.54       1.0
====================================  ==================  =====================

In the whole circuit the dc bench (``signoff sim signoff/yarrow.toml dc --corner CORNER``,
schematic) reads the ref pin's current pulse and the largest
charge of one edge, and transient_mv as out - ref.

=========  =============  =======================  ============
Corner     ref peak (uA)  Charge of one edge (fC)  transient_mv
=========  =============  =======================  ============
tt         5.1            0.86                     0.50 mV
ss_cold    3.8            0.63                     0.64 mV
ff_hot     6.6            1.13                     0.66 mV
=========  =============  =======================  ============

Before the change the dc bench read 40 uA and 1.6 to 2.4 fC at tt (``doc/notes/ref-ringing.rst``).
The step run at tt (``signoff sim signoff/yarrow.toml step --corner tt``) now shows ref moving by
+0.40 and -0.61 mV at the edges. The smaller switches raise their resistance in the input
path, and the white noise at ss, 85 C and 1.62 V goes from 52.2 to 54.1 nV/rtHz.
