.subckt yarrow_cfia vdd vss inp inn ref out a_in a_zr a_ci a_dm a_op a_on a_nl b_in b_zr b_ci b_dm b_op b_on b_nl g10 g20 g50 g100 g200 g500 g1000

* ping-pong input stages
xstage_a vdd vss inp inn fb ref azpa azna sopa sona cmca intpa intna midp midn a_in a_zr a_ci a_dm a_op a_on a_nl ibn_sa ibp_sa pp_stage
xstage_b vdd vss inp inn fb ref azpb aznb sopb sonb cmcb intpb intnb midp midn b_in b_zr b_ci b_dm b_op b_on b_nl ibn_sb ibp_sb pp_stage

* nulling integrators
xnull_a vdd vss intpa intna azpa azna ibn_ia ibp_ia vcmi null_int
xnull_b vdd vss intpb intnb azpb aznb ibn_ib ibp_ib vcmi null_int

* summing-node common mode
xcmfb_a vdd vss sopa sona cmca ibp_ca vvg cmfb
xcmfb_b vdd vss sopb sonb cmcb ibp_cb vvg cmfb

* miller integrator and output
xmid vdd vss midp midn out2 out ibn_m ibp_m mid_stage
xout vdd vss out2 out ibn_o ibp_o out_stage

* gain setting
xdiv vss out fb ref g10 g20 g50 g100 g200 g500 g1000 gain_div

xbias vdd vss ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb ibn_m ibp_m ibn_o ibp_o vvg vcmi bias

.ends yarrow_cfia
