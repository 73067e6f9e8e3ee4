.subckt mid_stage vdd vss inp inn out2 cm2 ibn ibp

* tail mirror master
xbias_p ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=14.77 l=2 nf=1 ad=4.283 as=4.283 pd=30.12 ps=30.12
* 10 uA tail, 5 uA a side
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=29.53 l=2 nf=1 ad=8.564 as=8.564 pd=59.64 ps=59.64

* lvt pair, bulk on its own source, so 0.4 V inputs leave the tail 0.5 V at ss_cold
xin_p foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=52.85 l=1 nf=1 ad=15.33 as=15.33 pd=106.3 ps=106.3
xin_n foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=52.85 l=1 nf=1 ad=15.33 as=15.33 pd=106.3 ps=106.3

* fold sink master
xbias_n ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=9.66 l=4 nf=1 ad=2.801 as=2.801 pd=19.9 ps=19.9
* fold sinks, 2.5 uA left for each cascode
xfold_p foldp ibn vss vss sky130_fd_pr__nfet_01v8 w=14.49 l=4 nf=1 ad=4.202 as=4.202 pd=29.56 ps=29.56
xfold_n foldn ibn vss vss sky130_fd_pr__nfet_01v8 w=14.49 l=4 nf=1 ad=4.202 as=4.202 pd=29.56 ps=29.56
* fold cascodes
xcasc_p out2 vcas foldp vss sky130_fd_pr__nfet_01v8 w=15.9 l=1 nf=1 ad=4.611 as=4.611 pd=32.38 ps=32.38
xcasc_n mirror vcas foldn vss sky130_fd_pr__nfet_01v8 w=15.9 l=1 nf=1 ad=4.611 as=4.611 pd=32.38 ps=32.38

* cascode gate branch
xvcas_feed vcas ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=2 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
* long, narrow diode, sized in simulation for fold nodes near 0.2 V
xvcas_diode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output mirror, no cascode so its diode stays above 0.4 V at ss_cold
xmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12.68 l=2 nf=1 ad=3.677 as=3.677 pd=25.94 ps=25.94
xmirror_o out2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12.68 l=2 nf=1 ad=3.677 as=3.677 pd=25.94 ps=25.94

* C_M2a from the output to the inverting input, bottom plate on the output
xcm2a_1 inn cm2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcm2a_2 inn cm2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* C_M2b to vss, so charge dumped equally on both inputs leaves the output still
xcm2b_1 inp vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xcm2b_2 inp vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* wire load estimate
cw_foldp foldp vss 10f
cw_foldn foldn vss 10f
cw_mirror mirror vss 10f

.ends mid_stage
