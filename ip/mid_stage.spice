.subckt mid_stage vdd vss inp inn out2 cm2 ibn ibp

* tail mirror master
xbias_p ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=14.77 l=2 nf=1 ad=4.283 as=4.283 pd=30.12 ps=30.12
* 10 uA tail, 5 uA a side
xtail tail ibp vdd vdd sky130_fd_pr__pfet_01v8 w=29.53 l=2 nf=1 ad=8.564 as=8.564 pd=59.64 ps=59.64

* lvt pair, bulk on its own source, so 0.4 V inputs leave the tail 0.5 V at ss_cold
* 4 um long and 881 um2 because its offset is the step that every incoming stage meets at a handover
xin_p foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=220.25 l=4 nf=1 ad=63.87 as=63.87 pd=441.08 ps=441.08
xin_n foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=220.25 l=4 nf=1 ad=63.87 as=63.87 pd=441.08 ps=441.08

* fold sink master, at the length of the sinks
xbias_n ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=19.87 l=8 nf=1 ad=5.762 as=5.762 pd=40.32 ps=40.32
* fold sinks, 2.5 uA left for each cascode, 8 um long to cut their share of the offset
xfold_p foldp ibn vss vss sky130_fd_pr__nfet_01v8 w=29.81 l=8 nf=1 ad=8.645 as=8.645 pd=60.2 ps=60.2
xfold_n foldn ibn vss vss sky130_fd_pr__nfet_01v8 w=29.81 l=8 nf=1 ad=8.645 as=8.645 pd=60.2 ps=60.2
* fold cascodes
xcasc_p out2 vcas foldp vss sky130_fd_pr__nfet_01v8 w=15.9 l=1 nf=1 ad=4.611 as=4.611 pd=32.38 ps=32.38
xcasc_n mirror vcas foldn vss sky130_fd_pr__nfet_01v8 w=15.9 l=1 nf=1 ad=4.611 as=4.611 pd=32.38 ps=32.38

* cascode gate branch
xvcas_feed vcas ibp vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=2 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
* long, narrow diode, sized in simulation for fold nodes near 0.2 V
xvcas_diode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* output mirror, no cascode so its diode stays above 0.4 V at ss_cold
* 4 um long in stronger inversion for its offset share, since more area lowers the mirror pole and the Miller margin
xmirror_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=4 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78
xmirror_o out2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=4 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78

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
