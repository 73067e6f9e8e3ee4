null_int common-mode oscillation in hold
========================================

While nl is open the null_int inputs float, so C_AZ carries every output common-mode change to the pair gates, and the tail follows the gates. The inputs then present almost no capacitance, the output common-mode load of the cmfb loop falls from C_AZ (15 pF) to a few tens of femtofarads, and the loop crossing moves from 0.13 MHz to 25 MHz, past the poles at cmc, at the cmfb sense sources and at the fold nodes. The phase margin was -23 degrees at tt, and the outputs, the inputs and the tail oscillated together near 15 MHz with about 0.55 V peak to peak.

One C_AZ unit (1.7 pF) from the tail to vss fixes it. With the inputs floating, the current this capacitor draws as the tail follows the gates is taken from the pair, so it loads each output like about 0.85 pF of common-mode capacitance, while the tail stays still for differential signals and whenever the stage holds the inputs. In hold the crossing is now 1.9 to 3.1 MHz with 95 degrees of margin at tt, ss_cold and ff_hot, and the loop with the inputs connected is unchanged.
