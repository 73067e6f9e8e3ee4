yarrow-sense input noise of the amplification phase, estimated from .noise

.param vcm=0
.include $ROOT/benches/loops.spice

.control
let high = @vsup[dc]

foreach index 1 2
  set stage = a
  set other = b
  if $index = 2
    set stage = b
    set other = a
  end

  * held integrator values from both stages zeroing
  foreach line in zr ci dm op on nl
    alter @v{$stage}_{$line}[dc] = 0
    alter @v{$other}_{$line}[dc] = 0
  end
  alter @v{$stage}_zr[dc] = high
  alter @v{$stage}_nl[dc] = high
  alter @v{$other}_zr[dc] = high
  alter @v{$other}_nl[dc] = high
  foreach side pa na pb nb
    alter @rlink_{$side}[resistance] = 1m
    alter @rhold_{$side}[resistance] = 1e12
  end
  op
  let held_p = v(azp{$stage})
  let held_n = v(azn{$stage})
  echo "stage {$stage}: held g_AZ gates $&held_p and $&held_n V"

  * this stage amplifying, straight, its integrator held
  alter @vhold_p{$stage}[dc] = held_p
  alter @vhold_n{$stage}[dc] = held_n
  alter @rlink_p{$stage}[resistance] = 1e12
  alter @rlink_n{$stage}[resistance] = 1e12
  alter @rhold_p{$stage}[resistance] = 1m
  alter @rhold_n{$stage}[resistance] = 1m
  alter @v{$stage}_zr[dc] = 0
  alter @v{$stage}_nl[dc] = 0
  alter @v{$stage}_in[dc] = high
  alter @v{$stage}_op[dc] = high
  op
  let output = v(out)
  echo "stage {$stage}: out $&output V in amplification"

  * one frequency each, so every noise generator is listed on its own
  noise v(out) vin dec 1 10k 10k 1
  print all > noise_{$stage}_10k.txt
  noise v(out) vin dec 1 25k 25k 1
  print all > noise_{$stage}_25k.txt
  destroy all
end
.endc
.end
