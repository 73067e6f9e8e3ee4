pp_stage with its real loads in the amplifier: mid and output stages, null_int, cmfb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.include ../../ip/mid_stage.spice
.include ../../ip/out_stage.spice
.include ../../ip/gain_div.spice
.include ../../ip/null_int.spice
.temp 27
.param vsup=1.8

vdd vdd 0 {vsup}

* ideal 5 uA bias lines, one pair a block
iibn_s vdd ibn_s 5u
iibp_s ibp_s 0 5u
iibp_c ibp_c 0 5u
iibn_m vdd ibn_m 5u
iibp_m ibp_m 0 5u
iibn_o vdd ibn_o 5u
iibp_o ibp_o 0 5u
iibn_i vdd ibn_i 5u
iibp_i ibp_i 0 5u
vvg vvg 0 0.4
vcmi vcmi 0 0.5

* sense inputs through 1 kOhm at 0 V, bench reference through 100 Ohm
vcm cm 0 0
rinp cm inp 1k noisy=0
rinn cm inn 1k noisy=0
vreference ref_source 0 0.2
rreference ref_source ref 100 noisy=0

* phase lines: a level per line, all steering lines open for 156 ns from 200 ns
vgap gap 0 pulse(1 0 200n 2n 2n 152n 1)
vin in 0 {vsup}
vzr zr 0 0
vci ci 0 0
von on 0 0
vlop lop 0 {vsup}
vlnl lnl 0 0
vldm ldm 0 0
bop op 0 v=v(lop)*v(gap)
bnl nl 0 v=v(lnl)*v(gap)
bdm dm 0 v=v(ldm)*v(gap)

xs vdd 0 inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage
xc vdd 0 sop son cmc ibp_c vvg cmfb

* main loop: mid and output stages, divider, 20 pF
xm vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xo vdd 0 out2 out ibn_o ibp_o out_stage
xd 0 out fb ref gain_div
cload out 0 20p
* bleeds hold the mid inputs while no stage drives them
rbleed_mp midp vvg 1g
rbleed_mn midn vvg 1g

* nulling loop: integrator drives g_AZ only while nl is closed, 0.5 V otherwise
xn vdd 0 intp intn nullp nulln ibn_i ibp_i vcmi null_int
rbleed_ip intp vvg 1g
rbleed_in intn vvg 1g
vazhold azhold 0 0.5
rnull_p nullp azp 1e12
rnull_n nulln azn 1e12
rhold_p azhold azp 1
rhold_n azhold azn 1

* booster loop breaks at the cascode gates
* The gate nodes vgxp and vgxn exist only in the copy of the cell that pp_stage_boost.spice cuts
* open. With the cell itself each break source ends on a node of its own and carries no current.
vbreak_p xs.vgxp xs.vgp dc 0 ac 0
ibreak_p 0 xs.vgxp dc 0 ac 0
vbreak_n xs.vgxn xs.vgn dc 0 ac 0
ibreak_n 0 xs.vgxn dc 0 ac 0
.end
