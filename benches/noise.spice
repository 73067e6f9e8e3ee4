yarrow-sense input noise of the amplification phase, estimated from .noise

.param vcm=0 gain=100
.include $ROOT/benches/loops.spice
* every op starts cold, where newton does not converge, so each goes straight to gmin
* stepping in short steps. klu must stay off, because it breaks .noise.
.options noopiter itl2=15 keepopinfo

.control
let high = @vsup[dc]

* held integrator values from both stages zeroing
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

  * this stage amplifying, straight, its integrator held, the other one zeroing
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
  alter @v{$stage}_op[dc] = high

  * one frequency each, so every noise generator is listed on its own
  noise v(out) vin dec 1 10k 10k 1
  print all > noise_{$stage}_10k.txt
  setplot previous
  let output = v(out)
  echo "stage {$stage}: out $&output V in amplification"
  noise v(out) vin dec 1 25k 25k 1
  print all > noise_{$stage}_25k.txt
end
.endc
.end
