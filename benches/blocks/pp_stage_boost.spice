pp_stage cascode boosters with the real loads: ripple after a phase edge and loop gain at the cascode gates
.control
set noaskquit

* The booster output and the cascode gate are one node in the cell. A copy of the cell with the
* cascode gates renamed (vgxp, vgxn) and a copy of pp_stage_loads.spice for each corner are
* written into the folder the deck runs in, then loaded one after the other.
set bench = $inputdir
shell sed -n -e "s/^xncas_p sop vgp /xncas_p sop vgxp /" -e "s/^xncas_n son vgn /xncas_n son vgxn /" -e "w pp_stage_open.spice" $bench/../../ip/pp_stage.spice

set worst_pm = 180
set worst_ripple = 0
set fastest = 0
set slowest = 1e12
set lowest_pole = 1e12
foreach case 1 2 3 4
  if $case = 1
    set corner = tt
    set section = tt
    set celsius = 27
    set vsup = 1.8
  end
  if $case = 2
    set corner = ss_cold
    set section = ss
    set celsius = -40
    set vsup = 1.62
  end
  if $case = 3
    set corner = ff_hot
    set section = ff
    set celsius = 85
    set vsup = 1.98
  end
  if $case = 4
    set corner = ff_hot_1v62
    set section = ff
    set celsius = 85
    set vsup = 1.62
  end
  shell sed -n -e "s, tt$, $section," -e "s,^.temp 27,.temp $celsius," -e "s,vsup=1.8,vsup=$vsup," -e "s,../../ip/pp_stage.spice,pp_stage_open.spice," -e "s,../../ip/,$bench/../../ip/," -e "w pp_stage_boost_$corner" $bench/pp_stage_loads.spice
  source pp_stage_boost_$corner

* load states: 1 op into mid_stage, 2 nl into null_int, 3 dm
  foreach state 1 2 3
    alter vlop dc = 0
    alter vlnl dc = 0
    alter vldm dc = 0
    alter vin dc = $vsup
    alter vzr dc = 0
    alter rnull_p = 1e12
    alter rnull_n = 1e12
    alter rhold_p = 1
    alter rhold_n = 1
    if $state = 1
      set load = op
      alter vlop dc = $vsup
    end
    if $state = 2
      set load = nl
      alter vlnl dc = $vsup
      alter vin dc = 0
      alter vzr dc = $vsup
      alter rnull_p = 1
      alter rnull_n = 1
      alter rhold_p = 1e12
      alter rhold_n = 1e12
    end
    if $state = 3
      set load = dm
      alter vldm dc = $vsup
    end
    save xs.fp xs.fn xs.vgp xs.vgn xs.vgxp xs.vgxn vbreak_p#branch vbreak_n#branch

* ripple 1 to 3 us after the steering line closes again at 356 ns
    tran 1n 3.5u 0 2n
    foreach side p n
      meas tran fold_pp pp v(xs.f{$side}) from=1.356u to=3.356u
      meas tran gate_pp pp v(xs.vg{$side}) from=1.356u to=3.356u
      let fold_mv = fold_pp*1e3
      let gate_mv = gate_pp*1e3
      echo $corner $load booster $side ripple: fold node $&fold_mv mV, cascode gate $&gate_mv mV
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
      echo $corner $load booster $side loop: gain $&dc_db dB, crossing $&ugf_mhz MHz, margin $&pm deg, fold pole $&pole_mhz MHz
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
end
echo boost_ripple_mv = $worst_ripple
echo boost_pm_deg = $worst_pm
echo boost_ugf_min_mhz = $slowest
echo boost_ugf_max_mhz = $fastest
echo fold_pole_min_mhz = $lowest_pole
.endc
.end
