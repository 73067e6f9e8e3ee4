pp_stage in the stage bench's loop: headroom, switch overdrive and nulling range at both ends of the common mode
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.include ../../ip/null_int.spice
.include ../../ip/mid_stage.spice
.include ../../ip/out_stage.spice
.include ../../ip/gain_div.spice
.include ../../ip/bias.spice
.options reltol=1e-5 vntol=1e-8 itl1=1000
.csparam supply={vdd}
* main loop near its operating point at 5 mV
.nodeset v(out)=0.7 v(fb)=0.205

* supply, with the stage on its own ammeter, and bias from the bias cell
vsup vdd 0 {vdd}
vstage vdd vdd_stage 0
xbias vdd 0 ibn_s ibp_s ibn_spare ibp_spare ibn_i ibp_i ibn_ispare ibp_ispare ibp_c ibp_cspare
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
* unused outputs sit at the voltages of their loads
vspare_n ibn_spare 0 0.7
vspare_p ibp_spare 0 0.7
vspare_ni ibn_ispare 0 0.7
vspare_pi ibp_ispare 0 0.7
vspare_pc ibp_cspare 0 0.7

* sense inputs through 1 kOhm, bench reference through 100 Ohm
vcommon cm 0 0
vhalf_p src_p cm 0
vhalf_n cm src_n 0
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
vreference ref_source 0 0.2
rreference ref_source ref 100

* phase lines, set by the control block
vl_in in 0 0
vl_zr zr 0 0
vl_ci ci 0 0
vl_dm dm 0 0
vl_op op 0 0
vl_on on 0 0
vl_nl nl 0 0

xstage vdd_stage 0 inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage
xcmfb vdd 0 sop son cmc ibp_c vvg cmfb

* main loop: miller and output stages, divider, 20 pF
xmid vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xout vdd 0 out2 out ibn_o ibp_o out_stage
* divider at gain 100
xdiv 0 out fb ref 0 0 0 vdd 0 0 0 gain_div
cload out 0 20p
* bleeds hold the miller inputs while the stage is zeroing
rbleed_p midp vvg 1g
rbleed_n midn vvg 1g

* nulling integrator, linked to g_AZ while zeroing and replaced by its held voltage after
xnull vdd 0 intp intn nullp nulln ibn_i ibp_i vcmi null_int
vhold_p hold_p 0 0.5
vhold_n hold_n 0 0.5
rlink_p nullp azp 1m
rlink_n nulln azn 1m
rhold_p hold_p azp 1e12
rhold_n hold_n azn 1e12

* differential current at the summing node, standing for an input offset
iinject sop son 0

* output resistance: test current with every steering switch open, main loop kept at DC through 1e14 H
itest son sop dc 0 ac 0
lkeep_p sop keep_p 1e14
lkeep_n son keep_n 1e14
rkeep_p keep_p midp 1e15
rkeep_n keep_n midn 1e15

.control
set noaskquit
set numdgt = 6

* devices by cell, each with its model
set stage_stack = ( xstage.xtail_in.msky130_fd_pr__pfet_01v8 xstage.xtcas_in.msky130_fd_pr__pfet_01v8 xstage.xgin_p.msky130_fd_pr__pfet_01v8 xstage.xgin_n.msky130_fd_pr__pfet_01v8 xstage.xtail_fb.msky130_fd_pr__pfet_01v8 xstage.xtcas_fb.msky130_fd_pr__pfet_01v8 xstage.xgfb_p.msky130_fd_pr__pfet_01v8 xstage.xgfb_n.msky130_fd_pr__pfet_01v8 xstage.xtaz_p.msky130_fd_pr__pfet_01v8 xstage.xtaz_n.msky130_fd_pr__pfet_01v8 xstage.xaz_p.msky130_fd_pr__pfet_01v8_lvt xstage.xaz_n.msky130_fd_pr__pfet_01v8_lvt xstage.xsink_p.msky130_fd_pr__nfet_01v8 xstage.xsink_n.msky130_fd_pr__nfet_01v8 xstage.xncas_p.msky130_fd_pr__nfet_01v8_lvt xstage.xncas_n.msky130_fd_pr__nfet_01v8_lvt xstage.xtop_p.msky130_fd_pr__pfet_01v8 xstage.xtop_n.msky130_fd_pr__pfet_01v8 xstage.xtcm_p.msky130_fd_pr__pfet_01v8 xstage.xtcm_n.msky130_fd_pr__pfet_01v8 xstage.xpcas_p.msky130_fd_pr__pfet_01v8 xstage.xpcas_n.msky130_fd_pr__pfet_01v8 )
set boost_stack = ( xstage.xbt_p.msky130_fd_pr__pfet_01v8 xstage.xbt_n.msky130_fd_pr__pfet_01v8 xstage.xbin_p.msky130_fd_pr__pfet_01v8 xstage.xbin_n.msky130_fd_pr__pfet_01v8 xstage.xbrf_p.msky130_fd_pr__pfet_01v8 xstage.xbrf_n.msky130_fd_pr__pfet_01v8 xstage.xbl_mp.msky130_fd_pr__nfet_01v8 xstage.xbl_mn.msky130_fd_pr__nfet_01v8 xstage.xbl_dp.msky130_fd_pr__nfet_01v8 xstage.xbl_dn.msky130_fd_pr__nfet_01v8 xstage.xbcp_s.msky130_fd_pr__nfet_01v8 xstage.xbcp_d.msky130_fd_pr__pfet_01v8 xstage.xbcn_s.msky130_fd_pr__pfet_01v8 )
set cmfb_stack = ( xcmfb.xtail_p.msky130_fd_pr__pfet_01v8 xcmfb.xtail_n.msky130_fd_pr__pfet_01v8 xcmfb.xsen_p.msky130_fd_pr__pfet_01v8_lvt xcmfb.xsen_n.msky130_fd_pr__pfet_01v8_lvt xcmfb.xref_p.msky130_fd_pr__pfet_01v8_lvt xcmfb.xref_n.msky130_fd_pr__pfet_01v8_lvt xcmfb.xnd.msky130_fd_pr__nfet_01v8_lvt xcmfb.xnm.msky130_fd_pr__nfet_01v8_lvt xcmfb.xpd.msky130_fd_pr__pfet_01v8 )
set null_devices = ( xnull.xbias_p.msky130_fd_pr__pfet_01v8 xnull.xtail.msky130_fd_pr__pfet_01v8 xnull.xtop_p.msky130_fd_pr__pfet_01v8 xnull.xtop_n.msky130_fd_pr__pfet_01v8 xnull.xin_p.msky130_fd_pr__pfet_01v8_lvt xnull.xin_n.msky130_fd_pr__pfet_01v8_lvt xnull.xbias_n.msky130_fd_pr__nfet_01v8 xnull.xfold_p.msky130_fd_pr__nfet_01v8 xnull.xfold_n.msky130_fd_pr__nfet_01v8 xnull.xsteer_p.msky130_fd_pr__nfet_01v8 xnull.xsteer_n.msky130_fd_pr__nfet_01v8 xnull.xcasc_p.msky130_fd_pr__nfet_01v8 xnull.xcasc_n.msky130_fd_pr__nfet_01v8 xnull.xvcas_feed.msky130_fd_pr__pfet_01v8 xnull.xvcas_diode.msky130_fd_pr__nfet_01v8 xnull.xcm_tail_a.msky130_fd_pr__pfet_01v8 xnull.xcm_tail_b.msky130_fd_pr__pfet_01v8 xnull.xcm_sense_op.msky130_fd_pr__pfet_01v8_lvt xnull.xcm_sense_ra.msky130_fd_pr__pfet_01v8_lvt xnull.xcm_sense_on.msky130_fd_pr__pfet_01v8_lvt xnull.xcm_sense_rb.msky130_fd_pr__pfet_01v8_lvt xnull.xcm_load_c.msky130_fd_pr__nfet_01v8 xnull.xcm_load_x.msky130_fd_pr__nfet_01v8 )
set loop_devices = ( xmid.xbias_p.msky130_fd_pr__pfet_01v8 xmid.xtail.msky130_fd_pr__pfet_01v8 xmid.xin_p.msky130_fd_pr__pfet_01v8_lvt xmid.xin_n.msky130_fd_pr__pfet_01v8_lvt xmid.xbias_n.msky130_fd_pr__nfet_01v8 xmid.xfold_p.msky130_fd_pr__nfet_01v8 xmid.xfold_n.msky130_fd_pr__nfet_01v8 xmid.xcasc_p.msky130_fd_pr__nfet_01v8 xmid.xcasc_n.msky130_fd_pr__nfet_01v8 xmid.xvcas_feed.msky130_fd_pr__pfet_01v8 xmid.xvcas_diode.msky130_fd_pr__nfet_01v8 xmid.xmirror_d.msky130_fd_pr__pfet_01v8 xmid.xmirror_o.msky130_fd_pr__pfet_01v8 xout.xbias_p.msky130_fd_pr__pfet_01v8 xout.xbias_n.msky130_fd_pr__nfet_01v8 xout.xout_n.msky130_fd_pr__nfet_01v8 xout.xtail.msky130_fd_pr__nfet_01v8 xout.xsteer_in.msky130_fd_pr__nfet_01v8_lvt xout.xsteer_ref.msky130_fd_pr__nfet_01v8_lvt xout.xgate_p.msky130_fd_pr__pfet_01v8_lvt xout.xout_p.msky130_fd_pr__pfet_01v8_lvt )
set bias_devices = ( xbias.xp1.msky130_fd_pr__pfet_01v8_lvt xbias.xp2.msky130_fd_pr__pfet_01v8_lvt xbias.xn1.msky130_fd_pr__nfet_01v8 xbias.xn2_1.msky130_fd_pr__nfet_01v8 xbias.xpcd.msky130_fd_pr__pfet_01v8_lvt xbias.xpcs.msky130_fd_pr__nfet_01v8 xbias.xncs.msky130_fd_pr__pfet_01v8_lvt xbias.xncd.msky130_fd_pr__nfet_01v8 xbias.xpr.msky130_fd_pr__pfet_01v8_lvt xbias.xprc.msky130_fd_pr__pfet_01v8_lvt xbias.xnrc.msky130_fd_pr__nfet_01v8 xbias.xnr.msky130_fd_pr__nfet_01v8 xbias.xpo_sa.msky130_fd_pr__pfet_01v8_lvt xbias.xpoc_sa.msky130_fd_pr__pfet_01v8_lvt xbias.xno_sa.msky130_fd_pr__nfet_01v8 xbias.xnoc_sa.msky130_fd_pr__nfet_01v8 xbias.xnoc_ca.msky130_fd_pr__nfet_01v8 xbias.xnoc_ia.msky130_fd_pr__nfet_01v8 xbias.xnoc_m.msky130_fd_pr__nfet_01v8 xbias.xnoc_o.msky130_fd_pr__nfet_01v8 xbias.xsu_sense.msky130_fd_pr__nfet_01v8 xbias.xsu_inject.msky130_fd_pr__nfet_01v8 )
set bias_outputs = ( xbias.xpo_sa.msky130_fd_pr__pfet_01v8_lvt xbias.xpoc_sa.msky130_fd_pr__pfet_01v8_lvt xbias.xno_sa.msky130_fd_pr__nfet_01v8 xbias.xnoc_sa.msky130_fd_pr__nfet_01v8 xbias.xnoc_ca.msky130_fd_pr__nfet_01v8 xbias.xnoc_ia.msky130_fd_pr__nfet_01v8 xbias.xnoc_m.msky130_fd_pr__nfet_01v8 xbias.xnoc_o.msky130_fd_pr__nfet_01v8 )
set straight_switches = ( xsi_inp_p xsi_fb_p xsi_inn_n xsi_ref_n xso_op_p xso_op_n )
set crossed_switches = ( xsi_inp_n xsi_fb_n xsi_inn_p xsi_ref_p xso_on_p xso_on_n )
set zeroing_switches = ( xsi_inn_n xsi_ref_n xsi_inn_p xsi_ref_p xso_nl_p xso_nl_n )
set nodes = ( sop son xstage.fp xstage.fn xstage.ti xstage.tim xstage.tf xstage.vfr xstage.vcp vvg vcmi azp azn intp intn midp out2 out fb cmc ibn_s ibp_s ibp_c ibp_i ibp_m ibp_o )

let margin_least = 10
let bias_least = 10
let overdrive_least = 10
let range_least = 1e3
* integrator gain at the edge of the nulling range, 40 dB
let gain_edge = 100

foreach common -0.1 0.31
  alter vcommon dc = $common
  alter vhalf_p dc = 0
  alter vhalf_n dc = 0
  alter iinject dc = 0

  * zeroing, nulling loop closed
  foreach line in in zr ci dm op on nl
    alter @vl_{$line}[dc] = 0
  end
  alter vl_zr dc = $&supply
  alter vl_nl dc = $&supply
  alter rlink_p resistance = 1m
  alter rlink_n resistance = 1m
  alter rhold_p resistance = 1e12
  alter rhold_n resistance = 1e12
  op
  let held = v(azp)
  set held_p = "$&held"
  let held = v(azn)
  set held_n = "$&held"
  set phase = zeroing
  foreach device $stage_stack $boost_stack $cmfb_stack $null_devices $loop_devices $bias_devices
    let vds = @m.{$device}[vds]
    let vdsat = @m.{$device}[vdsat]
    let overdrive = @m.{$device}[vgs] - @m.{$device}[vth]
    let current = @m.{$device}[id]
    echo "device $phase $common $device vds $&vds vdsat $&vdsat overdrive $&overdrive id $&current"
  end
  foreach switch $zeroing_switches
    let overdrive = @m.xstage.{$switch}.msky130_fd_pr__nfet_01v8[vgs] - @m.xstage.{$switch}.msky130_fd_pr__nfet_01v8[vth]
    echo "switch $phase $common $switch overdrive $&overdrive"
    if overdrive < overdrive_least
      let overdrive_least = overdrive
    end
  end
  foreach node $nodes
    let value = v($node)
    echo "node $phase $common $node $&value"
  end

  * integrator held from here on
  alter rlink_p resistance = 1e12
  alter rlink_n resistance = 1e12
  alter rhold_p resistance = 1m
  alter rhold_n resistance = 1m
  alter vhold_p dc = $held_p
  alter vhold_n dc = $held_n

  * dump after zeroing, sop shorted to son with the inputs still tied
  alter vl_nl dc = 0
  alter vl_dm dc = $&supply
  op
  let overdrive = @m.xstage.xso_dm.msky130_fd_pr__nfet_01v8[vgs] - @m.xstage.xso_dm.msky130_fd_pr__nfet_01v8[vth]
  echo "switch dump $common xso_dm overdrive $&overdrive"
  if overdrive < overdrive_least
    let overdrive_least = overdrive
  end

  * amplification at 5 mV with the integrator held, both chop states
  alter vhalf_p dc = 2.5m
  alter vhalf_n dc = 2.5m
  foreach chop 0 1
    foreach line in in zr ci dm op on nl
      alter @vl_{$line}[dc] = 0
    end
    alter vl_in dc = $&supply
    if $chop = 1
      set phase = crossed
      alter vl_ci dc = $&supply
      alter vl_on dc = $&supply
      set switches = ( $crossed_switches )
    else
      set phase = straight
      alter vl_op dc = $&supply
      set switches = ( $straight_switches )
    end
    op
    foreach device $stage_stack $boost_stack $cmfb_stack
      let vds = abs(@m.{$device}[vds])
      let vdsat = abs(@m.{$device}[vdsat])
      let margin = vds - vdsat
      if margin < margin_least
        let margin_least = margin
      end
    end
    foreach device $bias_outputs
      let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
      if margin < bias_least
        let bias_least = margin
      end
    end
    foreach device $stage_stack $boost_stack $cmfb_stack $null_devices $loop_devices $bias_devices
      let vds = @m.{$device}[vds]
      let vdsat = @m.{$device}[vdsat]
      let overdrive = @m.{$device}[vgs] - @m.{$device}[vth]
      let current = @m.{$device}[id]
      echo "device $phase $common $device vds $&vds vdsat $&vdsat overdrive $&overdrive id $&current"
    end
    foreach switch $switches
      let overdrive = @m.xstage.{$switch}.msky130_fd_pr__nfet_01v8[vgs] - @m.xstage.{$switch}.msky130_fd_pr__nfet_01v8[vth]
      echo "switch $phase $common $switch overdrive $&overdrive"
      if overdrive < overdrive_least
        let overdrive_least = overdrive
      end
    end
    foreach node $nodes
      let value = v($node)
      echo "node $phase $common $node $&value"
    end
    let current = i(vstage)
    echo "node $phase $common stage_supply $&current"
  end

  * input-referred offset per ampere injected, straight, near DC
  alter vl_ci dc = 0
  alter vl_on dc = 0
  alter vl_op dc = $&supply
  alter iinject acmag = 1
  ac lin 1 1m 1m
  let offset_per_amp = abs(v(fb) - v(ref))
  set per_amp = "$&offset_per_amp"
  echo "node straight $common offset_per_amp $per_amp"
  alter iinject acmag = 0

  * output resistance at 10 Hz, half the differential figure
  alter vl_op dc = 0
  alter rkeep_p resistance = 1m
  alter rkeep_n resistance = 1m
  alter itest acmag = 1
  ac lin 1 10 10
  let resistance = real(v(sop) - v(son)) / 2
  echo "node open $common output_resistance $&resistance"
  alter itest acmag = 0
  alter rkeep_p resistance = 1e15
  alter rkeep_n resistance = 1e15

  * nulling range: zeroing against an injected offset of either sign, to where the integrator's gain falls to 40 dB
  alter vl_in dc = 0
  alter vl_zr dc = $&supply
  alter vl_nl dc = $&supply
  alter rlink_p resistance = 1m
  alter rlink_n resistance = 1m
  alter rhold_p resistance = 1e12
  alter rhold_n resistance = 1e12
  alter iinject acmag = 1
  ac lin 1 1m 1m
  let ratio = $per_amp / abs(v(azp) - v(azn))
  echo "node zeroing $common gaz_over_gin $&ratio"
  foreach sign 1 -1
    * steps of 100 nA out from zero to the first point below 40 dB, because the gain can rise again nearer the rails
    set low = 0
    set gain_low = 0
    set high = 0
    foreach level 1e-7 2e-7 3e-7 4e-7 5e-7 6e-7 7e-7 8e-7 9e-7 1e-6 1.1e-6 1.2e-6
      if $high = 0
        let injected = $sign * $level
        alter iinject dc = $&injected
        ac lin 1 1m 1m
        let gain = abs(v(azp) - v(azn)) / abs(v(intp) - v(intn))
        if gain < gain_edge
          set high = $level
          set gain_high = "$&gain"
        else
          set low = $level
          set gain_low = "$&gain"
        end
      end
    end
    if $high = 0
      echo "range $common $sign not closed at 1.2 uA"
      set edge = $low
    else
      * bisection inside the step, then log-linear between its ends
      foreach pass 1 2 3 4
        let middle = ($low + $high) / 2
        set middle = "$&middle"
        let injected = $sign * $middle
        alter iinject dc = $&injected
        ac lin 1 1m 1m
        let gain = abs(v(azp) - v(azn)) / abs(v(intp) - v(intn))
        if gain >= gain_edge
          set low = $middle
          set gain_low = "$&gain"
        else
          set high = $middle
          set gain_high = "$&gain"
        end
      end
      if $gain_low > 0
        let edge = $low + ($high - $low) * ln($gain_low / gain_edge) / ln($gain_low / $gain_high)
      else
        let edge = $high
      end
      set edge = "$&edge"
    end
    let level = $sign * $edge
    alter iinject dc = $&level
    op
    let range = $edge * $per_amp
    let range_mv = range * 1e3
    let gate_p = v(azp)
    let gate_n = v(azn)
    echo "range $common $sign offset_mv $&range_mv gates $&gate_p $&gate_n injected $edge"
    if range < range_least
      let range_least = range
    end
  end
  alter iinject dc = 0
  alter iinject acmag = 0
end

let headroom_mv = margin_least * 1e3
let bias_headroom_mv = bias_least * 1e3
let switch_overdrive_mv = overdrive_least * 1e3
let null_range_mv = range_least * 1e3
print headroom_mv bias_headroom_mv switch_overdrive_mv null_range_mv
.endc
.end
