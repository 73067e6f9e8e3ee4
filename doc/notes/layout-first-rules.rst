Contact rules met in the first drawings
=======================================

The first drawings of pp_stage passed LVS but failed the rules below in every copy of one drawn feature, besides the tap reach, which has a note of its own.

=====================  ==========================================================  ==============================================
Rule                   Cause                                                       Fix
=====================  ==========================================================  ==============================================
licon.9 with psdm.5a   gate contacts 0.19 um above the p-diffusion                 contacts 0.24 um above the diffusion
m1.5, met1.5           met1 of the gate pads 0.045 um past the mcon sideways       pads 0.06 um past the mcon on three sides
li.5                   li of the source and drain columns cut at the diffusion     li 0.08 um past the last licon
psdm.1, nsdm.1         tap implants of the column and of the tap row 45 nm apart   one implant over column and row
=====================  ==========================================================  ==============================================

KLayout reads m1.5 as 0.06 um on two adjacent edges. A long met1 column over a row of mcons passes with 0.03 um sideways, because its ends give the other pair of edges.
