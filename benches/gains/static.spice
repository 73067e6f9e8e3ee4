yarrow-sense closed-loop gain at every tap from operating points

.param vcm=0 gain=100
.include $ROOT/benches/loops.spice
* every op starts cold, where newton does not converge, so each goes straight to gmin
* stepping in short steps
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
let held_pa = v(azpa)
let held_na = v(azna)

* stage a amplifying straight with its integrator held, stage b zeroing and linked
alter @va_zr[dc] = 0
alter @va_nl[dc] = 0
alter @va_in[dc] = high
alter @va_op[dc] = high
alter @vhold_pa[dc] = held_pa
alter @vhold_na[dc] = held_na
alter @rlink_pa[resistance] = 1e12
alter @rlink_na[resistance] = 1e12
alter @rhold_pa[resistance] = 1m
alter @rhold_na[resistance] = 1m

$GAINS
.endc
.end
