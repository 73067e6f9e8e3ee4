yarrow-sense raw offsets of both stages, both null_ints and the miller stage, each held near its balance

.options reltol=1e-6 vntol=1e-9 abstol=1e-13

vsup vdd 0 {vdd}
xbias vdd 0 ibn_sa ibp_sa ibn_sb ibp_sb ibn_ia ibp_ia ibn_ib ibp_ib ibp_ca ibp_cb
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias

* both stages zeroing, g_AZ gates equal
vl_in in 0 0
vl_zr zr 0 {vdd}
vl_ci ci 0 0
vl_dm dm 0 0
vl_op op 0 0
vl_on on 0 0
vl_nl nl 0 {vdd}
vinp inp 0 0
vinn inn 0 0
vref ref 0 0.2
vfb fb 0 0.2
vgate gate 0 {gate}
vsteer_p steerp 0 {ground}
vsteer_n steern 0 {ground}
* each stage's outputs are shorted through 0 V rather than held, because a held common mode
* rails the cmfb and moves the raw current by a fifth. The source carries half the differential current.
vshort_a intpa intna 0
vshort_b intpb intnb 0
xstage_a vdd 0 inp inn fb ref gate gate sopa sona cmca intpa intna steerp steern in zr ci dm op on nl ibn_sa ibp_sa pp_stage
xstage_b vdd 0 inp inn fb ref gate gate sopb sonb cmcb intpb intnb steerp steern in zr ci dm op on nl ibn_sb ibp_sb pp_stage
xcmfb_a vdd 0 sopa sona cmca ibp_ca vvg cmfb
xcmfb_b vdd 0 sopb sonb cmcb ibp_cb vvg cmfb

* null_ints held near balance by 1 GOhm from each output to its own input and 1 GOhm to the
* common level. Their offsets move by less than 1e-4 of themselves between 1 and 10 GOhm.
vcommon common 0 {common}
rin_pa common inpa 1g
rin_na common inna 1g
rin_pb common inpb 1g
rin_nb common innb 1g
rf_pa nullpa inpa 1g
rf_na nullna inna 1g
rf_pb nullpb inpb 1g
rf_nb nullnb innb 1g
xnull_a vdd 0 inpa inna nullpa nullna ibn_ia ibp_ia vcmi null_int
xnull_b vdd 0 inpb innb nullpb nullnb ibn_ib ibp_ib vcmi null_int

* miller stage, out at ref
xmid vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
cload out 0 20p
vg10 g10 0 0
vg20 g20 0 0
vg50 g50 0 0
vg100 g100 0 {vdd}
vg200 g200 0 0
vg500 g500 0 0
vg1000 g1000 0 0
xdiv 0 out fbm ref g10 g20 g50 g100 g200 g500 g1000 gain_div
vmidp midp 0 {ground}
vset setn 0 {2 * ground - 0.2}
rin setn midn 1g
rf out midn 1g

.control
set numdgt = 12
op
set run = $curplot
setplot const
let raw_a = 2 * {$run}.i(vshort_a)
let raw_b = 2 * {$run}.i(vshort_b)
let top = {$run}.v(out) - {$run}.v(ref)
let vos_mid = {$run}.v(midp) - {$run}.v(midn)
foreach stage a b
  let in_{$stage} = {$run}.v(inp{$stage}) - {$run}.v(inn{$stage})
  let out_{$stage} = {$run}.v(nullp{$stage}) - {$run}.v(nulln{$stage})
  let level_{$stage} = ({$run}.v(nullp{$stage}) + {$run}.v(nulln{$stage})) / 2
  let output_{$stage} = {$run}.v(intp{$stage})
end

print top vos_mid raw_a raw_b in_a in_b out_a out_b > zeroing.txt
print level_a level_b output_a output_b >> zeroing.txt
rusage time
.endc
.end
