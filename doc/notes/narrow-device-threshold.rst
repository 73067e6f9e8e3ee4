Narrow devices and the width tables
===================================

The gm/ID tables are taken at W = 5 um, and narrow devices depart from them. The cascode gate diode (xvcas_diode, 1.2 um by 8 um) came out about 80 mV above the value expected from the tables, which put the fold nodes at 0.21 V, so its width is set from simulation to bring the fold nodes near 0.15 to 0.2 V. The same effect makes the narrow pMOS mirror outputs of null_int carry more than their width ratio (1.8 uA instead of 1.5 uA in xtop_*, 1.35 uA instead of 1 uA in xcm_tail_* and xvcas_feed), which is still open: the fix is to build each mirror from repeated unit devices of one width.
