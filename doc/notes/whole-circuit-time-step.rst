Ringing inner loops and the whole-circuit run time
==================================================

The first whole-circuit transients took 3 ns steps throughout and 455 s of CPU for the 160 us
step run. Two inner loops that the cell testbenches never closed were ringing. The nulling
integrators' common-mode loop lost its 15 pF load whenever nl opened and oscillated near
15 MHz (see the note on the null_int hold oscillation), and the fold-cascode boosters of the
amplifying stage had no compensation and oscillated near 12 MHz (see the note on the booster
oscillation). Both were found by saving every node of a 30 us run and ranking the nodes by the
ripple left after a 150 ns running mean.
