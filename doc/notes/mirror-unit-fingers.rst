Narrow mirror outputs in pp_stage and cmfb
==========================================

Mirror outputs scaled down from the 5 uA diodes came out narrower than 2 um, and they carried up to 58 % more than their width ratio. This moved the fold node to 0.33 V and left the fold cascode 6 mV of margin. Every pMOS source is now built from one 5 um unit at L = 4 um, and a device of n units is drawn with nf = n, so each finger matches the unit and the ratios hold within 0.1 %.
