pp_stage with its cmfb: headroom of every stacked device at both ends of the input common mode
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.param cm=0 ra=1k rtap=5k cmid=3p cnull=15p rfb=100meg gain=5e5
.param az_low=0.3 az_high=0.72
.csparam supply={vdd}
.csparam az_low={az_low}
.csparam az_high={az_high}
.csparam az_mid={5*vdd/18}

* supplies, one per cell for the supply figures
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}

* ideal 5 uA bias lines, references at the bias divider's 4/18 and 5/18 of the supply
iibn vdds ibn 5u
iibp ibp 0 5u
iibpc ibpc 0 5u
vvg vvg 0 {4*vdd/18}
vazp azp 0 {5*vdd/18}
vazn azn 0 {5*vdd/18}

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

* cmfb loop break, closed unless the loop gain is measured
vbrk cmcs cmcc dc 0 ac 0
ibrk 0 cmcs dc 0 ac 0

* mid_stage stand-in: fully differential integrator, C_M2 to outputs held at the vvg common mode
vsmp midp mp 0
vsmn midn mn 0
vmo mo 0 {4*vdd/18}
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
set stacked = ( xs.xtail_in.msky130_fd_pr__pfet_01v8 xs.xtcas_in.msky130_fd_pr__pfet_01v8 xs.xgin_p.msky130_fd_pr__pfet_01v8 xs.xtail_fb.msky130_fd_pr__pfet_01v8 xs.xtcas_fb.msky130_fd_pr__pfet_01v8 xs.xgfb_p.msky130_fd_pr__pfet_01v8 xs.xtaz_p.msky130_fd_pr__pfet_01v8 xs.xaz_p.msky130_fd_pr__pfet_01v8_lvt xs.xsink_p.msky130_fd_pr__nfet_01v8 xs.xncas_p.msky130_fd_pr__nfet_01v8_lvt xs.xtop_p.msky130_fd_pr__pfet_01v8 xs.xtcm_p.msky130_fd_pr__pfet_01v8 xs.xpcas_p.msky130_fd_pr__pfet_01v8 xs.xbt_p.msky130_fd_pr__pfet_01v8 xs.xbin_p.msky130_fd_pr__pfet_01v8 xs.xbrf_p.msky130_fd_pr__pfet_01v8 xs.xbl_mp.msky130_fd_pr__nfet_01v8 xs.xbl_dp.msky130_fd_pr__nfet_01v8 xs.xbcp_s.msky130_fd_pr__nfet_01v8 xs.xbcp_d.msky130_fd_pr__pfet_01v8 xs.xbcn_s.msky130_fd_pr__pfet_01v8 xc.xtail_p.msky130_fd_pr__pfet_01v8 xc.xsen_p.msky130_fd_pr__pfet_01v8_lvt xc.xref_p.msky130_fd_pr__pfet_01v8_lvt xc.xnd.msky130_fd_pr__nfet_01v8_lvt xc.xnm.msky130_fd_pr__nfet_01v8_lvt xc.xpd.msky130_fd_pr__pfet_01v8 )
set amplifying = ( xs.xsi_inp_p.msky130_fd_pr__nfet_01v8 xs.xsi_inn_n.msky130_fd_pr__nfet_01v8 xs.xsi_fb_p.msky130_fd_pr__nfet_01v8 xs.xsi_ref_n.msky130_fd_pr__nfet_01v8 xs.xso_op_p.msky130_fd_pr__nfet_01v8 xs.xso_op_n.msky130_fd_pr__nfet_01v8 )
set zeroing = ( xs.xsi_inn_p.msky130_fd_pr__nfet_01v8 xs.xsi_inn_n.msky130_fd_pr__nfet_01v8 xs.xsi_ref_p.msky130_fd_pr__nfet_01v8 xs.xsi_ref_n.msky130_fd_pr__nfet_01v8 xs.xso_nl_p.msky130_fd_pr__nfet_01v8 xs.xso_nl_n.msky130_fd_pr__nfet_01v8 )
let margin_min = 10
let overdrive_min = 10
let range_min = 1e3

foreach common -0.1 0.31
  alter vcm dc = $common

* amplification
  alter vin dc = $&supply
  alter vzr dc = 0
  alter vop dc = $&supply
  alter vnl dc = 0
  alter vdm dc = 0
  op
  let out_cm = (v(sop)+v(son))/2
  echo amplification at $common V: summing node $&out_cm V, fold node $&v(xs.fp) V
  foreach device $stacked
    let vds = abs(@m.{$device}[vds])
    let vdsat = abs(@m.{$device}[vdsat])
    let margin = vds - vdsat
    echo $device: vds $&vds vdsat $&vdsat margin $&margin
    if margin < margin_min
      let margin_min = margin
    end
  end
  foreach device $amplifying
    let overdrive = @m.{$device}[vgs] - @m.{$device}[vth]
    echo switch $device: vgs - vth $&overdrive
    if overdrive < overdrive_min
      let overdrive_min = overdrive
    end
  end

* nulling range: g_az at the integrator swing limits against a 1 mV input
  alter vinp dc = 0.5m
  alter vinn dc = -0.5m
  op
  let di_input = i(vsmp)-i(vsmn)
  set di_in = "$&di_input"
  alter vinp dc = 0
  alter vinn dc = 0
  alter vazp dc = $&az_high
  alter vazn dc = $&az_low
  op
  let range = abs((i(vsmp)-i(vsmn))/$di_in)
  echo nulling range at $common V, azp high: $&range mV
  if range < range_min
    let range_min = range
  end
  alter vazp dc = $&az_low
  alter vazn dc = $&az_high
  op
  let range = abs((i(vsmp)-i(vsmn))/$di_in)
  echo nulling range at $common V, azn high: $&range mV
  if range < range_min
    let range_min = range
  end
  alter vazp dc = $&az_mid
  alter vazn dc = $&az_mid

* zeroing with the output in the null stand-in
  alter vin dc = 0
  alter vzr dc = $&supply
  alter vop dc = 0
  alter vnl dc = $&supply
  op
  foreach device $zeroing
    let overdrive = @m.{$device}[vgs] - @m.{$device}[vth]
    echo switch $device in zeroing: vgs - vth $&overdrive
    if overdrive < overdrive_min
      let overdrive_min = overdrive
    end
  end
end

* dump
alter vnl dc = 0
alter vdm dc = $&supply
op
let overdrive = @m.xs.xso_dm.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xso_dm.msky130_fd_pr__nfet_01v8[vth]
echo switch xso_dm in dump: vgs - vth $&overdrive
if overdrive < overdrive_min
  let overdrive_min = overdrive
end

let headroom_mv = margin_min*1e3
let switch_overdrive_mv = overdrive_min*1e3
let null_range_mv = range_min
print headroom_mv switch_overdrive_mv null_range_mv
.endc
.end
