cmfb headroom
=============

The common-mode feedback of one stage is a pair of lvt pMOS differential pairs. Each compares one output (sop or son) with vvg, and the currents of the two sensing halves are summed in an nMOS diode. A mirror of that diode pulls the cmc diode, whose gate drives the two-unit cmc part of each top source in the stage. Every branch stacks at most two devices between the rails. The figures come from the headroom run of ``doc/headroom.rst`` and are printed by ``doc/headroom/table.py`` (1.62 V, amplification, worst of -0.1 and 0.31 V at the stage input and of both chop states), with vvg at 0.405 V and sop and son at 0.386 V (ss_cold) and 0.457 V (ff_low_supply).

=======  =====  ======  ============  ==============  ==================  ====================
Device   Drain  Source  ss_cold V_DS  ss_cold margin  ff_low_supply V_DS  ff_low_supply margin
=======  =====  ======  ============  ==============  ==================  ====================
xtail_p  tp     vdd     0.468         +0.380          0.722               +0.573
xsen_p   sum    tp      0.570         +0.458          0.399               +0.206
xref_p   vss    tp      1.151         +1.051          0.897               +0.668
xnd      sum    vss     0.582         +0.503          0.498               +0.368
xnm      cmc    vss     0.400         +0.321          0.581               +0.451
xpd      cmc    vdd     1.220         +1.129          1.038               +0.902
=======  =====  ======  ============  ==============  ==================  ====================

The sense pairs are lvt because their gates sit near 0.4 V. With pfet_01v8 the tail node would be near 1.55 V at ss_cold. The summing diode and mirror are lvt nMOS, so the drains of the sense devices stay low enough at ff_low_supply, where the sense devices are the tightest (+0.206 V).

Loop
----

The loop is broken at cmc by double injection in the block testbench (``signoff sim benches/blocks/blocks.toml pp_stage --corner CORNER``, ideal 5 uA bias, schematic). Its phase margin is read with the stage output steered to each of its loads. The ff_hot column is ff at 85 C and 1.62 V (corner ff_low_supply of that configuration).

=====================  ============  =============  ============
Load                   tt crossing   tt margin      ss_cold /
                       (kHz)         (deg)          ff_hot margin
                                                    (deg)
=====================  ============  =============  ============
mid stand-in (op)      233           83.6           83.9 / 83.2
null stand-in (nl)     59            88.6           88.7 / 88.6
sop shorted (dm)       855           66.2           68.6 / 62.9
all switches open      856           66.2           68.5 / 62.8
=====================  ============  =============  ============

The dominant pole is at the outputs, so the crossing is highest with only the stage's own 1 pF compensation capacitors (xcc_*) on sop and son. The second pole is at cmc, and the wider fold cascodes add capacitance at the fold nodes, which costs about 4 deg at ff_hot. The DC loop gain is 50 to 77 dB. In that testbench (ideal 5 uA, vvg at 0.4 V) the output common mode sits 22 mV above vvg at tt, 18 mV below it at ss_cold and 75 mV above it at ff, 85 C and 1.62 V. With the bias cell's own currents it sits between 19 mV below vvg (ss_cold) and 52 mV above it (ff_low_supply), because the fold sinks are sized 2.5% under the sum of the 8 um sources (``doc/headroom/pp_stage.rst``).
