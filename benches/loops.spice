* amplifier wired from its leaf cells as in yarrow_cfia, with a 0 V injection source at
* every loop port and each nulling integrator linked to its g_AZ gates through resistors
* that the deck swaps for a held voltage; phase lines are plain levels

vsup vdd 0 {vdd}

* phase lines, reset state
va_in a_in 0 0
va_zr a_zr 0 {vdd}
va_ci a_ci 0 0
va_dm a_dm 0 0
va_op a_op 0 0
va_on a_on 0 0
va_nl a_nl 0 {vdd}
vb_in b_in 0 0
vb_zr b_zr 0 {vdd}
vb_ci b_ci 0 0
vb_dm b_dm 0 0
vb_op b_op 0 0
vb_on b_on 0 0
vb_nl b_nl 0 {vdd}

* gain taps, the deck's gain parameter selects one
vg10 g10 0 {gain == 10 ? vdd : 0}
vg20 g20 0 {gain == 20 ? vdd : 0}
vg50 g50 0 {gain == 50 ? vdd : 0}
vg100 g100 0 {gain == 100 ? vdd : 0}
vg200 g200 0 {gain == 200 ? vdd : 0}
vg500 g500 0 {gain == 500 ? vdd : 0}
vg1000 g1000 0 {gain == 1000 ? vdd : 0}

* ping-pong input stages
xstage_a vdd 0 inp inn fb ref azpa azna sopa sona cmca intpa intna midp midn a_in a_zr a_ci a_dm a_op a_on a_nl ibn_sa ibp_sa pp_stage
xstage_b vdd 0 inp inn fb ref azpb aznb sopb sonb cmcb intpb intnb midp midn b_in b_zr b_ci b_dm b_op b_on b_nl ibn_sb ibp_sb pp_stage

* nulling integrators with their loop breaks and held-voltage links
xnull_a vdd 0 intpa intna nullpa nullna ibn_ia ibp_ia vcmi null_int
xnull_b vdd 0 intpb intnb nullpb nullnb ibn_ib ibp_ib vcmi null_int
vinj_pa linkpa nullpa dc 0 ac 0
vinj_na linkna nullna dc 0 ac 0
vinj_pb linkpb nullpb dc 0 ac 0
vinj_nb linknb nullnb dc 0 ac 0
rlink_pa linkpa azpa 1m
rlink_na linkna azna 1m
rlink_pb linkpb azpb 1m
rlink_nb linknb aznb 1m
vhold_pa holdpa 0 0.5
vhold_na holdna 0 0.5
vhold_pb holdpb 0 0.5
vhold_nb holdnb 0 0.5
rhold_pa holdpa azpa 1e12
rhold_na holdna azna 1e12
rhold_pb holdpb azpb 1e12
rhold_nb holdnb aznb 1e12

* summing-node common mode, broken at cmc
xcmfb_a vdd 0 sopa sona cmcdrva ibp_ca vvg cmfb
xcmfb_b vdd 0 sopb sonb cmcdrvb ibp_cb vvg cmfb
vinj_cmca cmca cmcdrva dc 0 ac 0
vinj_cmcb cmcb cmcdrvb dc 0 ac 0

* miller integrator broken at cm2, main loop broken at the divider top
xmid vdd 0 midp midn out2 cm2 ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
vinj_miller cm2 out dc 0 ac 0
vinj_main divtop out dc 0 ac 0
xdiv 0 divtop fb ref g10 g20 g50 g100 g200 g500 g1000 gain_div

xbias vdd 0 ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb ibn_m ibp_m ibn_o ibp_o vvg vcmi bias

* sense inputs through 1 kOhm, bench reference and load; the source resistances are
* the sensor's and stay out of the amplifier's noise
vcommon cm 0 {vcm}
vin src_p cm dc 0 ac 1
rsrc_p src_p inp 1k noisy=0
rsrc_n cm inn 1k noisy=0
vreference ref_source 0 0.2
rreference ref_source ref 100 noisy=0
cload out 0 20p
