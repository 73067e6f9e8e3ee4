Output common mode after the 8 um source unit
=============================================

With every ibp source on the 8 um unit (``doc/notes/tail-unit-length.rst``) the gain spread
fell, but the summing-node common mode fell with it. The headroom run (``signoff sim
benches/blocks/blocks.toml pp_stage_headroom``, schematic, 0.31 V input) put sop at 0.341 V at
ss_cold, against 0.408 V with the 4 um unit, and at 0.383 V at ff_low_supply, where the fold
cascode kept only 8.2 mV of margin instead of 55 mV and set the stage_headroom figure. In the
offset bench at ss_cold (sample 12, extracted stage) stage a sat at 0.285 V and stage b at 0.367
V, so the Miller input moved by 82 mV at every handover. out - ref stepped by about +3.1 mV when
stage b came in and -2.9 mV when stage a came in, and handover_mv rose from 2.91 to 3.13 mV.

Cause
-----

An 8 um pfet_01v8 source gives less than its unit ratio when it works at 0.17 to 0.32 V of V_SD
against the 1.06 to 1.22 V of the diode ``xdp``. The tails carried 4.2% less current than with
the 4 um unit at ss_cold and 1.5% less at ff_low_supply, although the bias cell delivered the
same ibp current. The fold sinks come from ibn and did not change, so the cmc-steered part of
the top sources had to make up 0.27 to 0.35 uA. The cmfb cell turns that into a common-mode
error, and its spread between the two stages grows with it.

Fix
---

The fold sinks are sized for 97.5% of the sources' sum (W = 35.6 um instead of 36.52 um), and
the ibn diode and the pMOS cascode gate current keep their widths. The cmc-steered part then
works near the middle of its range. The headroom run reads sop at 0.386 V at ss_cold and
0.457 V at ff_low_supply, and the fold cascode keeps 88 mV at ff_low_supply, so stage_headroom is
set again by ``xbcp_s`` (31.8 mV, as with the 4 um unit). The offset bench at ss_cold then reads a worst handover_mv of 2.62 mV over the
12 samples (``doc/notes/mid-stage-offset.rst``). A cascoded mirror master would hold the ratio at every corner without a trim, but
it adds a device that the layout script does not place.
