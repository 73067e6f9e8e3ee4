Cascode shift of the bias mirrors
=================================

The first cascode gate resistors dropped 20 mV instead of 0.25 V, which put the output
mirrors in triode and cut the outputs to 4 uA. At 0.25 V the sink mirrors kept only 18 mV
beyond saturation at ss_cold, because the nMOS cascode is shorter than the mirror and sits
on a raised source, so its V_GS is 70 to 90 mV higher. The shifts are now 0.3 V (source side) and
0.35 V (sink side), which leave at least 0.1 V on every mirror at both extremes.
