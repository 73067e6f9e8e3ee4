.subckt out_stage vdd vss in out ibn ibp

* ibp termination
xbias_p ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=14.77 l=2 nf=1 ad=4.283 as=4.283 pd=30.12 ps=30.12

* replica of the nMOS output device, its gate is the steering reference
xbias_n ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=1 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
* nMOS output device, 20 times the replica
xout_n out in vss vss sky130_fd_pr__nfet_01v8 w=22.75 l=1 nf=1 ad=6.597 as=6.597 pd=46.08 ps=46.08

* steering tail, twice the replica current
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=2.28 l=1 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
* lvt steering pair, in above the replica gate turns the pMOS side down
xsteer_in vdd in tail vss sky130_fd_pr__nfet_01v8_lvt w=6.14 l=1 nf=1 ad=1.781 as=1.781 pd=12.86 ps=12.86
xsteer_ref gate_p ibn tail vss sky130_fd_pr__nfet_01v8_lvt w=6.14 l=1 nf=1 ad=1.781 as=1.781 pd=12.86 ps=12.86

* pMOS gate diode, 1/20 of the output device
xgate_p gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.56 l=0.5 nf=1 ad=1.032 as=1.032 pd=7.7 ps=7.7
* pMOS output device, lvt for margin at 1.25 V out and 1.62 V
xout_p out gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=71.14 l=0.5 nf=1 ad=20.63 as=20.63 pd=142.9 ps=142.9

* C_M1, bottom plate on the output
xcm1_1 cm1 out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcm1_2 cm1 out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 10 kOhm in series with C_M1 puts a zero near 8 MHz, which gives the Miller loop its
* margin at gain 10, where the fast main loop adds its own lag to it
xrz_1 in rz vss sky130_fd_pr__res_high_po w=2 l=29.57
xrz_2 rz cm1 vss sky130_fd_pr__res_high_po w=2 l=29.57

* wire load estimate
cw_gate_p gate_p vss 20f
cw_tail tail vss 5f

.ends out_stage
