pp_stage cascode boosters with the real loads: ripple after a phase edge and loop gain at the cascode gates
.include $ROOT/build/blocks/pp_stage_open.spice
.include ../../ip/cmfb.spice
.include ../../ip/mid_stage.spice
.include ../../ip/out_stage.spice
.include ../../ip/gain_div.spice
.include ../../ip/null_int.spice

vdd vdd 0 {vdd}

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
vvg vvg 0 {4*vdd/18}
vcmi vcmi 0 {5*vdd/18}

* sense inputs through 1 kOhm at 0 V, bench reference through 100 Ohm
vcm cm 0 0
rinp cm inp 1k noisy=0
rinn cm inn 1k noisy=0
vreference ref_source 0 0.2
rreference ref_source ref 100 noisy=0

* phase lines: a level per line, all steering lines open for 156 ns from 200 ns
vgap gap 0 pulse(1 0 200n 2n 2n 152n 1)
vin in 0 {vdd}
vzr zr 0 0
vci ci 0 0
von on 0 0
vlop lop 0 {vdd}
vlnl lnl 0 0
vldm ldm 0 0
bop op 0 v=v(lop)*v(gap)
bnl nl 0 v=v(lnl)*v(gap)
bdm dm 0 v=v(ldm)*v(gap)

xs vdd 0 inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage_open
xc vdd 0 sop son cmc ibp_c vvg cmfb

* main loop: mid and output stages, divider, 20 pF
xm vdd 0 midp midn out2 out ibn_m ibp_m mid_stage
xo vdd 0 out2 out ibn_o ibp_o out_stage
* divider at gain 100
xd 0 out fb ref 0 0 0 vdd 0 0 0 gain_div
cload out 0 20p
* bleeds hold the mid inputs while no stage drives them
rbleed_mp midp vvg 1g
rbleed_mn midn vvg 1g

* nulling loop: integrator drives g_AZ only while nl is closed, vcmi otherwise
xn vdd 0 intp intn nullp nulln ibn_i ibp_i vcmi null_int
rbleed_ip intp vvg 1g
rbleed_in intn vvg 1g
vazhold azhold 0 {5*vdd/18}
rnull_p nullp azp 1e12
rnull_n nulln azn 1e12
rhold_p azhold azp 1
rhold_n azhold azn 1

* booster loop breaks at the cascode gates, which exist apart only in the open copy of the cell
vbreak_p xs.vgxp xs.vgp dc 0 ac 0
ibreak_p 0 xs.vgxp dc 0 ac 0
vbreak_n xs.vgxn xs.vgn dc 0 ac 0
ibreak_n 0 xs.vgxn dc 0 ac 0
.csparam supply={vdd}

.control
set noaskquit
set worst_pm = 180
set worst_ripple = 0
set fastest = 0
set slowest = 1e12
set lowest_pole = 1e12

* load states: 1 op into mid_stage, 2 nl into null_int, 3 dm
foreach state 1 2 3
  alter vlop dc = 0
  alter vlnl dc = 0
  alter vldm dc = 0
  alter vin dc = $&supply
  alter vzr dc = 0
  alter rnull_p = 1e12
  alter rnull_n = 1e12
  alter rhold_p = 1
  alter rhold_n = 1
  if $state = 1
    set load = op
    alter vlop dc = $&supply
  end
  if $state = 2
    set load = nl
    alter vlnl dc = $&supply
    alter vin dc = 0
    alter vzr dc = $&supply
    alter rnull_p = 1
    alter rnull_n = 1
    alter rhold_p = 1e12
    alter rhold_n = 1e12
  end
  if $state = 3
    set load = dm
    alter vldm dc = $&supply
  end
  save xs.fp xs.fn xs.vgp xs.vgn xs.vgxp xs.vgxn vbreak_p#branch vbreak_n#branch

* ripple 1 to 3 us after the steering line closes again at 356 ns
  tran 1n 3.5u 0 2n
  foreach side p n
    meas tran fold_pp pp v(xs.f{$side}) from=1.356u to=3.356u
    meas tran gate_pp pp v(xs.vg{$side}) from=1.356u to=3.356u
    let fold_mv = fold_pp*1e3
    let gate_mv = gate_pp*1e3
    echo $load booster $side ripple: fold node $&fold_mv mV, cascode gate $&gate_mv mV
    if fold_mv > $worst_ripple
      set worst_ripple = "$&fold_mv"
    end
    if gate_mv > $worst_ripple
      set worst_ripple = "$&gate_mv"
    end
  end

* loop gain by double injection at each cascode gate
  foreach side p n
    alter @vbreak_{$side}[acmag] = 1
    ac dec 20 10k 1g
    let tv = -v(xs.vg{$side})/v(xs.vgx{$side})
    let follower_db = db(v(xs.f{$side})/v(xs.vgx{$side}))
    let follower_3db = follower_db[0] - 3
    meas ac fold_pole_hz when follower_db=follower_3db fall=1
    set vplot = $curplot
    alter @vbreak_{$side}[acmag] = 0
    alter @ibreak_{$side}[acmag] = 1
    ac dec 20 10k 1g
    let ti = i(vbreak_{$side})/(1-i(vbreak_{$side}))
    let loop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac ugf_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_deg at=ugf_hz
    let pm = 180 + phase_deg
    let dc_db = loop_db[0]
    let ugf_mhz = ugf_hz/1e6
    let pole_mhz = {$vplot}.fold_pole_hz/1e6
    echo $load booster $side loop: gain $&dc_db dB, crossing $&ugf_mhz MHz, margin $&pm deg, fold pole $&pole_mhz MHz
    if pm < $worst_pm
      set worst_pm = "$&pm"
    end
    if ugf_mhz > $fastest
      set fastest = "$&ugf_mhz"
    end
    if ugf_mhz < $slowest
      set slowest = "$&ugf_mhz"
    end
    if pole_mhz < $lowest_pole
      set lowest_pole = "$&pole_mhz"
    end
    alter @ibreak_{$side}[acmag] = 0
  end
end
echo boost_ripple_mv = $worst_ripple
echo boost_pm_deg = $worst_pm
echo boost_ugf_min_mhz = $slowest
echo boost_ugf_max_mhz = $fastest
echo fold_pole_min_mhz = $lowest_pole
.endc
.end
