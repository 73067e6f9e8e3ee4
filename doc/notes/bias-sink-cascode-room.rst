Bias sink cascodes at ff, 85 C and 1.62 V
=========================================

With the headroom testbench on the real loads (``benches/blocks/pp_stage_headroom.spice`` at
ff_low_supply), the sink-output cascodes of the bias cell that feed null_int, mid_stage and
out_stage (``xnoc_ia``, ``xnoc_m``, ``xnoc_o``) were 31 mV short of saturation, and those that
feed pp_stage and cmfb were at its edge. Each of those ports sits one long pMOS diode below the
supply, and the diodes of the loads need 1.06 to 1.09 V there, so the ports sit near 0.53 V.
The cascode gate nc is one nMOS V_GS above a resistor shift that carries the bias current, and
the shift grows with the current, which is largest at ff and 85 C (6.9 uA). The mirror below
each cascode kept 155 mV of margin at the same corner.

The shift resistor ``xr_nc`` is now 64 um long instead of 75 um, which moves 0.3 V instead of
0.35 V at 5 uA. In the same run at ff_low_supply the cascodes feeding null_int, mid_stage and out_stage now keep
25 mV, those feeding pp_stage and cmfb 57 mV, and the mirrors below them 102 mV. At ss_cold the
least of these is the mirror's 62 mV (``doc/headroom/bias.rst``).
