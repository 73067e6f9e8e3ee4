Miller loop margin at gain 10
=============================

With the programmable divider at gain 10 the feedback factor is ten times that at gain 100, and the main loop crosses at 0.5 to 0.7 MHz instead of near 50 kHz. The Miller loop, broken at cm2 in ``benches/stability.spice``, is measured with the main loop closed, and at gain 10 the main loop still has a loop gain near 0.25 at the Miller loop's crossing (2.2 to 2.7 MHz). That path reaches the inputs of mid_stage through the input stage, with more phase lag than C_M2, and took about 12 degrees from the Miller loop. At ff_hot, 85 C and 1.62 V the Miller loop had 48.7 degrees, against the limit of 50. At gains 100 and 1000 the same loop had 60 degrees or more.

Two changes were tried at ff_hot, gain 10, 85 C and 1.62 V (schematic cells, extracted stages). A third C_M1 unit (3 pF) lowered the Miller loop's crossing to 2.0 MHz and raised its margin only to 51.2 degrees, while the main loop fell to 54.6 degrees. Two 5 kOhm units in series with each half of C_M2 sped the main loop up and cut the Miller loop to 34.6 degrees.

The fix is a 10 kOhm zero resistor (two res_high_po units, xrz_1 and xrz_2) in series with C_M1 in out_stage. Its zero near 8 MHz adds phase lead to every path through the output stage. At gain 10 the Miller loop rose to 63.6 degrees and the main loop to 61.0 degrees at the same condition. The C_M2 path is unchanged, so the main loop's crossing at gain 100, and with it the settling time, stays where it was.

Over the three corners, 1.62 and 1.98 V and -40 and 85 C (``signoff sim`` of the stability bench with ``--at gain=10,1000``), the main loop now holds at least 60.8 degrees and every internal loop at least 63.6 degrees, both at gain 10 and ff_hot. At gain 100 the main loop keeps 87.3 degrees and the internal loops rose from 60.1 to 75.1 degrees. Rows phase_margin_gains and loop_phase_margin_gains of ``signoff/yarrow.toml`` hold gains 10 and 1000 to 50 degrees.
