cmfb headroom
=============

The common-mode feedback of one stage is a pair of lvt pMOS differential pairs. Each compares one output (sop or son) with vvg, and the currents of the two sensing halves are summed in an nMOS diode. A mirror of that diode pulls the cmc diode, whose gate drives the two-unit cmc part of each top source in the stage. Every branch stacks at most two devices between the rails. The figures come from the same decks and operating points as the pp_stage table (1.62 V, worst of -0.1 and 0.31 V at the stage input), with sop and son near 0.4 V.

=======  =====  ======  ============  ==============  ===========  =============
Device   Drain  Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
=======  =====  ======  ============  ==============  ===========  =============
xtail_p  tp     vdd     0.441         +0.338          0.785        +0.654
xsen_p   sum    tp      0.580         +0.453          0.349        +0.167
xref_p   vss    tp      1.179         +1.059          0.835        +0.644
xnd      sum    vss     0.599         +0.510          0.486        +0.364
xnm      cmc    vss     0.380         +0.291          0.596        +0.474
xpd      cmc    vdd     1.239         +1.136          1.024        +0.897
=======  =====  ======  ============  ==============  ===========  =============

The sense pairs are lvt because their gates sit at 0.4 V. With pfet_01v8 the tail node would be near 1.55 V at ss_cold. The summing diode and mirror are lvt nMOS, so the drains of the sense devices stay low enough at ff_hot, where the sense devices are the tightest (+0.167 V).

Loop
----

The loop is broken at cmc by double injection. Its phase margin is read with the stage output steered to each of its loads.

=====================  ============  =============  ============
Load                   tt crossing   tt margin      ss_cold /
                       (kHz)         (deg)          ff_hot margin
                                                    (deg)
=====================  ============  =============  ============
mid stand-in (op)      234           83.9           83.8 / 84.2
null stand-in (nl)     59            88.7           88.7 / 88.8
sop shorted (dm)       858           66.9           66.4 / 67.8
all switches open      859           66.9           66.3 / 67.7
=====================  ============  =============  ============

The dominant pole is at the outputs, so the crossing is highest with only the stage's own 1 pF compensation capacitors (xcc_*) on sop and son. The second pole is at cmc. The DC loop gain is 52 to 74 dB, and the output common mode stays within 15 mV of 0.4 V at every corner.
