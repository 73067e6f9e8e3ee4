pp_stage with its cmfb at ff_hot, 1.62 V: headroom of every stacked device
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.temp 85
.param vsup=1.62 cm=-0.1 ra=1k rtap=5k cmid=3p cnull=15p rfb=100meg gain=5e5

* supplies, one per cell for the supply figures
vdds vdds 0 {vsup}
vddc vddc 0 {vsup}

* ideal 5 uA bias lines
iibn vdds ibn 5u
iibp ibp 0 5u
iibpc ibpc 0 5u
vvg vvg 0 0.4
vazp azp 0 0.5
vazn azn 0 0.5

* inputs through 1 kOhm, feedback tap through the divider impedance
vcm cm 0 {cm}
vinp sp cm dc 0 ac 0
vinn sn cm dc 0 ac 0
rinp sp inp {ra} noisy=0
rinn sn inn {ra} noisy=0
vref ref 0 0.2
vfb sf ref dc 0 ac 0
rfb sf fb {rtap} noisy=0

* phase lines: amplification, straight, output to the mid stand-in
vin in 0 {vsup}
vzr zr 0 0
vci ci 0 0
vdm dm 0 0
vop op 0 {vsup}
von on 0 0
vnl nl 0 0

xs vdds 0 inp inn fb ref azp azn sop son cmcs intp intn midp midn in zr ci dm op on nl ibn ibp pp_stage
xc vddc 0 sop son cmcc ibpc vvg cmfb

* differential test current for the output resistance
itest son sop dc 0 ac 0

* cmfb loop break, closed unless the loop gain is measured
vbrk cmcs cmcc dc 0 ac 0
ibrk 0 cmcs dc 0 ac 0

* mid_stage stand-in: fully differential integrator, C_M2 to outputs held at 0.4 V common mode
vsmp midp mp 0
vsmn midn mn 0
vmo mo 0 0.4
emp mop mo mn mp {gain}
emn mon mo mp mn {gain}
cmp mp mop {cmid}
cmn mn mon {cmid}
rmp mp mop {rfb} noisy=0
rmn mn mon {rfb} noisy=0

* null_int stand-in: the same with C_AZ
vsip intp ip 0
vsin intn in_ 0
eip iop mo in_ ip {gain}
ein ion mo ip in_ {gain}
cip ip iop {cnull}
cin in_ ion {cnull}
rip ip iop {rfb} noisy=0
rin in_ ion {rfb} noisy=0

.control
set noaskquit
alter vcm dc = -0.1
op
echo amplification, input common mode -0.1 V
let supply_ua = -i(vdds)*1e6
let out_cm_v = (v(sop)+v(son))/2
print supply_ua out_cm_v v(xs.ti) v(xs.tf) v(xs.tim) v(xs.tfm) v(xs.fp) v(xs.vfr) v(xs.vgp) v(xs.vcp) v(xs.tpp) v(xs.btp) v(sop) v(son) v(cmcc) v(xc.tp)
let margin = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtail_in: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcas_in: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xgin_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtail_fb: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcas_fb: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xgfb_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtaz_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xs.xaz_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xsink_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xs.xncas_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtop_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcm_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xpcas_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbt_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbin_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbrf_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbl_mp: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbl_dp: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbcp_s: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbcp_d: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbcn_s: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xc.xtail_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xc.xsen_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xc.xref_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xc.xnd: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xc.xnm: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vdsat])
echo xc.xpd: vds $&vds vdsat $&vdsat margin $&margin
let overdrive = @m.xs.xsi_inp_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inp_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inp_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inn_n: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_fb_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_fb_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_fb_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_ref_n: vgs - vth $&overdrive
let overdrive = @m.xs.xso_op_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_op_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_op_p: vgs - vth $&overdrive
let overdrive = @m.xs.xso_op_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_op_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_op_n: vgs - vth $&overdrive

alter vcm dc = 0.31
op
echo amplification, input common mode 0.31 V
let supply_ua = -i(vdds)*1e6
let out_cm_v = (v(sop)+v(son))/2
print supply_ua out_cm_v v(xs.ti) v(xs.tf) v(xs.tim) v(xs.tfm) v(xs.fp) v(xs.vfr) v(xs.vgp) v(xs.vcp) v(xs.tpp) v(xs.btp) v(sop) v(son) v(cmcc) v(xc.tp)
let margin = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtail_in.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtail_in: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcas_in: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xgin_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xgin_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtail_fb.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtail_fb: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcas_fb: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xgfb_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xgfb_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtaz_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtaz_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xs.xaz_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xsink_p.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xsink_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xs.xncas_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtop_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtop_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xtcm_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xtcm_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xpcas_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xpcas_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbt_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbt_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbin_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbin_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbrf_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbrf_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbl_mp.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbl_mp: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbl_dp.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbl_dp: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vdsat])
let vds = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vds])
let vdsat = abs(@m.xs.xbcp_s.msky130_fd_pr__nfet_01v8[vdsat])
echo xs.xbcp_s: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbcp_d.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbcp_d: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xs.xbcn_s.msky130_fd_pr__pfet_01v8[vdsat])
echo xs.xbcn_s: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xc.xtail_p.msky130_fd_pr__pfet_01v8[vdsat])
echo xc.xtail_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xc.xsen_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xref_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xc.xref_p: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xc.xnd: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let vds = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vds])
let vdsat = abs(@m.xc.xnm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xc.xnm: vds $&vds vdsat $&vdsat margin $&margin
let margin = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vdsat])
let vds = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xc.xpd.msky130_fd_pr__pfet_01v8[vdsat])
echo xc.xpd: vds $&vds vdsat $&vdsat margin $&margin
let overdrive = @m.xs.xsi_inp_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inp_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inp_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inn_n: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_fb_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_fb_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_fb_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_ref_n: vgs - vth $&overdrive
let overdrive = @m.xs.xso_op_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_op_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_op_p: vgs - vth $&overdrive
let overdrive = @m.xs.xso_op_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_op_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_op_n: vgs - vth $&overdrive

* nulling range: g_az at the integrator swing limits against a 1 mV input
alter vinp dc = 0.5m
alter vinn dc = -0.5m
op
let di = i(vsmp)-i(vsmn)
set di_in = "$&di"
alter vinp dc = 0
alter vinn dc = 0
alter vazp dc = 0.72
alter vazn dc = 0.3
op
let di = i(vsmp)-i(vsmn)
let null_range_mv = di/$di_in
print null_range_mv
alter vazp dc = 0.3
alter vazn dc = 0.72
op
let di = i(vsmp)-i(vsmn)
let null_range_mv = di/$di_in
print null_range_mv
alter vazp dc = 0.5
alter vazn dc = 0.5

* zeroing with the output in the null stand-in
alter vin dc = 0
alter vzr dc = 1.62
alter vop dc = 0
alter vnl dc = 1.62
op
echo zeroing, input common mode 0.31 V
let out_cm_v = (v(sop)+v(son))/2
print out_cm_v
let overdrive = @m.xs.xsi_inn_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inn_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inn_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_inn_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_inn_n: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_ref_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_ref_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_ref_p: vgs - vth $&overdrive
let overdrive = @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xsi_ref_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xsi_ref_n: vgs - vth $&overdrive
let overdrive = @m.xs.xso_nl_p.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_nl_p.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_nl_p: vgs - vth $&overdrive
let overdrive = @m.xs.xso_nl_n.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_nl_n.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_nl_n: vgs - vth $&overdrive

* dump
alter vnl dc = 0
alter vdm dc = 1.62
op
echo dump
let overdrive = @m.xs.xso_dm.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_dm.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_dm: vgs - vth $&overdrive

alter vin dc = 1.62
alter vzr dc = 0
alter vdm dc = 0
alter vop dc = 1.62
set vsup = 1.62
* cmfb loop by double injection at cmc: 1 mid stand-in, 2 null stand-in, 3 dm, 4 all open
set pm_min = 180
foreach mode 1 2 3 4
  alter vop dc = 0
  alter vnl dc = 0
  alter vdm dc = 0
  if $mode = 1
    alter vop dc = $vsup
  end
  if $mode = 2
    alter vnl dc = $vsup
  end
  if $mode = 3
    alter vdm dc = $vsup
  end
  alter @vbrk[acmag] = 1
  alter @ibrk[acmag] = 0
  ac dec 20 100 1g
  let tv = -v(cmcc)/v(cmcs)
  set vplot = $curplot
  alter @vbrk[acmag] = 0
  alter @ibrk[acmag] = 1
  ac dec 20 100 1g
  let ti = i(vbrk)/(1-i(vbrk))
  let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=ugf_hz
  let pm = 180 + phase_deg
  let dc_db = loop_db[0]
  echo cmfb loop case $mode: dc gain $&dc_db dB, crossing $&ugf_hz Hz, margin $&pm deg
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  alter @ibrk[acmag] = 0
end
alter vop dc = $vsup
alter vdm dc = 0
alter vnl dc = 0
echo cmfb_pm_deg = $pm_min
.endc
.end
