Standard pMOS mirrors at 1.62 V
===============================

pfet_01v8 at L = 4 um has a threshold near 1.04 V at tt and 1.16 V at ss_cold, so a diode at
5 uA needs V_SG of about 1.2 V at tt and 1.33 V at ss_cold, which leaves no room for the
core below it at 1.62 V. Every pMOS mirror and cascode of the bias is pfet_01v8_lvt.
