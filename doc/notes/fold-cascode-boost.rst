Output resistance of the folded cascode under a 0.4 V output
============================================================

With the output common mode at 0.4 V and the fold node near 0.24 V, the plain nMOS cascode had only 0.15 V across it. Its gds/ID rose to 0.4 per volt, and the output resistance came out at 7.5 MOhm against the required 50 MOhm. Each fold node now has a cascode booster, a pfet_01v8 pair that compares the node with the vfr reference and drives the cascode gate through an nMOS mirror. The output resistance is now 338 MOhm at tt.
