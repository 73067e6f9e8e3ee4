Handover charge and the mid_stage offset
========================================

The dump phase shorts sop to son, so every incoming stage meets the Miller input at the
mid_stage's own input offset. The charge that moves through the summing-node capacitance
(the 1 pF ``xcc_p`` and ``xcc_n`` dominate) has the same sign in both chop states and is not
averaged out. At ss_cold sample 12 the offset bench read 10.3 uV and a step of -2.3 mV in
out - ref at every handover.

Cause
-----

An operating-point run of the Miller testbench (``benches/blocks/miller.spice`` with ss_cold
mismatch, 40 seeds, schematic, a scratch deck outside the project) put the sigma of the
mid_stage input offset at 1.99 mV. Growing one group at a time by four times its area showed
where it came from.

==================================  ==============
Change                              Offset sigma
==================================  ==============
none (pair 53 um2, L = 1 um)        1.99 mV
input pair, 4x area                 1.25 mV
output mirror, 4x area              1.83 mV
fold sinks and their master, 4x     2.01 mV
fold cascodes, 4x                   1.99 mV
==================================  ==============

The lvt input pair dominates, and the output mirror comes next.

Failure
-------

Growing the output mirror with the pair (W and L doubled) took the Miller loop to 49.9 deg of
margin at ff_hot, against 53.0 deg before, because the mirror pole fell with the area.

Fix
---

The input pair is 4 um long (W = 220.25 um, 881 um2 a device, gm/ID 16). The mirror is 4 um
long at the same width as before (gm/ID 11), which doubles its area and lowers its gm, so its
pole moves little. The fold sinks and their master are 8 um long at the same gm/ID. The same
scratch run puts the sigma at 0.66 mV. The miller testbench (``signoff sim benches/blocks/blocks.toml miller`` at the eight corners
of that configuration, schematic) reads a Miller margin of at least 51.8 deg (ff_low_supply,
52.1 deg before) and a main-loop margin of at least 88.8 deg.

Results
-------

The offset bench (``signoff sim signoff/yarrow.toml offset --corner ss_cold --samples 12``,
extracted stages, every other cell schematic) before and after this change and the 8 um source
unit with its sink trim (``doc/notes/tail-unit-length.rst``):

=====================================  ===========  ==========
Figure (36 readings)                   Before       After
=====================================  ===========  ==========
offset_uv, worst (sample 12)           10.27 uV     3.51 uV
offset_uv above 5 uV                   6            0
handover_mv, worst                     2.91 mV      2.62 mV
handover_mv, median of the samples     1.5 mV       0.7 mV
cmrr_db, lowest                        139.6 dB     137.4 dB
=====================================  ===========  ==========

Before, out - ref stepped by -2.3 mV at every handover of sample 12, whichever stage came in.
After, the same-sign part is below 0.1 mV and the step alternates with the incoming stage
(+1.6 mV when stage b comes in and -1.5 mV for stage a in sample 12, -2.5 and +2.6 mV in
sample 1). That part comes from a difference between the two stages, not from the Miller
input, and it averages out over a chop period, so it does not reach the offset. It sets the
worst handover_mv, which still misses the aim of 2 mV in samples 1 and 5.

No way was found to dump at the Miller input's level with the existing phase lines. While one
stage dumps, the other drives the Miller input, so a switch to midp or midn in the dump phase
would put the dumping stage's current into the Miller integrator.
