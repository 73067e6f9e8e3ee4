Summing-node CMFB range at ss_cold
==================================

At ss_cold the pMOS sources deliver a few percent less than their ratio near the edge of saturation. A cmc part of one unit (0.625 uA) then could not make up the difference against the fold sinks, and the output common mode settled at 0.36 V. The cmc part of each top source is now two units driven from the one-unit cmc diode, and the output common mode stays between 0.389 and 0.413 V over the corners.
