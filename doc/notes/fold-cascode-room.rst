Fold cascode out of saturation at ff, 85 C and 1.62 V
=====================================================

The headroom tables had been read with ideal 5 uA bias currents and vvg at 0.4 V. With the bias
cell's own currents and the divider's vvg (4/18 of the supply, 0.36 V at 1.62 V), the stage at
ff, 85 C and 1.62 V ran at 6.9 uA a pair device, the fold reference vfr (I R) rose to 0.31 V,
and the nMOS fold cascode had only 0.054 V between the fold node and the 0.36 V summing node,
below its saturation voltage. The differential output resistance of the stage fell to 1.7 MOhm,
against the 50 MOhm of the plan (headroom run of ``doc/headroom.rst`` on the first circuit).

Three changes share the fix. vvg is 4.5/18 of the supply (0.405 V at 1.62 V), from the fifth
divider unit of the bias cell split in two. The fold reference resistors are 28 um long instead
of 32 um, which lowers vfr by an eighth (0.27 V at ff, 85 C, 0.16 V at ss_cold). The fold
cascodes are 12.44 um wide instead of 7.55 um (gm/ID 20 at tt), which lowers their saturation
voltage. At ff, 85 C and 1.62 V the cascode now keeps 0.055 V of margin and the fold sink
0.076 V, and the output resistance is 271 MOhm (969 MOhm at ss_cold). The wider cascodes lower
the fold-node pole to 12 MHz at ff, still more than five times the booster crossing.
