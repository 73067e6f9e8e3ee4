yarrow-sense phase margins of the main loop and every internal loop

.param vcm=0 gain=100
.include $ROOT/benches/loops.spice
* every op starts cold, where newton does not converge, so each goes straight to gmin
* stepping in short steps. every ac analysis repeats the op of its state.
.options noopiter itl2=15 klu keepopinfo

.control
let high = @vsup[dc]

* reset state, both stages zeroing with their integrators linked
foreach line in zr ci dm op on nl
  alter @va_{$line}[dc] = 0
  alter @vb_{$line}[dc] = 0
end
foreach stage a b
  alter @v{$stage}_zr[dc] = high
  alter @v{$stage}_nl[dc] = high
end
foreach side pa na pb nb
  alter @rlink_{$side}[resistance] = 1m
  alter @rhold_{$side}[resistance] = 1e12
end
op
set reset = $curplot
foreach stage a b
  let held_p = v(azp{$stage})
  let held_n = v(azn{$stage})
  let held_p{$stage} = held_p
  let held_n{$stage} = held_n
  echo "stage {$stage}: held g_AZ gates $&held_p and $&held_n V"
end

foreach index 1 2
  set stage = a
  set other = b
  if $index = 2
    set stage = b
    set other = a
  end
  foreach chop 0 1

    * this stage amplifying with its integrator held, the other one zeroing and linked
    foreach line in zr ci dm op on nl
      alter @v{$stage}_{$line}[dc] = 0
      alter @v{$other}_{$line}[dc] = 0
    end
    alter @v{$other}_zr[dc] = high
    alter @v{$other}_nl[dc] = high
    alter @rlink_p{$other}[resistance] = 1m
    alter @rlink_n{$other}[resistance] = 1m
    alter @rhold_p{$other}[resistance] = 1e12
    alter @rhold_n{$other}[resistance] = 1e12
    alter @vhold_p{$stage}[dc] = {$reset}.held_p{$stage}
    alter @vhold_n{$stage}[dc] = {$reset}.held_n{$stage}
    alter @rlink_p{$stage}[resistance] = 1e12
    alter @rlink_n{$stage}[resistance] = 1e12
    alter @rhold_p{$stage}[resistance] = 1m
    alter @rhold_n{$stage}[resistance] = 1m
    alter @v{$stage}_in[dc] = high
    if $chop = 1
      alter @v{$stage}_ci[dc] = high
      alter @v{$stage}_on[dc] = high
    else
      alter @v{$stage}_op[dc] = high
    end

    * loops: 1 main, 2 miller, 3 and 4 summing-node cmfb, 5 nulling of the other stage
    foreach loop 1 2 3 4 5
      alter @vin[acmag] = 0
      if $loop = 1
        alter @vinj_main[acmag] = 1
      end
      if $loop = 2
        alter @vinj_miller[acmag] = 1
      end
      if $loop = 3
        alter @vinj_cmc{$stage}[acmag] = 1
      end
      if $loop = 4
        alter @vinj_cmc{$other}[acmag] = 1
      end
      if $loop = 5
        alter @vinj_p{$other}[acmag] = 0.5
        alter @vinj_n{$other}[acmag] = 0.5
        alter @vinj_n{$other}[acphase] = 180
      end
      ac dec 20 1m 1g

      if $loop = 1
        let gain = -v(out) / v(divtop)
      end
      let expected = 0
      if $loop = 2
        let gain = -v(out) / v(cm2)
        let expected = 90
      end
      if $loop = 3
        let gain = -v(cmcdrv{$stage}) / v(cmc{$stage})
      end
      if $loop = 4
        let gain = -v(cmcdrv{$other}) / v(cmc{$other})
      end
      if $loop = 5
        let gain = -(v(nullp{$other}) - v(nulln{$other})) / (v(linkp{$other}) - v(linkn{$other}))
      end
      let gain_db = db(gain)
      let gain_phase = 180 / pi * ph(gain)
      let gain_low = gain_db[0]
      echo "  loop $loop: $&gain_low dB at 1 mHz"
      meas ac crossing when gain_db=0 fall=1
      meas ac phase_cross find gain_phase at=crossing
      let phase_low = gain_phase[0]
      let margin = 180 - abs(phase_cross)
      * a loop that starts out as positive feedback has no margin. the miller loop closes
      * through C_M2, so its negative feedback starts at +90 deg, and the main loop's first
      * pole can sit below 1 mHz, so its phase there can be well past -45 deg.
      if abs(phase_low - expected) > 90
        let margin = -180
      end
      let crossing_khz = crossing / 1e3
      echo "  loop $loop: crossing $&crossing_khz kHz, phase $&phase_low deg at 1 mHz, margin $&margin deg"
      if $loop = 1
        echo "pm_main_deg = $&margin"
      else
        echo "pm_loop_deg = $&margin"
      end

      * output from the op of the ac analysis
      if $loop = 1
        setplot previous
        let output = v(out)
        echo "stage {$stage} chop {$chop}: out $&output V in amplification"
        setplot next
      end

      alter @vinj_main[acmag] = 0
      alter @vinj_miller[acmag] = 0
      alter @vinj_cmca[acmag] = 0
      alter @vinj_cmcb[acmag] = 0
      alter @vinj_p{$other}[acmag] = 0
      alter @vinj_n{$other}[acmag] = 0
      alter @vinj_n{$other}[acphase] = 0
      alter @vin[acmag] = 1
    end
  end
end
.endc
.end
