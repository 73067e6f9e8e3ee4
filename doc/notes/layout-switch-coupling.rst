Switch-gate coupling in the drawn stage
=======================================

In ``layout/pp_stage.py`` the input switches sit at the left end of the top row, next to the
trunks, with the bias diode and then the switch drivers to their right. The channel under that
row holds, from the row downwards, the nets that the switches connect (fb, gpf, gpi, inp, inn,
gni, gnf, ref, mirrored about the centre), the bias lines, vss, the drive tracks (sa to sd, scb,
sdb, cib, inb and the inner nodes of the drivers) and vdd, which faces the channel of the pair
array. The drive nets have their trunks right of the row and every other net has its trunk on
the left, so no track of a switched net runs beside or across a drive track. The vss and vdd
tracks run the full length of the drive tracks, and every switched track spans all eight
switches.

The switches are drawn as the p side followed by its mirror image (``xsi_inp_p``, ``xsi_fb_p``,
``xsi_ref_n``, ``xsi_inn_n``, then ``xsi_inn_p``, ``xsi_ref_p``, ``xsi_fb_n`` and ``xsi_inp_n``
with source and drain exchanged), so every switch gate has the same neighbours as its mate. The
output steering switches are placed at the far end of their row from the fold cascodes.

Cause
-----

In the first drawing the drivers were left of the switches and every trunk was on the left. The
tracks of gpi, gni, gpf and gnf therefore ran about 80 um under the drivers in the same channel
as the drive tracks, in an order set only by the net names. The track of sc lay next to that of
gnf over 80 um, and sb lay 0.9 um from gpf over 75 um with only the inner node sb1 between them.
At ff_hot a 1.98 V edge on sc moves about 13 fC through 6.8 fF, which is close to the 14.1 fC
of one edge read at the ref pin. Only sc and sb coupled strongly, each into one gate of g_fb, so
the kicks did not cancel between the chop states and left a systematic offset.

Coupling
--------

The figures are the extracted capacitance between two nets, summed over the netlist that
``signoff extract signoff/pp_stage.toml pp_stage`` writes. A mate is the same pair with the p and
n sides exchanged.

=========  ===========  ===========  =========  ===========  ===========
Pair       First (fF)   Now (fF)     Mate       First (fF)   Now (fF)
=========  ===========  ===========  =========  ===========  ===========
sc, gnf    6.798        0.014        sd, gpf    0.208        0.016
sb, gpf    2.911        0.002        sa, gnf    < 0.001      < 0.001
sd, gnf    0.267        0.001        sc, gpf    0.182        < 0.001
sdb, gpf   0.214        0.003        scb, gnf   0.156        < 0.001
sc, gni    0.190        0.015        sd, gpi    0.183        0.017
sa, gpf    0.054        0.015        sb, gnf    0.014        0.014
sa, fb     0.015        0.022        sb, fb     0.020        0.022
=========  ===========  ===========  =========  ===========  ===========

Every coupling from a switch gate or a driver net to gpi, gni, gpf, gnf, inp, inn, fb, ref, ti
or tf is now 0.022 fF or less, and mates agree within 20 % wherever one of them exceeds
0.005 fF. What is left is mostly the wiring of each switch's own gate next to its own source and
drain. The steering gates (op, on, nl, dm) couple 0.036 to 0.040 fF to their own sources and
drains, equally on both sides, and op no longer couples 0.024 fF into fn.

Results
-------

The whole amplifier was run at ff_hot with ``signoff sim signoff/yarrow.toml dc --corner ff_hot
-j 1``, once with the first drawing, once with the present one (both extracted, parasitics
"c") and once on the schematic. The offset is referred to the input from the straight line
through the 1 mV and 9 mV runs at a common mode of 0 V. At -0.1 V and 0.3 V it lies within
0.1 uV of that value in all three runs.

================  ============  ===========  =============  ==============  ===========
Stage view        transient_mv  ref_peak_ua  ref_charge_fc  gain_error_pct  Offset (uV)
================  ============  ===========  =============  ==============  ===========
First drawing     2.527         7.91         14.14          0.226           +2.26
Present drawing   0.153         1.58         1.57           0.226           -0.12
Schematic         0.680         6.75         1.16           0.225           -0.07
================  ============  ===========  =============  ==============  ===========

The extraction reads a lower peak and transient than the schematic, which has no wire loads.
The gate lines sa to sd carry 35 to 46 fF of wiring each, which slows the edges of the 4 um
drivers and is the likely reason.

The present drawing passes ``signoff run signoff/pp_stage.toml -j 2`` with zero DRC errors, an
LVS match (93 devices, 24 ports) and gain_ratio at most 0.230 % on the extraction over the
twelve corner points. The cell shrank from 30022 to 29167 um2, and its wiring from 2509 to
2464 fF.
