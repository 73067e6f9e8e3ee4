pp_stage with its cmfb: transconductances, output resistance, noise and cmfb loop
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.csparam supply={vdd}
.param cm=0 ra=1k rtap=5k cmid=3p cnull=15p rfb=100meg gain=5e5

* supplies, one per cell for the supply figures
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}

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
vin in 0 {vdd}
vzr zr 0 0
vci ci 0 0
vdm dm 0 0
vop op 0 {vdd}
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
op
let supply_ua = -i(vdds)*1e6
let cmfb_supply_ua = -i(vddc)*1e6
let out_cm_v = (v(sop)+v(son))/2
let fold_v = v(xs.fp)
let cmc_v = v(cmcc)
print supply_ua cmfb_supply_ua out_cm_v fold_v cmc_v

* transconductances at 10 Hz, differential current into the virtual ground
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 10 10
let gm = real(i(vsmp)-i(vsmn))*1e6
set gm_in = "$&gm"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vfb[acmag] = 1
ac lin 1 10 10
let gm = -real(i(vsmp)-i(vsmn))*1e6
set gm_fb = "$&gm"
alter @vfb[acmag] = 0
alter @vazp[acmag] = 0.5
alter @vazn[acmag] = 0.5
alter @vazn[acphase] = 180
ac lin 1 10 10
let gm = real(i(vsmp)-i(vsmn))*1e6
set gm_az = "$&gm"
let ratio = $gm_in/$gm_az
echo gm_in_us = $gm_in
echo gm_fb_us = $gm_fb
echo gm_az_us = $gm_az
echo gm_in_over_gm_az = $&ratio
alter @vazp[acmag] = 0
alter @vazn[acmag] = 0

* white noise at 10 kHz is the total less every flicker generator
noise v(mop,mon) vinp lin 1 10k 10k 1
let flicker = 0
foreach dev xlp_cib xlp_inb xlp_sa1 xlp_sa2 xlp_sb1 xlp_sb2 xlp_sc1 xlp_sc2 xlp_sc xlp_sd1 xlp_sd2 xlp_sd
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach dev xgin_p xgin_n xgfb_p xgfb_n xtail_in xtail_fb xtcas_in xtcas_fb xtaz_p xtaz_n xbt_p xbt_n
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach dev xbin_p xbin_n xbrf_p xbrf_n xtop_p xtop_n xtcm_p xtcm_n xpcas_p xpcas_n xdp xbcp_d
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach dev xbcn_s
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach dev xln_cib xln_inb xln_sa1 xln_sa2 xln_sb1 xln_sb2 xln_sc1 xln_sc2 xln_sc xln_sd1 xln_sd2 xln_sd
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach dev xsi_inp_p xsi_fb_p xsi_inp_n xsi_fb_n xsi_inn_n xsi_ref_n xsi_inn_p xsi_ref_p xsink_p xsink_n xbl_dp xbl_dn
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach dev xbl_mp xbl_mn xso_op_p xso_op_n xso_on_p xso_on_n xso_nl_p xso_nl_n xso_dm xdn xbcp_s
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__nfet_01v8.1overf^2
end
foreach dev xaz_p xaz_n
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
foreach dev xncas_p xncas_n
  let flicker = flicker + onoise.m.xs.{$dev}.msky130_fd_pr__nfet_01v8_lvt.1overf^2
end
foreach dev xdp xtail_p xtail_n xpd
  let flicker = flicker + onoise.m.xc.{$dev}.msky130_fd_pr__pfet_01v8.1overf^2
end
foreach dev xsen_p xref_p xsen_n xref_n
  let flicker = flicker + onoise.m.xc.{$dev}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
foreach dev xnd xnm
  let flicker = flicker + onoise.m.xc.{$dev}.msky130_fd_pr__nfet_01v8_lvt.1overf^2
end
let gain = onoise_spectrum/inoise_spectrum
let noise_10k_nv = inoise_spectrum*1e9
let white_nv = sqrt(inoise_spectrum^2 - flicker/gain^2)*1e9
print noise_10k_nv white_nv
noise v(mop,mon) vinp lin 1 25k 25k
let chop_nv = inoise_spectrum*1e9
print chop_nv

* output resistance with every steering switch open
alter vop dc = 0
alter @itest[acmag] = 1
ac lin 1 1 1
let rout_mohm = real(v(sop)-v(son))/2*1e-6
print rout_mohm
alter @itest[acmag] = 0

* cmfb loop by double injection at cmc: 1 mid stand-in, 2 null stand-in, 3 dm, 4 all open
set pm_min = 180
foreach mode 1 2 3 4
  alter vop dc = 0
  alter vnl dc = 0
  alter vdm dc = 0
  if $mode = 1
    alter vop dc = $&supply
  end
  if $mode = 2
    alter vnl dc = $&supply
  end
  if $mode = 3
    alter vdm dc = $&supply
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
alter vop dc = $&supply
alter vdm dc = 0
alter vnl dc = 0
echo cmfb_pm_deg = $pm_min

* tail currents over the input common mode
set tail_worst = 0
foreach vc -0.1 0.3
  alter vcm dc = $vc
  op
  let ratio = @m.xs.xtcas_in.msky130_fd_pr__pfet_01v8[id]/@m.xs.xtcas_fb.msky130_fd_pr__pfet_01v8[id]
  let deviation = abs(ratio - 1)*100
  let cm = (v(sop)+v(son))/2
  echo common mode $vc V: tail ratio $&ratio, output common mode $&cm V
  if deviation > $tail_worst
    set tail_worst = "$&deviation"
  end
end
echo tail_match_pct = $tail_worst
.endc
.end
