Phase margin reading in the stability bench
===========================================

The first stability runs gave a Miller-loop margin of 426 deg and lost the nulling loop of
stage a altogether. The Miller loop closes through C_M2, so its negative feedback starts at
+90 deg, and unwrapping the phase from there added 360 deg at the crossing. The margin is now
180 deg less the magnitude of the principal phase at the crossing, and a loop is refused only
when its low-frequency phase lies more than 60 deg from the sign it must have (0 deg, or +90 deg
for the Miller loop). The held-integrator links of the first stage were left open when the
second stage's configurations ran, so every configuration now relinks both integrators before
its zeroing operating point.
