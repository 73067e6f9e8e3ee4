Second analysis in a cosimulation deck
======================================

An ``op`` before ``tran`` in a deck with d_cosim loads Icarus a second time, and the second
instance reports no ports ("mismatched XSPICE/co-simulator input counts: 1/0"), so its
outputs never change. A cosimulation deck runs exactly one analysis and reads its operating
point from the transient.
