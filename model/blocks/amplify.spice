yarrow-sense closed loop with stage a amplifying: divider, virtual grounds, integrators and noise

.include $ROOT/benches/loops.spice
.options reltol=1e-6 vntol=1e-10 abstol=1e-15 itl1=1000

* differential test currents into the virtual grounds of mid_stage and of stage b's integrator
iinj_mp 0 midp dc 0 ac 0
iinj_mn 0 midn dc 0 ac 0
iinj_ip 0 intpb dc 0 ac 0
iinj_in 0 intnb dc 0 ac 0

.control
set numdgt = 12
let high = @vsup[dc]
alter @vin[acmag] = 0

* reset state, both nulling loops closed, no input
alter @vcommon[dc] = 0
alter @vin[dc] = 0
op
set run = $curplot
setplot const
let held_p = {$run}.v(azpa)
let held_n = {$run}.v(azna)
let held_pb = {$run}.v(azpb)
let held_nb = {$run}.v(aznb)
let int_p = {$run}.v(intpa)
let int_n = {$run}.v(intna)
let ref_0 = {$run}.v(ref)

* stage a amplifying, straight, its integrator held; stage b still zeroing
alter @vhold_pa[dc] = held_p
alter @vhold_na[dc] = held_n
alter @rlink_pa[resistance] = 1e12
alter @rlink_na[resistance] = 1e12
alter @rhold_pa[resistance] = 1m
alter @rhold_na[resistance] = 1m
alter @va_zr[dc] = 0
alter @va_nl[dc] = 0
alter @va_in[dc] = high
alter @va_op[dc] = high
foreach level 9 1
  alter @vcommon[dc] = -0.5e-3 * $level
  alter @vin[dc] = 1e-3 * $level
  op
  set run = $curplot
  setplot const
  let fb_{$level} = {$run}.v(fb) - {$run}.v(ref)
  let top_{$level} = {$run}.v(divtop) - {$run}.v(ref)
  let mid_{$level} = {$run}.v(midp) - {$run}.v(midn)
  let midp_{$level} = {$run}.v(midp)
  let midn_{$level} = {$run}.v(midn)
  let ref_{$level} = {$run}.v(ref)
end

* noise at 1 mV, every generator listed
alter @vin[acmag] = 1
noise v(out) vin dec 1 1 10k 1
* noise leaves its integrated plot current; the densities are in the one before
setplot previous
set filetype = ascii
write noise.raw all
alter @vin[acmag] = 0

* miller integrator inside the closed loop, and stage b's integrator with its loop held open
alter @vhold_pb[dc] = held_pb
alter @vhold_nb[dc] = held_nb
alter @rlink_pb[resistance] = 1e12
alter @rlink_nb[resistance] = 1e12
alter @rhold_pb[resistance] = 1m
alter @rhold_nb[resistance] = 1m
alter @iinj_mp[acmag] = 0.5
alter @iinj_mn[acmag] = 0.5
alter @iinj_mn[acphase] = 180
alter @iinj_ip[acmag] = 0.5
alter @iinj_in[acmag] = 0.5
alter @iinj_in[acphase] = 180
ac lin 3 1u 2k
set run = $curplot
setplot const
let ac_frequency = real({$run}.frequency)
let mid_re = real({$run}.v(out) - {$run}.v(ref))
let mid_im = imag({$run}.v(out) - {$run}.v(ref))
let int_re = real({$run}.v(nullpb) - {$run}.v(nullnb))
let int_im = imag({$run}.v(nullpb) - {$run}.v(nullnb))

print held_p held_n int_p int_n ref_0 > amplify.txt
print fb_1 fb_9 top_1 top_9 mid_1 mid_9 midp_1 midn_1 ref_1 >> amplify.txt
print ac_frequency mid_re mid_im int_re int_im >> amplify.txt
rusage time
.endc
.end
