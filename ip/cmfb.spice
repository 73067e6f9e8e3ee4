.subckt cmfb vdd vss sop son cmc ibp vvg
* ibp diode, eight source units
xdp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=39.44 l=4 nf=8 ad=11.4376 as=11.4376 pd=79.46 ps=79.46
* sense tails, one source unit
xtail_p tp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4.93 l=4 nf=1 ad=1.4297 as=1.4297 pd=10.44 ps=10.44
xtail_n tn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4.93 l=4 nf=1 ad=1.4297 as=1.4297 pd=10.44 ps=10.44
* sense pairs, lvt so a 0.4 V gate fits at ss_cold
xsen_p sum sop tp tp sky130_fd_pr__pfet_01v8_lvt w=1.99 l=4 nf=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56
xref_p vss vvg tp tp sky130_fd_pr__pfet_01v8_lvt w=1.99 l=4 nf=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56
xsen_n sum son tn tn sky130_fd_pr__pfet_01v8_lvt w=1.99 l=4 nf=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56
xref_n vss vvg tn tn sky130_fd_pr__pfet_01v8_lvt w=1.99 l=4 nf=1 ad=0.5771 as=0.5771 pd=4.56 ps=4.56
* summing diode and mirror, lvt so the sense drains keep their room at ff_hot
xnd sum sum vss vss sky130_fd_pr__nfet_01v8_lvt w=1.69 l=4 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96
xnm cmc sum vss vss sky130_fd_pr__nfet_01v8_lvt w=1.69 l=4 nf=1 ad=0.4901 as=0.4901 pd=3.96 ps=3.96
* cmc diode, one unit against the two-unit cmc part of each stage top source
xpd cmc cmc vdd vdd sky130_fd_pr__pfet_01v8 w=4.93 l=4 nf=1 ad=1.4297 as=1.4297 pd=10.44 ps=10.44

* wire load estimate
cw_sum sum vss 10f
cw_cmc cmc vss 20f
.ends cmfb
