.subckt gain_div vss top fb bot g10 g20 g50 g100 g200 g500 g1000

* 5 kOhm units, 2 um wide, 500 kOhm from top to bot
* tap    R2 (kOhm)  units between the tap and bot
* t10    50         xr_91 to xr_136
* t20    25         xr_96 to xr_136
* t50    10         xr_99 to xr_136
* t100   5          xr_100 to xr_136
* t200   2.5        xr_102 to xr_136
* t500   1          xr_117 to xr_136
* t1000  0.5        xr_127 to xr_136

* R1 at gain 10
xr_1 top r1 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_2 r1 r2 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_3 r2 r3 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_4 r3 r4 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_5 r4 r5 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_6 r5 r6 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_7 r6 r7 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_8 r7 r8 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_9 r8 r9 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_10 r9 r10 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_11 r10 r11 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_12 r11 r12 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_13 r12 r13 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_14 r13 r14 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_15 r14 r15 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_16 r15 r16 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_17 r16 r17 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_18 r17 r18 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_19 r18 r19 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_20 r19 r20 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_21 r20 r21 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_22 r21 r22 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_23 r22 r23 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_24 r23 r24 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_25 r24 r25 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_26 r25 r26 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_27 r26 r27 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_28 r27 r28 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_29 r28 r29 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_30 r29 r30 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_31 r30 r31 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_32 r31 r32 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_33 r32 r33 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_34 r33 r34 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_35 r34 r35 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_36 r35 r36 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_37 r36 r37 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_38 r37 r38 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_39 r38 r39 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_40 r39 r40 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_41 r40 r41 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_42 r41 r42 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_43 r42 r43 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_44 r43 r44 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_45 r44 r45 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_46 r45 r46 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_47 r46 r47 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_48 r47 r48 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_49 r48 r49 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_50 r49 r50 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_51 r50 r51 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_52 r51 r52 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_53 r52 r53 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_54 r53 r54 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_55 r54 r55 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_56 r55 r56 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_57 r56 r57 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_58 r57 r58 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_59 r58 r59 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_60 r59 r60 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_61 r60 r61 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_62 r61 r62 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_63 r62 r63 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_64 r63 r64 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_65 r64 r65 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_66 r65 r66 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_67 r66 r67 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_68 r67 r68 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_69 r68 r69 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_70 r69 r70 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_71 r70 r71 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_72 r71 r72 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_73 r72 r73 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_74 r73 r74 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_75 r74 r75 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_76 r75 r76 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_77 r76 r77 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_78 r77 r78 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_79 r78 r79 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_80 r79 r80 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_81 r80 r81 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_82 r81 r82 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_83 r82 r83 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_84 r83 r84 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_85 r84 r85 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_86 r85 r86 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_87 r86 r87 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_88 r87 r88 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_89 r88 r89 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_90 r89 t10 vss sky130_fd_pr__res_high_po w=2 l=29.57

* taps 10 to 100, units in series
xr_91 t10 r91 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_92 r91 r92 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_93 r92 r93 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_94 r93 r94 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_95 r94 t20 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_96 t20 r96 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_97 r96 r97 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_98 r97 t50 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_99 t50 t100 vss sky130_fd_pr__res_high_po w=2 l=29.57

* taps 200 to 1000, units in parallel
xr_100 t100 t200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_101 t100 t200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_102 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_103 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_104 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_105 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_106 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_107 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_108 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_109 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_110 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_111 t200 m200 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_112 m200 t500 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_113 m200 t500 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_114 m200 t500 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_115 m200 t500 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_116 m200 t500 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_117 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_118 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_119 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_120 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_121 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_122 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_123 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_124 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_125 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_126 t500 t1000 vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_127 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_128 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_129 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_130 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_131 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_132 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_133 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_134 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_135 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57
xr_136 t1000 bot vss sky130_fd_pr__res_high_po w=2 l=29.57

* Tap switches in series with fb, which only drives gates, so no divider current flows
* through them. 30 squares keep R_on near 250 Ohm at ss_cold, which adds under 0.3 nV/rtHz
* to the 9 nV/rtHz of 5 kOhm. With the gate at 0 and both ends at 0.2 V or more, an off
* switch leaks about 2.4 pA at ff_hot.
xs_10 t10 g10 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_20 t20 g20 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_50 t50 g50 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_100 t100 g100 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_200 t200 g200 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_500 t500 g500 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xs_1000 t1000 g1000 fb vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* wire load estimate
cw_fb fb vss 20f

.ends gain_div
