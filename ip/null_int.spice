.subckt null_int vdd vss inp inn outp outn ibn ibp vcmi

* top mirror master, moderate inversion keeps ibp near mid-supply at ss_cold
xbias_p ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=14.77 l=2 nf=1 ad=4.283 as=4.283 pd=30.12 ps=30.12
* 4 uA tail, 2 uA a side
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=11.81 l=2 nf=1 ad=3.425 as=3.425 pd=24.2 ps=24.2
* output branch sources, no cascode so the top of the swing reaches 1.3 V
xtop_p outp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4.43 l=2 nf=1 ad=1.285 as=1.285 pd=9.44 ps=9.44
xtop_n outn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4.43 l=2 nf=1 ad=1.285 as=1.285 pd=9.44 ps=9.44

* lvt pair, bulk on its own source, so 0.4 V inputs leave the tail 0.5 V at ss_cold
xin_p foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=44.35 l=2 nf=1 ad=12.86 as=12.86 pd=89.28 ps=89.28
xin_n foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=44.35 l=2 nf=1 ad=12.86 as=12.86 pd=89.28 ps=89.28

* fold sink master, long for match between the two fold sinks
xbias_n ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=4 nf=1 ad=2.801 as=2.801 pd=19.9 ps=19.9
* fixed fold sinks
xfold_p foldp ibn vss vss sky130_fd_pr__nfet_01v8 w=2.51 l=4 nf=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
xfold_n foldn ibn vss vss sky130_fd_pr__nfet_01v8 w=2.51 l=4 nf=1 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
* fold sinks steered by the cmfb, 2:1 from its diode for loop gain
xsteer_p foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=3.86 l=4 nf=1 ad=1.119 as=1.119 pd=8.3 ps=8.3
xsteer_n foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=3.86 l=4 nf=1 ad=1.119 as=1.119 pd=8.3 ps=8.3
* fold cascodes
xcasc_p outp vcas foldp vss sky130_fd_pr__nfet_01v8 w=9.54 l=1 nf=1 ad=2.767 as=2.767 pd=19.66 ps=19.66
xcasc_n outn vcas foldn vss sky130_fd_pr__nfet_01v8 w=9.54 l=1 nf=1 ad=2.767 as=2.767 pd=19.66 ps=19.66

* cascode gate branch
xvcas_feed vcas ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=2 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
* long, narrow diode, sized in simulation for fold nodes near 0.2 V
xvcas_diode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* cmfb tails
xcm_tail_a cmsa ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=2 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
xcm_tail_b cmsb ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=2 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
* differential-difference sensing, bulk on source for headroom at 0.72 V outputs
xcm_sense_op cmx outp cmsa cmsa sky130_fd_pr__pfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xcm_sense_ra cmc vcmi cmsa cmsa sky130_fd_pr__pfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xcm_sense_on cmx outn cmsb cmsb sky130_fd_pr__pfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xcm_sense_rb cmc vcmi cmsb cmsb sky130_fd_pr__pfet_01v8_lvt w=1.55 l=2 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
* cmfb diodes, the dump side keeps both pairs at equal drain voltage
xcm_load_c cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=4 nf=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44
xcm_load_x cmx cmx vss vss sky130_fd_pr__nfet_01v8 w=1.93 l=4 nf=1 ad=0.5597 as=0.5597 pd=4.44 ps=4.44

* C_AZ, output to the input of its own side, 28 units for 48 pF so a zeroing phase
* leaves at least half of an error at ff_hot
xcaz_p1 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p2 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p3 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p4 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p5 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p6 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p7 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p8 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p9 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p10 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p11 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p12 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p13 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p14 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p15 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p16 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p17 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p18 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p19 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p20 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p21 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p22 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p23 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p24 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p25 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p26 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p27 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_p28 inp outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n1 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n2 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n3 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n4 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n5 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n6 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n7 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n8 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n9 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n10 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n11 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n12 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n13 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n14 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n15 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n16 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n17 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n18 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n19 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n20 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n21 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n22 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n23 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n24 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n25 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n26 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n27 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcaz_n28 inn outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* tail cap, one C_AZ unit, keeps the cmfb loop stable while the inputs float
xcap_tail tail vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* wire load estimate
cw_foldp foldp vss 10f
cw_foldn foldn vss 10f
cw_cmc cmc vss 5f

.ends null_int
