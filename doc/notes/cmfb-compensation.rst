CMFB phase margin with sop shorted to son
=========================================

Doubling the cmc part doubled the transconductance of the common-mode loop, and with the output shorted by dm (or open between steering phases) the loop crossed at 1.4 MHz with 53 degrees of margin. The compensation capacitors xcc_* on sop and son are now about 1 pF each. The worst case is 66 degrees at an 0.86 MHz crossing at tt, and at least 66 degrees at ss_cold and ff_hot.
