Standard-threshold pMOS inputs at 0.4 V
=======================================

The pfet_01v8 threshold is near 1.0 V at tt and 1.14 V at ss_cold, so a pair with its gates at 0.4 V needs its source above 1.55 V at ss_cold and leaves nothing for a tail at 1.62 V. The input pairs of null_int and mid_stage therefore use pfet_01v8_lvt with the bulk tied to the common source, which puts the tail node near 1.1 V at ss_cold and leaves the tail 0.4 V or more.
