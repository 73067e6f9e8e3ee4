.subckt bias vdd vss ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb ibn_m ibp_m ibn_o ibp_o vvg vcmi

* core mirror, lvt for 1.62 V, vdsat 0.16 V inside the 0.3 V cascode shift
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* core mirror diode
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* beta multiplier diode, moderate inversion
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
* four copies of xn1 set the density ratio
xn2_1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
xn2_2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
xn2_3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
xn2_4 pg ng rs vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
* core resistor in two units, 5 uA outputs at tt
xr_core_1 rs rs1 vss sky130_fd_pr__res_high_po w=1 l=18.2
xr_core_2 rs1 vss vss sky130_fd_pr__res_high_po w=1 l=18.2

* weak pull-up, well under the sense sink
xsu_pull su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sense, sinks microamps once ng is up
xsu_sense su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up injection into the core diode
xsu_inject pg su ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the source mirror
xpcd pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* source cascode shift, 0.3 V at 5 uA
xr_pc pr pc vss sky130_fd_pr__res_high_po w=0.35 l=60
* copy of the core diode
xpcs pc ng vss vss sky130_fd_pr__nfet_01v8 w=11.84 l=4 nf=1 ad=3.4336 as=3.4336 pd=24.26 ps=24.26
* copy of the core mirror
xncs nc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* sink cascode shift, 0.3 V at 5 uA, so the output cascodes keep saturation at ff, 85 C and 1.62 V
xr_nc nc nr vss sky130_fd_pr__res_high_po w=0.35 l=64
* replica of the sink mirror
xncd nr nr vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54

* copy of the core mirror
xpr pra pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* source cascode
xprc nm pc pra vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
* sink cascode, short, output down to 0.7 V
xnrc nm nc nra vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
* sink mirror, vdsat 0.15 V inside the 0.35 V cascode shift
xnr nra nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54

* source mirror, 5 uA
xpo_sa po_sa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
xpo_sb po_sb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
xpo_ia po_ia pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
xpo_ib po_ib pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
xpo_m po_m pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
xpo_o po_o pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.81 l=4 nf=1 ad=9.2249 as=9.2249 pd=64.2 ps=64.2
* source cascode
xpoc_sa ibn_sa pc po_sa vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xpoc_sb ibn_sb pc po_sb vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xpoc_ia ibn_ia pc po_ia vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xpoc_ib ibn_ib pc po_ib vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xpoc_m ibn_m pc po_m vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
xpoc_o ibn_o pc po_o vdd sky130_fd_pr__pfet_01v8_lvt w=12.44 l=1 nf=1 ad=3.6076 as=3.6076 pd=25.46 ps=25.46
* sink mirror, 5 uA
xno_sa no_sa nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_sb no_sb nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_ia no_ia nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_ib no_ib nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_ca no_ca nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_cb no_cb nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_m no_m nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
xno_o no_o nm vss vss sky130_fd_pr__nfet_01v8 w=6.48 l=4 nf=1 ad=1.8792 as=1.8792 pd=13.54 ps=13.54
* sink cascode
xnoc_sa ibp_sa nc no_sa vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_sb ibp_sb nc no_sb vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_ia ibp_ia nc no_ia vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_ib ibp_ib nc no_ib vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_ca ibp_ca nc no_ca vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_cb ibp_cb nc no_cb vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_m ibp_m nc no_m vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
xnoc_o ibp_o nc no_o vss sky130_fd_pr__nfet_01v8 w=1.74 l=1 nf=1 ad=0.5046 as=0.5046 pd=4.06 ps=4.06

* 18 units of 100 kOhm, the fifth split so vvg sits at 4.5/18 of vdd and stays above 0.4 V at 1.62 V
xr_ref_1 vss rr1 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_4 rr3 rr4 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_half_lo rr4 vvg vss sky130_fd_pr__res_high_po w=0.35 l=54.5
xr_half_hi vvg vcmi vss sky130_fd_pr__res_high_po w=0.35 l=54.5
xr_ref_6 vcmi rr6 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_7 rr6 rr7 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_8 rr7 rr8 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_9 rr8 rr9 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_10 rr9 rr10 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_11 rr10 rr11 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_12 rr11 rr12 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_13 rr12 rr13 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_14 rr13 rr14 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_15 rr14 rr15 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_16 rr15 rr16 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_17 rr16 rr17 vss sky130_fd_pr__res_high_po w=0.35 l=109
xr_ref_18 rr17 vdd vss sky130_fd_pr__res_high_po w=0.35 l=109
* reference decoupling
xc_vvg_1 vvg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* reference decoupling
xc_vcmi_1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load estimate
cw_pg pg vss 50f
cw_ng ng vss 20f
cw_pc pc vss 40f
cw_nc nc vss 40f
cw_nm nm vss 40f
cw_vvg vvg vss 30f
cw_vcmi vcmi vss 30f

.ends
