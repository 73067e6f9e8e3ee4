Polarity guard of the stability bench
=====================================

``benches/stability.spice`` sets a loop's margin to -180 deg when its phase at 1 mHz differs
from the expected value by more than 60 deg, so that a loop that starts as positive feedback
cannot pass. With the 8 um source unit and the trimmed fold sinks the summing node has more
output resistance, and the main loop's first pole falls near 0.55 mHz at ss, -40 C and 1.98 V.
The main loop then reads a phase of -61.2 deg at 1 mHz, and pm_main_deg reads -180 deg there
(``signoff sim signoff/yarrow.toml stability --corner ss_cold,ff_hot``, extracted stages), while
the same run puts the crossing at 33.0 kHz with a phase of -91.9 deg, a margin of 88.2 deg.
Before the sink trim the phase at 1 mHz was -53.4 deg and the row read 88.2 deg.

Fix
---

The guard now allows 90 deg from the expected phase at the lowest point of the sweep, which
tests the sign of the real part of the loop gain there. A loop that starts as positive
feedback still reads -180 deg, while a negative-feedback loop whose first pole lies below
1 mHz passes. On the same frozen cells at ss_cold, 1.98 V and -40 C the main loop now reads
88.13 to 88.15 deg, and every other margin of the run is unchanged to its printed digits.
