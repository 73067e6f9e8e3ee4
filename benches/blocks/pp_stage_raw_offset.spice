pp_stage in the stage bench's loop: raw input offset with the g_AZ gates equal, one mismatch sample a run
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.include ../../ip/null_int.spice
.include ../../ip/mid_stage.spice
.include ../../ip/out_stage.spice
.include ../../ip/gain_div.spice
.include ../../ip/bias.spice
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.nodeset v(out)=0.7 v(fb)=0.205

* supply and bias from the bias cell
vsup vdd 0 {vdd}
xbias vdd 0 ibn_s ibp_s ibn_spare ibp_spare ibn_i ibp_i ibn_ispare ibp_ispare ibp_c ibp_cspare
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
vspare_n ibn_spare 0 0.7
vspare_p ibp_spare 0 0.7
vspare_ni ibn_ispare 0 0.7
vspare_pi ibp_ispare 0 0.7
vspare_pc ibp_cspare 0 0.7

* 5 mV at 0 V common mode keeps the output near 0.7 V, clear of the rails for offsets of either sign
vcommon cm 0 0
vhalf_p src_p cm dc 2.5m ac 0.5
vhalf_n cm src_n dc 2.5m ac 0.5
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
vreference ref_source 0 0.2
rreference ref_source ref 100

* amplification, straight
vl_in in 0 {vdd}
vl_zr zr 0 0
vl_ci ci 0 0
vl_dm dm 0 0
vl_op op 0 {vdd}
vl_on on 0 0
vl_nl nl 0 0

* g_AZ gates equal, at vcmi
xstage vdd 0 inp inn fb ref vcmi vcmi sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage
xcmfb vdd 0 sop son cmc ibp_c vvg cmfb

xmid vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
* divider at gain 100
xdiv 0 out fb ref 0 0 0 vdd 0 0 0 gain_div
cload out 0 20p
xnull vdd 0 intp intn nullp nulln ibn_i ibp_i vcmi null_int
cnull_p nullp 0 1p
cnull_n nulln 0 1p

.control
set noaskquit
op
let feedback = v(fb) - v(ref)
let input = v(inp) - v(inn)
ac lin 1 1m 1m
* g_in/g_fb of this sample, so that the offset is referred to the input
let ratio = real((v(fb) - v(ref)) / (v(inp) - v(inn)))
let raw_offset_mv = (op1.feedback / ratio - op1.input) * 1e3
print raw_offset_mv
.endc
.end
